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
XMP3A d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low gm for noise, LVT keeps pair VDS at ss_cold, L of the second stage
XMP3B d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low gm for noise, LVT keeps pair VDS at ss_cold, L of the second stage

* second stage
XMP6 out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ mirror's L and current density at ~60 uA for no systematic offset; 0.6 mS with a small gate
XMS1 out ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 1 of 4, 40 uA
XMS2 out ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 2 of 4, 40 uA
XMS3 out ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 3 of 4, 40 uA
XMS4 out ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 4 of 4, 40 uA

* compensation
XRZ d2 cz vss sky130_fd_pr__res_high_po w=1.41 l=42 $ about 10 kOhm: its zero near 3 MHz, under fu, gives both loops 80 deg or more
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=56.5 l=56.5 $ 6.4 pF Miller cap, fu near 7 MHz with the 17 pF reservoir: the tree kick recovers with little overshoot
.ends refamp
