* Rigtap bias: weak-inversion beta multiplier
.subckt bias vdd vss ib_top ib_ctr ib_out
* core, K = 8
XMN1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ weak inversion at 2.5 uA
XMN2A np ng ns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ unit 1 of 8, matches XMN1
XMN2B np ng ns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ unit 2 of 8, matches XMN1
XMN2C np ng ns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ unit 3 of 8, matches XMN1
XMN2D np ng ns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ unit 4 of 8, matches XMN1
XMN2E np ng ns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ unit 5 of 8, matches XMN1
XMN2F np ng ns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ unit 6 of 8, matches XMN1
XMN2G np ng ns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ unit 7 of 8, matches XMN1
XMN2H np ng ns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ unit 8 of 8, matches XMN1
XRB1 ns rm vss sky130_fd_pr__res_high_po w=0.69 l=28.7 $ Vt ln 8 / R = 2.5 uA, body at vss
XRB2 rm vss vss sky130_fd_pr__res_high_po w=0.69 l=28.7 $ Vt ln 8 / R = 2.5 uA, body at vss
XMP1A ng np vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ mirror unit, long L for ro
XMP1B np np vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ mirror unit, long L for ro
* outputs, four units each
XMOT1 ib_top np vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 4 x 2.5 uA = 10 uA
XMOT2 ib_top np vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 4 x 2.5 uA = 10 uA
XMOT3 ib_top np vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 4 x 2.5 uA = 10 uA
XMOT4 ib_top np vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 4 x 2.5 uA = 10 uA
XMOC1 ib_ctr np vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 4 x 2.5 uA = 10 uA
XMOC2 ib_ctr np vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 4 x 2.5 uA = 10 uA
XMOC3 ib_ctr np vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 4 x 2.5 uA = 10 uA
XMOC4 ib_ctr np vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 4 x 2.5 uA = 10 uA
XMOO1 ib_out np vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 4 x 2.5 uA = 10 uA
XMOO2 ib_out np vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 4 x 2.5 uA = 10 uA
XMOO3 ib_out np vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 4 x 2.5 uA = 10 uA
XMOO4 ib_out np vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 4 x 2.5 uA = 10 uA
* start-up
XCS sx vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ lifts sx with the supply ramp
XMS1 sx np vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ tiny mirror copy, about 35 nA
XMS2 sx ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ mirrors the core, overpowers XMS1
XMS3 np sx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ pulls the mirror gate low
.ends bias
