* Output buffer

.subckt fvf_buffer IN OUT IB XD XG VDD VSS

* Folded flipped voltage follower
* The input device carries the PMOS source's current from XD into OUT, and XD drives the gate
* of a PMOS shunt from VDD into OUT, so XD sits at VDD - VSG of the shunt and follows VDD, as
* OUT follows VCM. A fixed NMOS sink at OUT takes the input device's and the shunt's currents.

* Bias diode
XDIODE1 IB IB diode_1 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=2 ; two 0.3/20 stacks of 12.5 nA, VGS about 5.4 UT at ff_hot
XDIODE2 diode_1 IB VSS VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=2

* Sink at OUT
* The sink is degenerated so that it copies the noise of IB at about 0.3 of its DC ratio,
* and its resistor is of the same kind as the PMOS source's, so the two currents track.
XSINK1 OUT IB sink_1 VSS sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=8 ; eight 3/20 stacks, about 100 nA at tt with 0.08 V on the resistor
XSINK2 sink_1 IB sink_degen VSS sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u m=8
XSINK_R sink_degen VSS VSS rhigh w=0.5u l=26u b=9 ; ten 26 um segments, about 0.85 Mohm at tt

* Copy for the PMOS diode
XCOPY1 bias_p IB copy_1 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=2 ; 25 nA, a ratio of 1 to IB
XCOPY2 copy_1 IB VSS VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=2

* PMOS diode
XDIODEP bias_p bias_p VDD VDD sg13_lv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; W/L 0.5 in weak inversion, the largest gm for the noise of its gate line

* Follower current source
* A Widlar source: the gate line's noise reaches XD through 1/(1 + gm R), about a quarter, and
* the current is set by about 0.12 V across the two resistive devices. The triode device carries part of
* that drop because its resistance falls as VDD rises; the current it adds cancels the input
* device's output conductance, since XD follows VDD (supply rejection).
XSOURCE_R VDD source_r VDD rhigh w=0.5u l=45u b=9 ; ten 45 um segments, about 1.5 Mohm at tt
XSOURCE_T source_t VSS source_r VDD sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; triode, about 0.4 Mohm at tt
XSOURCE XD bias_p source_t VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=20 ; 200 to 1 against the diode, about 63 nA at tt

* Input device
XINPUT1 XD IN input_1 VSS sg13_lv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10/20 in weak inversion, OUT near VCM - 0.18 V at tt
XINPUT2 input_1 IN OUT VSS sg13_lv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Shunt device
XSHUNT OUT XG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; W/L 0.2 in weak inversion, VSG 0.28 to 0.44 V over the corners

* Compensation
* To VDD, so that the shunt's VSG holds against supply ripple.
XCOMP XD VDD cap_cmim w=32u l=32u ; about 1.5 pF for 55 degrees or more at every corner

* Estimate the wire loads
* Routes inside the block at 0.1 fF/um from the ALPIQ floor plan, until the buffer is drawn.
XWbias_p bias_p VSS cparasitic c=6f
XWib IB VSS cparasitic c=6f
XWsource_t source_t VSS cparasitic c=4f
XWsink_degen sink_degen VSS cparasitic c=3f
XWout OUT VSS cparasitic c=6f

.ends fvf_buffer
