ALPIQ DAC output currents at one code
* Written by benches/write_dac_codes.py; change the script, not this file
* benches/continuation.py runs it once for each code, each from the last code's solution,
* and benches/measure.py dac reads the tables of all codes.
.param fcode=9 qcode=7
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* Supply each DAC on its own, so that each draw can be read
Vdd vdd 0 {vdd}
Vdd_f0 vdd_f0 0 {vdd}
Vdd_q vdd_q 0 {vdd}

* Hold common mode
Vcm vcm 0 {vdd/2}

* Feed the reference current
Iref vdd iref dc 50n
Rref vdd iref 1g
Cref vdd iref 1p

* Drive the codes through 1 kohm
* The codes also sit on two unloaded nodes, so that the tables can name them.
Vfcode fcode_level 0 {fcode}
Vqcode qcode_level 0 {qcode}
Vf5 f5_src 0 {vdd*bit(fcode, 5)}
Rf5 f5_src f5 1k
Vf4 f4_src 0 {vdd*bit(fcode, 4)}
Rf4 f4_src f4 1k
Vf3 f3_src 0 {vdd*bit(fcode, 3)}
Rf3 f3_src f3 1k
Vf2 f2_src 0 {vdd*bit(fcode, 2)}
Rf2 f2_src f2 1k
Vf1 f1_src 0 {vdd*bit(fcode, 1)}
Rf1 f1_src f1 1k
Vf0 f0_src 0 {vdd*bit(fcode, 0)}
Rf0 f0_src f0 1k
Vq3 q3_src 0 {vdd*bit(qcode, 3)}
Rq3 q3_src q3 1k
Vq2 q2_src 0 {vdd*bit(qcode, 2)}
Rq2 q2_src q2 1k
Vq1 q1_src 0 {vdd*bit(qcode, 1)}
Rq1 q1_src q1 1k
Vq0 q0_src 0 {vdd*bit(qcode, 0)}
Rq0 q0_src q0 1k

* Place the DACs as in the channel
Xf0dac iref f5 f4 f3 f2 f1 f0 ibf1 ibf2 ifq ibuf ihold vdd_f0 0 f0dac
Vmeter_ifq ifq iin 0
Xqdac iin q3 q2 q1 q0 iout vdd_q 0 qdac

