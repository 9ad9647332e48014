* Rigtap binary tap tree
.subckt taptree vdd vss rb n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 code0 code1 code2 code3 code4 dacin
* bit drivers
XMDN0A cb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ drives one rail of the level gates
XMDP0A cb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ drives one rail of the level gates
XMDN0B ct0 cb0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ drives one rail of the level gates
XMDP0B ct0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ drives one rail of the level gates
XMDN1A cb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ drives one rail of the level gates
XMDP1A cb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ drives one rail of the level gates
XMDN1B ct1 cb1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ drives one rail of the level gates
XMDP1B ct1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ drives one rail of the level gates
XMDN2A cb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ drives one rail of the level gates
XMDP2A cb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ drives one rail of the level gates
XMDN2B ct2 cb2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ drives one rail of the level gates
XMDP2B ct2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ drives one rail of the level gates
XMDN3A cb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ drives one rail of the level gates
XMDP3A cb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ drives one rail of the level gates
XMDN3B ct3 cb3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ drives one rail of the level gates
XMDP3B ct3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ drives one rail of the level gates
XMDN4A cb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ drives one rail of the level gates
XMDP4A cb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ drives one rail of the level gates
XMDN4B ct4 cb4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ drives one rail of the level gates
XMDP4B ct4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ drives one rail of the level gates
* Every tree gate is drawn in fingers with the drains shared in the middle on the
* upper node, which then carries about half the junction of a single finger.
* level 0, code0
XMN0_0 x1_0 cb0 rb vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_0 x1_0 ct0 rb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_1 x1_0 ct0 n1 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_1 x1_0 cb0 n1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_2 x1_1 cb0 n2 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_2 x1_1 ct0 n2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_3 x1_1 ct0 n3 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_3 x1_1 cb0 n3 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_4 x1_2 cb0 n4 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_4 x1_2 ct0 n4 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_5 x1_2 ct0 n5 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_5 x1_2 cb0 n5 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_6 x1_3 cb0 n6 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_6 x1_3 ct0 n6 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_7 x1_3 ct0 n7 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_7 x1_3 cb0 n7 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_8 x1_4 cb0 n8 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_8 x1_4 ct0 n8 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_9 x1_4 ct0 n9 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_9 x1_4 cb0 n9 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_10 x1_5 cb0 n10 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_10 x1_5 ct0 n10 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_11 x1_5 ct0 n11 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_11 x1_5 cb0 n11 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_12 x1_6 cb0 n12 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_12 x1_6 ct0 n12 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_13 x1_6 ct0 n13 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_13 x1_6 cb0 n13 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_14 x1_7 cb0 n14 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_14 x1_7 ct0 n14 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_15 x1_7 ct0 n15 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_15 x1_7 cb0 n15 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_16 x1_8 cb0 n16 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_16 x1_8 ct0 n16 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_17 x1_8 ct0 n17 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_17 x1_8 cb0 n17 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_18 x1_9 cb0 n18 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_18 x1_9 ct0 n18 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_19 x1_9 ct0 n19 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_19 x1_9 cb0 n19 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_20 x1_10 cb0 n20 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_20 x1_10 ct0 n20 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_21 x1_10 ct0 n21 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_21 x1_10 cb0 n21 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_22 x1_11 cb0 n22 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_22 x1_11 ct0 n22 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_23 x1_11 ct0 n23 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_23 x1_11 cb0 n23 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_24 x1_12 cb0 n24 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_24 x1_12 ct0 n24 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_25 x1_12 ct0 n25 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_25 x1_12 cb0 n25 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_26 x1_13 cb0 n26 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_26 x1_13 ct0 n26 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_27 x1_13 ct0 n27 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_27 x1_13 cb0 n27 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_28 x1_14 cb0 n28 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_28 x1_14 ct0 n28 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_29 x1_14 ct0 n29 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_29 x1_14 cb0 n29 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_30 x1_15 cb0 n30 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_30 x1_15 ct0 n30 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
XMN0_31 x1_15 ct0 n31 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=2.175 as=2.7188 pd=17.32 ps=21.65 nf=8 $ 32 on the string taps, n wide for the buffer input current at low codes
XMP0_31 x1_15 cb0 n31 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ 32 on the string taps, R_on sweep at ss_cold
* level 1, code1
XMN1_0 x2_0 cb1 x1_0 vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.15 ad=2.5375 as=3.8062 pd=18.66 ps=27.99 nf=4 $ level 1, n wide for the buffer input current at low codes
XMP1_0 x2_0 ct1 x1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=1.595 as=3.19 pd=11.58 ps=23.16 nf=2 $ level 1, R_on sweep at ss_cold
XMN1_1 x2_0 ct1 x1_1 vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.15 ad=2.5375 as=3.8062 pd=18.66 ps=27.99 nf=4 $ level 1, n wide for the buffer input current at low codes
XMP1_1 x2_0 cb1 x1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=1.595 as=3.19 pd=11.58 ps=23.16 nf=2 $ level 1, R_on sweep at ss_cold
XMN1_2 x2_1 cb1 x1_2 vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.15 ad=2.5375 as=3.8062 pd=18.66 ps=27.99 nf=4 $ level 1, n wide for the buffer input current at low codes
XMP1_2 x2_1 ct1 x1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=1.595 as=3.19 pd=11.58 ps=23.16 nf=2 $ level 1, R_on sweep at ss_cold
XMN1_3 x2_1 ct1 x1_3 vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.15 ad=2.5375 as=3.8062 pd=18.66 ps=27.99 nf=4 $ level 1, n wide for the buffer input current at low codes
XMP1_3 x2_1 cb1 x1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=1.595 as=3.19 pd=11.58 ps=23.16 nf=2 $ level 1, R_on sweep at ss_cold
XMN1_4 x2_2 cb1 x1_4 vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.15 ad=2.5375 as=3.8062 pd=18.66 ps=27.99 nf=4 $ level 1, n wide for the buffer input current at low codes
XMP1_4 x2_2 ct1 x1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=1.595 as=3.19 pd=11.58 ps=23.16 nf=2 $ level 1, R_on sweep at ss_cold
XMN1_5 x2_2 ct1 x1_5 vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.15 ad=2.5375 as=3.8062 pd=18.66 ps=27.99 nf=4 $ level 1, n wide for the buffer input current at low codes
XMP1_5 x2_2 cb1 x1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=1.595 as=3.19 pd=11.58 ps=23.16 nf=2 $ level 1, R_on sweep at ss_cold
XMN1_6 x2_3 cb1 x1_6 vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.15 ad=2.5375 as=3.8062 pd=18.66 ps=27.99 nf=4 $ level 1, n wide for the buffer input current at low codes
XMP1_6 x2_3 ct1 x1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=1.595 as=3.19 pd=11.58 ps=23.16 nf=2 $ level 1, R_on sweep at ss_cold
XMN1_7 x2_3 ct1 x1_7 vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.15 ad=2.5375 as=3.8062 pd=18.66 ps=27.99 nf=4 $ level 1, n wide for the buffer input current at low codes
XMP1_7 x2_3 cb1 x1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=1.595 as=3.19 pd=11.58 ps=23.16 nf=2 $ level 1, R_on sweep at ss_cold
XMN1_8 x2_4 cb1 x1_8 vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.15 ad=2.5375 as=3.8062 pd=18.66 ps=27.99 nf=4 $ level 1, n wide for the buffer input current at low codes
XMP1_8 x2_4 ct1 x1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=1.595 as=3.19 pd=11.58 ps=23.16 nf=2 $ level 1, R_on sweep at ss_cold
XMN1_9 x2_4 ct1 x1_9 vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.15 ad=2.5375 as=3.8062 pd=18.66 ps=27.99 nf=4 $ level 1, n wide for the buffer input current at low codes
XMP1_9 x2_4 cb1 x1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=1.595 as=3.19 pd=11.58 ps=23.16 nf=2 $ level 1, R_on sweep at ss_cold
XMN1_10 x2_5 cb1 x1_10 vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.15 ad=2.5375 as=3.8062 pd=18.66 ps=27.99 nf=4 $ level 1, n wide for the buffer input current at low codes
XMP1_10 x2_5 ct1 x1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=1.595 as=3.19 pd=11.58 ps=23.16 nf=2 $ level 1, R_on sweep at ss_cold
XMN1_11 x2_5 ct1 x1_11 vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.15 ad=2.5375 as=3.8062 pd=18.66 ps=27.99 nf=4 $ level 1, n wide for the buffer input current at low codes
XMP1_11 x2_5 cb1 x1_11 vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=1.595 as=3.19 pd=11.58 ps=23.16 nf=2 $ level 1, R_on sweep at ss_cold
XMN1_12 x2_6 cb1 x1_12 vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.15 ad=2.5375 as=3.8062 pd=18.66 ps=27.99 nf=4 $ level 1, n wide for the buffer input current at low codes
XMP1_12 x2_6 ct1 x1_12 vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=1.595 as=3.19 pd=11.58 ps=23.16 nf=2 $ level 1, R_on sweep at ss_cold
XMN1_13 x2_6 ct1 x1_13 vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.15 ad=2.5375 as=3.8062 pd=18.66 ps=27.99 nf=4 $ level 1, n wide for the buffer input current at low codes
XMP1_13 x2_6 cb1 x1_13 vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=1.595 as=3.19 pd=11.58 ps=23.16 nf=2 $ level 1, R_on sweep at ss_cold
XMN1_14 x2_7 cb1 x1_14 vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.15 ad=2.5375 as=3.8062 pd=18.66 ps=27.99 nf=4 $ level 1, n wide for the buffer input current at low codes
XMP1_14 x2_7 ct1 x1_14 vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=1.595 as=3.19 pd=11.58 ps=23.16 nf=2 $ level 1, R_on sweep at ss_cold
XMN1_15 x2_7 ct1 x1_15 vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.15 ad=2.5375 as=3.8062 pd=18.66 ps=27.99 nf=4 $ level 1, n wide for the buffer input current at low codes
XMP1_15 x2_7 cb1 x1_15 vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=1.595 as=3.19 pd=11.58 ps=23.16 nf=2 $ level 1, R_on sweep at ss_cold
* level 2, code2
XMN2_0 x3_0 cb2 x2_0 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74 nf=4 $ level 2, n wide for the buffer input current at low codes
XMP2_0 x3_0 ct2 x2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=0.35 ad=1.8125 as=3.625 pd=13.08 ps=26.16 nf=2 $ level 2, R_on sweep at ss_cold
XMN2_1 x3_0 ct2 x2_1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74 nf=4 $ level 2, n wide for the buffer input current at low codes
XMP2_1 x3_0 cb2 x2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=0.35 ad=1.8125 as=3.625 pd=13.08 ps=26.16 nf=2 $ level 2, R_on sweep at ss_cold
XMN2_2 x3_1 cb2 x2_2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74 nf=4 $ level 2, n wide for the buffer input current at low codes
XMP2_2 x3_1 ct2 x2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=0.35 ad=1.8125 as=3.625 pd=13.08 ps=26.16 nf=2 $ level 2, R_on sweep at ss_cold
XMN2_3 x3_1 ct2 x2_3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74 nf=4 $ level 2, n wide for the buffer input current at low codes
XMP2_3 x3_1 cb2 x2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=0.35 ad=1.8125 as=3.625 pd=13.08 ps=26.16 nf=2 $ level 2, R_on sweep at ss_cold
XMN2_4 x3_2 cb2 x2_4 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74 nf=4 $ level 2, n wide for the buffer input current at low codes
XMP2_4 x3_2 ct2 x2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=0.35 ad=1.8125 as=3.625 pd=13.08 ps=26.16 nf=2 $ level 2, R_on sweep at ss_cold
XMN2_5 x3_2 ct2 x2_5 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74 nf=4 $ level 2, n wide for the buffer input current at low codes
XMP2_5 x3_2 cb2 x2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=0.35 ad=1.8125 as=3.625 pd=13.08 ps=26.16 nf=2 $ level 2, R_on sweep at ss_cold
XMN2_6 x3_3 cb2 x2_6 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74 nf=4 $ level 2, n wide for the buffer input current at low codes
XMP2_6 x3_3 ct2 x2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=0.35 ad=1.8125 as=3.625 pd=13.08 ps=26.16 nf=2 $ level 2, R_on sweep at ss_cold
XMN2_7 x3_3 ct2 x2_7 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74 nf=4 $ level 2, n wide for the buffer input current at low codes
XMP2_7 x3_3 cb2 x2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=0.35 ad=1.8125 as=3.625 pd=13.08 ps=26.16 nf=2 $ level 2, R_on sweep at ss_cold
* level 3, code3
XMN3_0 x4_0 cb3 x3_0 vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=0.15 ad=3.2625 as=4.8937 pd=23.66 ps=35.49 nf=4 $ level 3, n wide for the buffer input current at low codes
XMP3_0 x4_0 ct3 x3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.35 ad=1.9575 as=3.915 pd=14.08 ps=28.16 nf=2 $ kept small, these nodes swing 8..15 LSB
XMN3_1 x4_0 ct3 x3_1 vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=0.15 ad=3.2625 as=4.8937 pd=23.66 ps=35.49 nf=4 $ level 3, n wide for the buffer input current at low codes
XMP3_1 x4_0 cb3 x3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.35 ad=1.9575 as=3.915 pd=14.08 ps=28.16 nf=2 $ kept small, these nodes swing 8..15 LSB
XMN3_2 x4_1 cb3 x3_2 vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=0.15 ad=3.2625 as=4.8937 pd=23.66 ps=35.49 nf=4 $ level 3, n wide for the buffer input current at low codes
XMP3_2 x4_1 ct3 x3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.35 ad=1.9575 as=3.915 pd=14.08 ps=28.16 nf=2 $ kept small, these nodes swing 8..15 LSB
XMN3_3 x4_1 ct3 x3_3 vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=0.15 ad=3.2625 as=4.8937 pd=23.66 ps=35.49 nf=4 $ level 3, n wide for the buffer input current at low codes
XMP3_3 x4_1 cb3 x3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.35 ad=1.9575 as=3.915 pd=14.08 ps=28.16 nf=2 $ kept small, these nodes swing 8..15 LSB
* level 4, code4
XMN4_0 dacin cb4 x4_0 vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.15 ad=3.77 as=5.655 pd=27.16 ps=40.74 nf=4 $ level 4, n wide for the buffer input current at low codes
XMP4_0 dacin ct4 x4_0 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=2.175 as=4.35 pd=15.58 ps=31.16 nf=2 $ dacin sees two; with the n gates 42 fF of the 120 fF budget
XMN4_1 dacin ct4 x4_1 vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.15 ad=3.77 as=5.655 pd=27.16 ps=40.74 nf=4 $ level 4, n wide for the buffer input current at low codes
XMP4_1 dacin cb4 x4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=2.175 as=4.35 pd=15.58 ps=31.16 nf=2 $ dacin sees two; with the n gates 42 fF of the 120 fF budget
.ends taptree
