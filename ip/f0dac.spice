* Frequency code current DAC
* Written by ip/write_f0dac.py; change the script, not this file

.subckt f0dac IREF F5 F4 F3 F2 F1 F0 IBF1 IBF2 IFQ IBUF IHOLD VDD VSS

* Reference diode
* Each NMOS stack is twelve 1.5/10 segments, so W/L = 1/80 keeps VGS near 6.5 UT at ff_hot.
XREF1 IREF IREF ref1 VSS sg13_lv_nmos w=1.5u l=10u m=4 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; four stacks at 12.5 nA each
XREF2 ref1 IREF ref2 VSS sg13_lv_nmos w=1.5u l=10u m=4 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XREF3 ref2 IREF ref3 VSS sg13_lv_nmos w=1.5u l=10u m=4 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XREF4 ref3 IREF ref4 VSS sg13_lv_nmos w=1.5u l=10u m=4 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XREF5 ref4 IREF ref5 VSS sg13_lv_nmos w=1.5u l=10u m=4 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XREF6 ref5 IREF ref6 VSS sg13_lv_nmos w=1.5u l=10u m=4 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XREF7 ref6 IREF ref7 VSS sg13_lv_nmos w=1.5u l=10u m=4 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XREF8 ref7 IREF ref8 VSS sg13_lv_nmos w=1.5u l=10u m=4 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XREF9 ref8 IREF ref9 VSS sg13_lv_nmos w=1.5u l=10u m=4 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XREF10 ref9 IREF ref10 VSS sg13_lv_nmos w=1.5u l=10u m=4 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XREF11 ref10 IREF ref11 VSS sg13_lv_nmos w=1.5u l=10u m=4 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XREF12 ref11 IREF VSS VSS sg13_lv_nmos w=1.5u l=10u m=4 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Divider branch
XDIV1 pbias IREF div1 VSS sg13_lv_nmos w=1.5u l=10u m=3 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three stacks, 37.5 nA
XDIV2 div1 IREF div2 VSS sg13_lv_nmos w=1.5u l=10u m=3 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XDIV3 div2 IREF div3 VSS sg13_lv_nmos w=1.5u l=10u m=3 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XDIV4 div3 IREF div4 VSS sg13_lv_nmos w=1.5u l=10u m=3 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XDIV5 div4 IREF div5 VSS sg13_lv_nmos w=1.5u l=10u m=3 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XDIV6 div5 IREF div6 VSS sg13_lv_nmos w=1.5u l=10u m=3 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XDIV7 div6 IREF div7 VSS sg13_lv_nmos w=1.5u l=10u m=3 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XDIV8 div7 IREF div8 VSS sg13_lv_nmos w=1.5u l=10u m=3 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XDIV9 div8 IREF div9 VSS sg13_lv_nmos w=1.5u l=10u m=3 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XDIV10 div9 IREF div10 VSS sg13_lv_nmos w=1.5u l=10u m=3 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XDIV11 div10 IREF div11 VSS sg13_lv_nmos w=1.5u l=10u m=3 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XDIV12 div11 IREF VSS VSS sg13_lv_nmos w=1.5u l=10u m=3 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Unit bias diode
* Iu is IREF x 3/4 divided by the m of this pair. The 20 gives 1.94 nA at tt, 23/20 of the unit
* of 23 stacks that suited 20 pF, so the 2 kHz code stays near 2 kHz on 23 pF. Retune by this
* count (5 % a step).
XUNIT_DIODE_TOP unit_diode_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sets the unit current
XUNIT_DIODE_BOTTOM pbias pbias unit_diode_stack VDD sg13_lv_pmos w=1u l=10u m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Buffer bias branch
XBUFN1 buf_bias IREF bufn1 VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; one stack, 12.5 nA
XBUFN2 bufn1 IREF bufn2 VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XBUFN3 bufn2 IREF bufn3 VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XBUFN4 bufn3 IREF bufn4 VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XBUFN5 bufn4 IREF bufn5 VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XBUFN6 bufn5 IREF bufn6 VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XBUFN7 bufn6 IREF bufn7 VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XBUFN8 bufn7 IREF bufn8 VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XBUFN9 bufn8 IREF bufn9 VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XBUFN10 bufn9 IREF bufn10 VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XBUFN11 bufn10 IREF bufn11 VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XBUFN12 bufn11 IREF VSS VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XBUF_DIODE_TOP buf_diode_stack buf_bias VDD VDD sg13_lv_pmos w=1u l=10u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBUF_DIODE_BOTTOM buf_bias buf_bias buf_diode_stack VDD sg13_lv_pmos w=1u l=10u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBUF_SOURCE_TOP buf_source_stack buf_bias VDD VDD sg13_lv_pmos w=1u l=10u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 25 nA, twice the diode
XBUF_SOURCE_BOTTOM IBUF buf_bias buf_source_stack VDD sg13_lv_pmos w=1u l=10u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHOLD_SOURCE_TOP hold_source_stack buf_bias VDD VDD sg13_lv_pmos w=1u l=10u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 25 nA for the hold stage's follower
XHOLD_SOURCE_BOTTOM IHOLD buf_bias hold_source_stack VDD sg13_lv_pmos w=1u l=10u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Code input buffers
XINV5_N select5_n F5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINV5_P select5_n F5 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF5_N select5 select5_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF5_P select5 select5_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINV4_N select4_n F4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINV4_P select4_n F4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF4_N select4 select4_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF4_P select4 select4_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINV3_N select3_n F3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINV3_P select3_n F3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF3_N select3 select3_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF3_P select3 select3_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINV2_N select2_n F2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINV2_P select2_n F2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF2_N select2 select2_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF2_P select2 select2_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINV1_N select1_n F1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINV1_P select1_n F1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF1_N select1 select1_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF1_P select1 select1_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINV0_N select0_n F0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINV0_P select0_n F0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF0_N select0 select0_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBUF0_P select0 select0_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* A min-length PMOS drain switch alone leaks about 0.3 nA at ff_hot, so each switch is a tee:
* two series PMOS with their middle pulled low by a PMOS clamp while the bit is off.
* The output-side device then sits at VSG near -1 V and leaks about 1 pA.