* Load each output with the input it drives in the channel
* Each current is read through a 0 V source, and the signal pins sit at common mode.
* A VDTA stage's IBF pin is its four diode strips, beside picoamperes of gate leakage into its
* other strips. The rest of the stage is left out, because with it every code fell to source
* stepping (6 minutes a corner) and at ss, 0 C and 1.32 V did not finish.
* The diode strip of ip/vdta_first.spice, 64 segments of 2/0.13 um
.subckt vdta_bias_strip D G S B
XM1 D G n1 B sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 n1 G n2 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM3 n2 G n3 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM4 n3 G n4 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM5 n4 G n5 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM6 n5 G n6 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM7 n6 G n7 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM8 n7 G n8 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM9 n8 G n9 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM10 n9 G n10 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM11 n10 G n11 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM12 n11 G n12 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM13 n12 G n13 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM14 n13 G n14 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM15 n14 G n15 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM16 n15 G n16 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM17 n16 G n17 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM18 n17 G n18 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM19 n18 G n19 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM20 n19 G n20 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM21 n20 G n21 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM22 n21 G n22 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM23 n22 G n23 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM24 n23 G n24 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM25 n24 G n25 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM26 n25 G n26 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM27 n26 G n27 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM28 n27 G n28 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM29 n28 G n29 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM30 n29 G n30 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM31 n30 G n31 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM32 n31 G n32 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM33 n32 G n33 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM34 n33 G n34 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM35 n34 G n35 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM36 n35 G n36 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM37 n36 G n37 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM38 n37 G n38 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM39 n38 G n39 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM40 n39 G n40 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM41 n40 G n41 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM42 n41 G n42 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM43 n42 G n43 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM44 n43 G n44 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM45 n44 G n45 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM46 n45 G n46 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM47 n46 G n47 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM48 n47 G n48 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM49 n48 G n49 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM50 n49 G n50 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM51 n50 G n51 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM52 n51 G n52 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM53 n52 G n53 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM54 n53 G n54 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM55 n54 G n55 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM56 n55 G n56 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM57 n56 G n57 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM58 n57 G n58 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM59 n58 G n59 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM60 n59 G n60 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM61 n60 G n61 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM62 n61 G n62 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM63 n62 G n63 B sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=0.36u pd=0.36u
XM64 n63 G S B sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends vdta_bias_strip
.subckt vdta_bias_input IBF VSS
Xdiode_1 IBF IBF VSS VSS vdta_bias_strip
Xdiode_2 IBF IBF VSS VSS vdta_bias_strip
Xdiode_3 IBF IBF VSS VSS vdta_bias_strip
Xdiode_4 IBF IBF VSS VSS vdta_bias_strip
.ends vdta_bias_input
* First integrator
Vmeter_ibf1 ibf1 load_ibf1 0
Xvdta1 load_ibf1 0 vdta_bias_input
* Second integrator
Vmeter_ibf2 ibf2 load_ibf2 0
Xvdta2 load_ibf2 0 vdta_bias_input
* Damping stage
Vmeter_iout iout load_iout 0
Xdamping load_iout 0 vdta_bias_input
* Output buffer
Vmeter_ibuf ibuf load_ibuf 0
Xbuffer vcm out load_ibuf xd xd vdd 0 fvf_buffer
* Hold stage
Vmeter_ihold ihold load_ihold 0
Xhold vcm hold load_ihold xd_hold xd_hold vdd 0 fvf_buffer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Start every reading below zero
* An unsolved code then fails the post script. The readings live in the constants plot.
setplot const
let reading_fcode = 0*vector(1) - 1
let reading_qcode = 0*vector(1) - 1
let reading_ibf1 = 0*vector(1) - 1
let reading_ibf2 = 0*vector(1) - 1
let reading_ifq = 0*vector(1) - 1
let reading_ibuf = 0*vector(1) - 1
let reading_f0dac_idd = 0*vector(1) - 1
let reading_iin = 0*vector(1) - 1
let reading_iout = 0*vector(1) - 1
let reading_qdac_idd = 0*vector(1) - 1

* Read the operating point
* The continuation's check of the solution leaves it as the first plot. A second op here
* would start over and, at ss and 0 C, fail at some codes.
setplot op1
let reading_fcode[0] = v(fcode_level)
let reading_qcode[0] = v(qcode_level)
let reading_ibf1[0] = i(vmeter_ibf1)
let reading_ibf2[0] = i(vmeter_ibf2)
let reading_ifq[0] = i(vmeter_ifq)
let reading_ibuf[0] = i(vmeter_ibuf)
let reading_f0dac_idd[0] = -i(vdd_f0)
let reading_iin[0] = i(vmeter_ifq)
let reading_iout[0] = i(vmeter_iout)
let reading_qdac_idd[0] = -i(vdd_q)

* Write the tables for the post script
setplot new
let code = const.reading_fcode
setscale code
let ibf1 = const.reading_ibf1
let ibf2 = const.reading_ibf2
let ifq = const.reading_ifq
let ibuf = const.reading_ibuf
let f0dac_idd = const.reading_f0dac_idd
wrdata dac_codes_f0_{$case}.txt ibf1 ibf2 ifq ibuf f0dac_idd
setplot new
let code = const.reading_qcode
setscale code
let iin = const.reading_iin
let iout = const.reading_iout
let qdac_idd = const.reading_qdac_idd
wrdata dac_codes_q_{$case}.txt iin iout qdac_idd
.endc

.end
