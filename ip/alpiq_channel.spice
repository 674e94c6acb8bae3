* ALPIQ band-pass channel

.include vdta.spice

.subckt alpiq_channel VIN VOUT VCM IREF F5 F4 F3 F2 F1 F0 Q3 Q2 Q1 Q0 VDD VSS

* Bias currents
Xf0dac IREF F5 F4 F3 F2 F1 F0 ibf1 ibf2 ifq ibuf ihold VDD VSS f0dac
Xqdac  ifq Q3 Q2 Q1 Q0 ibs2 VDD VSS qdac

* Hold the unused outputs
* A floating output drives its cascodes out of saturation, so the unused outputs of both VDTAs go to
* a node of their own, held below VCM by a second follower. Into VCM their signal currents would come
* back on VDTA1's input and the damping stage's reference through VCM's source impedance.
Xhold  VCM hold ihold xd_hold xd_hold VDD VSS fvf_buffer

* Integrator from bp to lp
Xvdta1 VCM bp lp hold ibf1 VDD VSS vdta_first
Xc1    lp VSS cint

* Integrator from lp and VIN to bp, damped by its second stage
Xvdta2 lp VIN bp hold hold bp VCM ibf2 ibs2 VDD VSS vdta
Xc2    bp VSS cint

* Output buffer
Xbuffer bp VOUT ibuf xd xd VDD VSS fvf_buffer

* Estimate the wire loads
* Each route between cells has its length in the ALPIQ floor plan at 0.1 fF/um. The extracted
* VDTA stages and capacitors hold only the wiring inside each cell.
XWibf1 ibf1 VSS cparasitic c=6f
XWibf2 ibf2 VSS cparasitic c=15f
XWifq  ifq  VSS cparasitic c=5f
XWibs2 ibs2 VSS cparasitic c=34f
XWibuf ibuf VSS cparasitic c=34f
XWlp   lp   VSS cparasitic c=11f
XWbp   bp   VSS cparasitic c=32f
XWvcm  VCM  VSS cparasitic c=40f
XWhold hold VSS cparasitic c=40f
XWihold ihold VSS cparasitic c=34f
XWxd_hold xd_hold VSS cparasitic c=10f
XWvin  VIN  VSS cparasitic c=15f
XWiref IREF VSS cparasitic c=5f
XWxd   xd   VSS cparasitic c=10f
XWout  VOUT VSS cparasitic c=3f

.ends alpiq_channel
