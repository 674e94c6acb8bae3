* VDTA stage
* Written by ip/write_vdta.py; change the script, not this file

* NMOS strips
* Each NMOS mirror is made of strips of 0.13 um segments in series. Their short-channel
* threshold is about 0.2 V above a long device's, so the nanoampere diodes stay above 5 UT at
* ff_hot. Strips of unequal width do not mirror by their width ratio (a 1 um strip of 32
* copies 0.72 to 0.89 of a 2 um strip of 64 over the corners), so every strip on IBF is 2 um
* wide. Strips of one width mirror by their segment count within 0.7 %.
* IB/4, the unit of every NMOS mirror on IBF
.subckt nstrip64 D G S B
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
.ends nstrip64

* IB/2, half the unit's length at its width, for the reference copy
.subckt nstrip32_wide D G S B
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
XM32 n31 G S B sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends nstrip32_wide

* NMOS cascode diode
.subckt nstrip24 D G S B
XM1 D G n1 B sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2 n1 G n2 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM3 n2 G n3 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM4 n3 G n4 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM5 n4 G n5 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM6 n5 G n6 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM7 n6 G n7 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM8 n7 G n8 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM9 n8 G n9 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM10 n9 G n10 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM11 n10 G n11 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM12 n11 G n12 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM13 n12 G n13 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM14 n13 G n14 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM15 n14 G n15 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM16 n15 G n16 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM17 n16 G n17 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM18 n17 G n18 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM19 n18 G n19 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM20 n19 G n20 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM21 n20 G n21 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM22 n21 G n22 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM23 n22 G n23 B sg13_lv_nmos w=0.5u l=0.13u as=0.09p ad=0.09p ps=0.36u pd=0.36u
XM24 n23 G S B sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends nstrip24

.subckt vdta_first VP VN ZP ZN IBF VDD VSS

* Bias diode
Xdiode_1 IBF IBF VSS VSS nstrip64 ; IB
Xdiode_2 IBF IBF VSS VSS nstrip64
Xdiode_3 IBF IBF VSS VSS nstrip64
Xdiode_4 IBF IBF VSS VSS nstrip64

* PMOS reference
* Only the PMOS side copies this branch, so its noise reaches the outputs uncancelled.
* It runs at 2 IB to keep that share small.
Xref_casc bias_p casc_n ref_mid VSS sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.7u pd=32.7u ; holds the copy at the tail's VDS
Xref_1 ref_mid IBF VSS VSS nstrip32_wide ; 2 IB into the PMOS diode
Xref_2 ref_mid IBF VSS VSS nstrip32_wide
Xref_3 ref_mid IBF VSS VSS nstrip32_wide
Xref_4 ref_mid IBF VSS VSS nstrip32_wide
Xdiode_p bias_p bias_p VDD VDD sg13_lv_pmos w=3.2u l=10u ng=8 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; eight 0.4/10 fingers, narrow for 5 UT at ff_hot

* Cascode bias
Xcasc_p_feed casc_p IBF VSS VSS nstrip64 ; IB/4
Xcasc_p_diode casc_p casc_p VDD VDD sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1/400 of the cascode, 5 UT across the fold source
Xcasc_n_feed casc_n bias_p VDD VDD sg13_lv_pmos w=0.4u l=10u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; IB/4
Xcasc_n_diode casc_n casc_n VSS VSS nstrip24 ; 1/100 of the cascode, 5 UT across the fold sink

* NMOS pair and tail
* Each side is two devices, drawn as a common-centroid quad.
Xpair_n_plus_a fold_high_minus VP tail_n VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.7u pd=10.7u ; 10 um2 a side, weak inversion at 55 nA at ss_cold
Xpair_n_plus_b fold_high_minus VP tail_n VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.7u pd=10.7u
Xpair_n_minus_a fold_high_plus VN tail_n VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.7u pd=10.7u
Xpair_n_minus_b fold_high_plus VN tail_n VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.7u pd=10.7u
Xtail_n_casc tail_n casc_n tail_mid_n VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u ; same density as the output cascodes
Xtail_n_1 tail_mid_n IBF VSS VSS nstrip64 ; IB
Xtail_n_2 tail_mid_n IBF VSS VSS nstrip64
Xtail_n_3 tail_mid_n IBF VSS VSS nstrip64
Xtail_n_4 tail_mid_n IBF VSS VSS nstrip64

* PMOS pair and tail
* The pair sits in a well of its own at its source. The tail has no cascode, because at
* ss_cold and 110 nA the pair leaves it only about 0.24 V.
Xpair_p_plus_a fold_low_minus VP tail_p tail_p sg13_lv_pmos w=15u l=0.5u ng=2 as=2.55p ad=2.55p ps=15.7u pd=15.7u ; 15 um2 a side, VGS 0.29 V at 55 nA at ss_cold
Xpair_p_plus_b fold_low_minus VP tail_p tail_p sg13_lv_pmos w=15u l=0.5u ng=2 as=2.55p ad=2.55p ps=15.7u pd=15.7u
Xpair_p_minus_a fold_low_plus VN tail_p tail_p sg13_lv_pmos w=15u l=0.5u ng=2 as=2.55p ad=2.55p ps=15.7u pd=15.7u
Xpair_p_minus_b fold_low_plus VN tail_p tail_p sg13_lv_pmos w=15u l=0.5u ng=2 as=2.55p ad=2.55p ps=15.7u pd=15.7u
Xtail_p tail_p bias_p VDD VDD sg13_lv_pmos w=1.6u l=10u ng=4 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; IB

* Fold the plus output
Xfold_p_plus fold_high_plus bias_p VDD VDD sg13_lv_pmos w=1.2u l=10u ng=3 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 0.75 IB
Xcasc_p_plus ZP casc_p fold_high_plus VDD sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
Xcasc_n_plus ZP casc_n fold_low_plus VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xfold_n_plus_half fold_low_plus IBF VSS VSS nstrip32_wide ; 0.75 IB as IB/2 and IB/4
Xfold_n_plus_quarter fold_low_plus IBF VSS VSS nstrip64

* Fold the minus output
Xfold_p_minus fold_high_minus bias_p VDD VDD sg13_lv_pmos w=1.2u l=10u ng=3 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 0.75 IB
Xcasc_p_minus ZN casc_p fold_high_minus VDD sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
Xcasc_n_minus ZN casc_n fold_low_minus VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xfold_n_minus_half fold_low_minus IBF VSS VSS nstrip32_wide ; 0.75 IB as IB/2 and IB/4
Xfold_n_minus_quarter fold_low_minus IBF VSS VSS nstrip64

.ends vdta_first
