* Rigtap reference amplifier
.subckt refamp vdd vss inp inn out ib

* bias mirror
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, LVT keeps VGS low at ss_cold, L 2 um for matching
XMT1 tail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 1 of 3, 30 uA
XMT2 tail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 2 of 3, 30 uA
XMT3 tail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 3 of 3, 30 uA

* input pair
XMN1A d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ near weak inversion for gm, area for flicker
XMN1B d2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ near weak inversion for gm, area for flicker

* mirror load
XMP3A d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low gm for noise, LVT keeps pair VDS at ss_cold
XMP3B d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low gm for noise, LVT keeps pair VDS at ss_cold

* second stage
XMP6 out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same current density as the mirror at ~60 uA, gm2 for the reservoir pole
XMS1 out ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 1 of 4, 40 uA
XMS2 out ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 2 of 4, 40 uA
XMS3 out ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 3 of 4, 40 uA
XMS4 out ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 4 of 4, 40 uA

* compensation
XRZ d2 cz vss sky130_fd_pr__res_high_po w=1.41 l=30 $ nulling resistor about 7 kOhm, its zero sits on the reservoir pole
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.3 pF Miller cap, 60 deg or more with the 6.8 pF reservoir
.ends refamp