* IBF1 always-on unit
XIBF1_UNIT0_TOP ibf1_unit0_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF1_UNIT0_BOTTOM ibf1_drain0 pbias ibf1_unit0_stack VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF1_TEE0_A ibf1_tee0 VSS ibf1_drain0 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches the switched drains
XIBF1_TEE0_B IBF1 VSS ibf1_tee0 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* IBF1 bit 0, 1 unit
XIBF1_UNIT1_TOP ibf1_unit1_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF1_UNIT1_BOTTOM ibf1_drain1 pbias ibf1_unit1_stack VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF1_TEE1_A ibf1_tee1 select0_n ibf1_drain1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF1_TEE1_B IBF1 select0_n ibf1_tee1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF1_CLAMP1 VSS select0 ibf1_tee1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* IBF1 bit 1, 2 units
XIBF1_UNIT2_TOP ibf1_unit2_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF1_UNIT2_BOTTOM ibf1_drain2 pbias ibf1_unit2_stack VDD sg13_lv_pmos w=1u l=10u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF1_TEE2_A ibf1_tee2 select1_n ibf1_drain2 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF1_TEE2_B IBF1 select1_n ibf1_tee2 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF1_CLAMP2 VSS select1 ibf1_tee2 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* IBF1 bit 2, 4 units
XIBF1_UNIT4_TOP ibf1_unit4_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF1_UNIT4_BOTTOM ibf1_drain4 pbias ibf1_unit4_stack VDD sg13_lv_pmos w=1u l=10u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF1_TEE4_A ibf1_tee4 select2_n ibf1_drain4 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF1_TEE4_B IBF1 select2_n ibf1_tee4 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF1_CLAMP4 VSS select2 ibf1_tee4 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* IBF1 bit 3, 8 units
XIBF1_UNIT8_TOP ibf1_unit8_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF1_UNIT8_BOTTOM ibf1_drain8 pbias ibf1_unit8_stack VDD sg13_lv_pmos w=1u l=10u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF1_TEE8_A ibf1_tee8 select3_n ibf1_drain8 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF1_TEE8_B IBF1 select3_n ibf1_tee8 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF1_CLAMP8 VSS select3 ibf1_tee8 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* IBF1 bit 4, 16 units
XIBF1_UNIT16_TOP ibf1_unit16_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF1_UNIT16_BOTTOM ibf1_drain16 pbias ibf1_unit16_stack VDD sg13_lv_pmos w=1u l=10u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF1_TEE16_A ibf1_tee16 select4_n ibf1_drain16 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF1_TEE16_B IBF1 select4_n ibf1_tee16 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF1_CLAMP16 VSS select4 ibf1_tee16 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* IBF1 bit 5, 32 units
XIBF1_UNIT32_TOP ibf1_unit32_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF1_UNIT32_BOTTOM ibf1_drain32 pbias ibf1_unit32_stack VDD sg13_lv_pmos w=1u l=10u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF1_TEE32_A ibf1_tee32 select5_n ibf1_drain32 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF1_TEE32_B IBF1 select5_n ibf1_tee32 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF1_CLAMP32 VSS select5 ibf1_tee32 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* IBF2 always-on unit
XIBF2_UNIT0_TOP ibf2_unit0_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF2_UNIT0_BOTTOM ibf2_drain0 pbias ibf2_unit0_stack VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF2_TEE0_A ibf2_tee0 VSS ibf2_drain0 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches the switched drains
XIBF2_TEE0_B IBF2 VSS ibf2_tee0 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* IBF2 bit 0, 1 unit
XIBF2_UNIT1_TOP ibf2_unit1_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF2_UNIT1_BOTTOM ibf2_drain1 pbias ibf2_unit1_stack VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF2_TEE1_A ibf2_tee1 select0_n ibf2_drain1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF2_TEE1_B IBF2 select0_n ibf2_tee1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF2_CLAMP1 VSS select0 ibf2_tee1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* IBF2 bit 1, 2 units
XIBF2_UNIT2_TOP ibf2_unit2_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF2_UNIT2_BOTTOM ibf2_drain2 pbias ibf2_unit2_stack VDD sg13_lv_pmos w=1u l=10u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF2_TEE2_A ibf2_tee2 select1_n ibf2_drain2 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF2_TEE2_B IBF2 select1_n ibf2_tee2 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF2_CLAMP2 VSS select1 ibf2_tee2 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* IBF2 bit 2, 4 units
XIBF2_UNIT4_TOP ibf2_unit4_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF2_UNIT4_BOTTOM ibf2_drain4 pbias ibf2_unit4_stack VDD sg13_lv_pmos w=1u l=10u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF2_TEE4_A ibf2_tee4 select2_n ibf2_drain4 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF2_TEE4_B IBF2 select2_n ibf2_tee4 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF2_CLAMP4 VSS select2 ibf2_tee4 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* IBF2 bit 3, 8 units
XIBF2_UNIT8_TOP ibf2_unit8_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF2_UNIT8_BOTTOM ibf2_drain8 pbias ibf2_unit8_stack VDD sg13_lv_pmos w=1u l=10u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF2_TEE8_A ibf2_tee8 select3_n ibf2_drain8 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF2_TEE8_B IBF2 select3_n ibf2_tee8 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF2_CLAMP8 VSS select3 ibf2_tee8 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* IBF2 bit 4, 16 units
XIBF2_UNIT16_TOP ibf2_unit16_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF2_UNIT16_BOTTOM ibf2_drain16 pbias ibf2_unit16_stack VDD sg13_lv_pmos w=1u l=10u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF2_TEE16_A ibf2_tee16 select4_n ibf2_drain16 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF2_TEE16_B IBF2 select4_n ibf2_tee16 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF2_CLAMP16 VSS select4 ibf2_tee16 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* IBF2 bit 5, 32 units
XIBF2_UNIT32_TOP ibf2_unit32_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF2_UNIT32_BOTTOM ibf2_drain32 pbias ibf2_unit32_stack VDD sg13_lv_pmos w=1u l=10u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF2_TEE32_A ibf2_tee32 select5_n ibf2_drain32 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF2_TEE32_B IBF2 select5_n ibf2_tee32 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBF2_CLAMP32 VSS select5 ibf2_tee32 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* IFQ always-on unit
XIFQ_UNIT0_TOP ifq_unit0_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIFQ_UNIT0_BOTTOM ifq_drain0 pbias ifq_unit0_stack VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIFQ_TEE0_A ifq_tee0 VSS ifq_drain0 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches the switched drains
XIFQ_TEE0_B IFQ VSS ifq_tee0 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* IFQ bit 0, 1 unit
XIFQ_UNIT1_TOP ifq_unit1_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIFQ_UNIT1_BOTTOM ifq_drain1 pbias ifq_unit1_stack VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIFQ_TEE1_A ifq_tee1 select0_n ifq_drain1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIFQ_TEE1_B IFQ select0_n ifq_tee1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIFQ_CLAMP1 VSS select0 ifq_tee1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* IFQ bit 1, 2 units
XIFQ_UNIT2_TOP ifq_unit2_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIFQ_UNIT2_BOTTOM ifq_drain2 pbias ifq_unit2_stack VDD sg13_lv_pmos w=1u l=10u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIFQ_TEE2_A ifq_tee2 select1_n ifq_drain2 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIFQ_TEE2_B IFQ select1_n ifq_tee2 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIFQ_CLAMP2 VSS select1 ifq_tee2 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* IFQ bit 2, 4 units
XIFQ_UNIT4_TOP ifq_unit4_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIFQ_UNIT4_BOTTOM ifq_drain4 pbias ifq_unit4_stack VDD sg13_lv_pmos w=1u l=10u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIFQ_TEE4_A ifq_tee4 select2_n ifq_drain4 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIFQ_TEE4_B IFQ select2_n ifq_tee4 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIFQ_CLAMP4 VSS select2 ifq_tee4 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* IFQ bit 3, 8 units
XIFQ_UNIT8_TOP ifq_unit8_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIFQ_UNIT8_BOTTOM ifq_drain8 pbias ifq_unit8_stack VDD sg13_lv_pmos w=1u l=10u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIFQ_TEE8_A ifq_tee8 select3_n ifq_drain8 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIFQ_TEE8_B IFQ select3_n ifq_tee8 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIFQ_CLAMP8 VSS select3 ifq_tee8 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* IFQ bit 4, 16 units
XIFQ_UNIT16_TOP ifq_unit16_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIFQ_UNIT16_BOTTOM ifq_drain16 pbias ifq_unit16_stack VDD sg13_lv_pmos w=1u l=10u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIFQ_TEE16_A ifq_tee16 select4_n ifq_drain16 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIFQ_TEE16_B IFQ select4_n ifq_tee16 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIFQ_CLAMP16 VSS select4 ifq_tee16 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* IFQ bit 5, 32 units
XIFQ_UNIT32_TOP ifq_unit32_stack pbias VDD VDD sg13_lv_pmos w=1u l=10u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIFQ_UNIT32_BOTTOM ifq_drain32 pbias ifq_unit32_stack VDD sg13_lv_pmos w=1u l=10u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIFQ_TEE32_A ifq_tee32 select5_n ifq_drain32 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIFQ_TEE32_B IFQ select5_n ifq_tee32 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIFQ_CLAMP32 VSS select5 ifq_tee32 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Estimate the wire loads
* Routes inside the block at 0.1 fF/um from the ALPIQ floor plan, until the DAC is drawn.
XWpbias pbias VSS cparasitic c=25f
XWiref IREF VSS cparasitic c=10f
XWbuf_bias buf_bias VSS cparasitic c=5f

.ends f0dac
