* Damping code current DAC
* Written by ip/write_qdac.py; change the script, not this file

.subckt qdac IIN Q3 Q2 Q1 Q0 IOUT VDD VSS

* Input diode
* 12 narrow segments of 0.25/10 hold VGS at 5.2 UT at ff_hot at 1.94 nA (F = 0). A longer stack
* lifts the diode so far at F = 63 (124 nA) that IFQ's source leaves saturation at ss_hot, and
* wider or longer stacks lose more IIN to gate tunnelling, the gain error of this DAC at ff_hot.
XINPUT1 IIN IIN input1 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u ; W/L = 1/480
XINPUT2 input1 IIN input2 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XINPUT3 input2 IIN input3 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XINPUT4 input3 IIN input4 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XINPUT5 input4 IIN input5 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XINPUT6 input5 IIN input6 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XINPUT7 input6 IIN input7 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XINPUT8 input7 IIN input8 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XINPUT9 input8 IIN input9 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XINPUT10 input9 IIN input10 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XINPUT11 input10 IIN input11 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XINPUT12 input11 IIN VSS VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* Input copy
XCOPY1 qbias IIN copy1 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u ; same stack, copies IIN
XCOPY2 copy1 IIN copy2 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XCOPY3 copy2 IIN copy3 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XCOPY4 copy3 IIN copy4 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XCOPY5 copy4 IIN copy5 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XCOPY6 copy5 IIN copy6 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XCOPY7 copy6 IIN copy7 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XCOPY8 copy7 IIN copy8 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XCOPY9 copy8 IIN copy9 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XCOPY10 copy9 IIN copy10 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XCOPY11 copy10 IIN copy11 VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XCOPY12 copy11 IIN VSS VSS sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* Unit bias diode
* Each unit is four 0.6/10 segments, so a unit at 0.19 nA keeps VSG near 5.6 UT at ff_hot.
* The diode is drawn 0.585 wide against 0.6 for the units, which centres the gain
* between the tunnelling loss at ff_hot and none at ss_cold.
XUNIT_DIODE_1 unit_diode_stack1 qbias VDD VDD sg13_lv_pmos w=0.585u l=10u m=8 as=0.199p ad=0.199p ps=1.85u pd=1.85u ; eight units, IIN/8 each
XUNIT_DIODE_2 unit_diode_stack2 qbias unit_diode_stack1 VDD sg13_lv_pmos w=0.585u l=10u m=8 as=0.199p ad=0.199p ps=1.85u pd=1.85u
XUNIT_DIODE_3 unit_diode_stack3 qbias unit_diode_stack2 VDD sg13_lv_pmos w=0.585u l=10u m=8 as=0.199p ad=0.199p ps=1.85u pd=1.85u
XUNIT_DIODE_4 qbias qbias unit_diode_stack3 VDD sg13_lv_pmos w=0.585u l=10u m=8 as=0.199p ad=0.199p ps=1.85u pd=1.85u

* Code input buffers
XINV3_N select3_n Q3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINV3_P select3_n Q3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF3_N select3 select3_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF3_P select3 select3_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINV2_N select2_n Q2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINV2_P select2_n Q2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF2_N select2 select2_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF2_P select2 select2_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINV1_N select1_n Q1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINV1_P select1_n Q1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF1_N select1 select1_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF1_P select1 select1_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINV0_N select0_n Q0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINV0_P select0_n Q0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF0_N select0 select0_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF0_P select0 select0_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Each drain switch is a tee of two PMOS with a PMOS clamp on its middle, which
* keeps an unselected group to about 1 pA at ff_hot.

* Always-on unit
XUNIT0_1 unit0_stack1 qbias VDD VDD sg13_lv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUNIT0_2 unit0_stack2 qbias unit0_stack1 VDD sg13_lv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUNIT0_3 unit0_stack3 qbias unit0_stack2 VDD sg13_lv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUNIT0_4 drain0 qbias unit0_stack3 VDD sg13_lv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XTEE0_A tee0 VSS drain0 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches the switched drains
XTEE0_B IOUT VSS tee0 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Bit 0, 1 unit
XUNIT1_1 unit1_stack1 qbias VDD VDD sg13_lv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUNIT1_2 unit1_stack2 qbias unit1_stack1 VDD sg13_lv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUNIT1_3 unit1_stack3 qbias unit1_stack2 VDD sg13_lv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUNIT1_4 drain1 qbias unit1_stack3 VDD sg13_lv_pmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XTEE1_A tee1 select0_n drain1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTEE1_B IOUT select0_n tee1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCLAMP1 VSS select0 tee1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Bit 1, 2 units
XUNIT2_1 unit2_stack1 qbias VDD VDD sg13_lv_pmos w=0.6u l=10u m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUNIT2_2 unit2_stack2 qbias unit2_stack1 VDD sg13_lv_pmos w=0.6u l=10u m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUNIT2_3 unit2_stack3 qbias unit2_stack2 VDD sg13_lv_pmos w=0.6u l=10u m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUNIT2_4 drain2 qbias unit2_stack3 VDD sg13_lv_pmos w=0.6u l=10u m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XTEE2_A tee2 select1_n drain2 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTEE2_B IOUT select1_n tee2 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCLAMP2 VSS select1 tee2 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Bit 2, 4 units
XUNIT4_1 unit4_stack1 qbias VDD VDD sg13_lv_pmos w=0.6u l=10u m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUNIT4_2 unit4_stack2 qbias unit4_stack1 VDD sg13_lv_pmos w=0.6u l=10u m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUNIT4_3 unit4_stack3 qbias unit4_stack2 VDD sg13_lv_pmos w=0.6u l=10u m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUNIT4_4 drain4 qbias unit4_stack3 VDD sg13_lv_pmos w=0.6u l=10u m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XTEE4_A tee4 select2_n drain4 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTEE4_B IOUT select2_n tee4 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCLAMP4 VSS select2 tee4 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Bit 3, 8 units
XUNIT8_1 unit8_stack1 qbias VDD VDD sg13_lv_pmos w=0.6u l=10u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUNIT8_2 unit8_stack2 qbias unit8_stack1 VDD sg13_lv_pmos w=0.6u l=10u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUNIT8_3 unit8_stack3 qbias unit8_stack2 VDD sg13_lv_pmos w=0.6u l=10u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUNIT8_4 drain8 qbias unit8_stack3 VDD sg13_lv_pmos w=0.6u l=10u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XTEE8_A tee8 select3_n drain8 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTEE8_B IOUT select3_n tee8 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCLAMP8 VSS select3 tee8 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Estimate the wire loads
* The unit gate line at 0.1 fF/um from the ALPIQ floor plan, until the DAC is drawn.
XWqbias qbias VSS cparasitic c=8f

.ends qdac
