* Rigtap resistor string
.subckt string vss rt rb ctr n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
* Drawn as two columns of 34 units with the tap tree between them: column one
* holds units 1..32 (rb up to n16), column two units 33..64 (n16 back down to rt).
* column one, bottom dummy
XRD1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ dummy, same unit and neighbourhood
* column one, units 1..32
XR1 rb m0 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR2 m0 n1 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR3 n1 m1 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR4 m1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR5 n2 m2 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR6 m2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR7 n3 m3 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR8 m3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR9 n4 m4 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR10 m4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR11 n5 m5 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR12 m5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR13 n6 m6 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR14 m6 n7 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR15 n7 m7 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR16 m7 n8 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR17 n8 m8 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR18 m8 n9 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR19 n9 m9 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR20 m9 n10 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR21 n10 m10 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR22 m10 n11 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR23 n11 m11 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR24 m11 n12 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR25 n12 m12 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR26 m12 n13 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR27 n13 m13 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR28 m13 n14 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR29 n14 m14 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR30 m14 n15 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR31 n15 ctr vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR32 ctr n16 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
* column one, top dummy
XRD2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ dummy, same unit and neighbourhood
* column two, top dummy
XRD3 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ dummy, same unit and neighbourhood
* column two, units 33..64
XR33 n16 m16 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR34 m16 n17 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR35 n17 m17 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR36 m17 n18 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR37 n18 m18 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR38 m18 n19 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR39 n19 m19 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR40 m19 n20 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR41 n20 m20 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR42 m20 n21 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR43 n21 m21 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR44 m21 n22 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR45 n22 m22 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR46 m22 n23 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR47 n23 m23 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR48 m23 n24 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR49 n24 m24 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR50 m24 n25 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR51 n25 m25 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR52 m25 n26 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR53 n26 m26 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR54 m26 n27 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR55 n27 m27 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR56 m27 n28 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR57 n28 m28 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR58 m28 n29 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR59 n29 m29 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR60 m29 n30 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR61 n30 m30 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR62 m30 n31 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR63 n31 m31 vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
XR64 m31 rt vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ 578 Ohm unit, w 1.41 for matching
* column two, bottom dummy
XRD4 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=1.3 $ dummy, same unit and neighbourhood
.ends string
