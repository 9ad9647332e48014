* Rigtap core: string and tap tree
.subckt core vdd vss rt rb ctr code0 code1 code2 code3 code4 dacin
XSTR vss rt rb ctr n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 string
XTREE vdd vss rb n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 code0 code1 code2 code3 code4 dacin taptree
.ends core
