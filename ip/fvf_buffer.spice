* Output buffer

.subckt fvf_buffer IN OUT IB XD XG VDD VSS

* Bias diode
* Each unit is eight 0.15/10 devices in series (0.15/80), so the diode sits near 290 mV at ff_hot, well above 5 UT.
XDIODE1 IB IB diode_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2 ; two units take the 25 nA of IB
XDIODE2 diode_1 IB diode_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XDIODE3 diode_2 IB diode_3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XDIODE4 diode_3 IB diode_4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XDIODE5 diode_4 IB diode_5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XDIODE6 diode_5 IB diode_6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XDIODE7 diode_6 IB diode_7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XDIODE8 diode_7 IB VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2

* PMOS diode sink
XSINKP1 bias_p IB sink_p_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4 ; four units, about 50 nA
XSINKP2 sink_p_1 IB sink_p_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XSINKP3 sink_p_2 IB sink_p_3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XSINKP4 sink_p_3 IB sink_p_4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XSINKP5 sink_p_4 IB sink_p_5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XSINKP6 sink_p_5 IB sink_p_6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XSINKP7 sink_p_6 IB sink_p_7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XSINKP8 sink_p_7 IB VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4

* Level shifter sink
XSINKL1 shunt_gate IB sink_l_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; one unit, about 13 nA
XSINKL2 sink_l_1 IB sink_l_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSINKL3 sink_l_2 IB sink_l_3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSINKL4 sink_l_3 IB sink_l_4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSINKL5 sink_l_4 IB sink_l_5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSINKL6 sink_l_5 IB sink_l_6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSINKL7 sink_l_6 IB sink_l_7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSINKL8 sink_l_7 IB VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* PMOS bias diode
XDIODEP1 bias_p bias_p diode_p_1 VDD sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=4 ; 0.3/30 units, gm/ID about 11 /V for low noise
XDIODEP2 diode_p_1 bias_p diode_p_2 VDD sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=4
XDIODEP3 diode_p_2 bias_p VDD VDD sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=4

* Follower current source
XSOURCE1 XD bias_p source_1 VDD sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=7 ; seven units, about 90 nA
XSOURCE2 source_1 bias_p source_2 VDD sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=7
XSOURCE3 source_2 bias_p VDD VDD sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=7

* Input device
XINPUT XD IN OUT VSS sg13_lv_nmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; W/L of 1 keeps OUT near VCM - 0.19 V at tt with gm/ID close to weak inversion

* Shunt device
* Use 0.3 um wide segments rather than 0.15 um, because the narrow devices move about 50 % more in VT over the corners.
XSHUNT1 OUT shunt_gate shunt_1 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.3/100 in strong inversion, VGS about 0.6 V
XSHUNT2 shunt_1 shunt_gate shunt_2 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHUNT3 shunt_2 shunt_gate shunt_3 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHUNT4 shunt_3 shunt_gate shunt_4 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHUNT5 shunt_4 shunt_gate shunt_5 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHUNT6 shunt_5 shunt_gate shunt_6 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHUNT7 shunt_6 shunt_gate shunt_7 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHUNT8 shunt_7 shunt_gate shunt_8 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHUNT9 shunt_8 shunt_gate shunt_9 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHUNT10 shunt_9 shunt_gate VSS VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Level shifter
XSHIFT VDD XG shunt_gate VSS sg13_lv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion, about 0.18 V of shift at tt

* Compensation
XCOMP XD VSS cap_cmim w=25u l=25u ; about 0.94 pF for 60 degrees or more at every corner

* Estimate the wire loads
* Routes inside the block at 0.1 fF/um from the ALPIQ floor plan, until the buffer is drawn.
XWshunt_gate shunt_gate VSS cparasitic c=6f
XWbias_p bias_p VSS cparasitic c=4f

.ends fvf_buffer
