* Rigtap output buffer
.subckt outbuf vdd vss inp inn out ib

* bias diode
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA near weak inversion, VGS 0.66 V at ss_cold
XCB ib vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, holds ib against the sink's Cgd kick while the output slews

* tail
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 4x bias, 40 uA, near weak inversion: 50 mV or more over vdsat at the 0.665 V floor, ss_cold with mismatch

* input pair
XM1A d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ weak inversion for low VGS at the floor and noise, 21 um2 keeps input C 45 fF
XM1B x inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ weak inversion for low VGS at the floor and noise, 21 um2 keeps input C 45 fF

* mirror load
XM3A d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ LVT for pair VDS at 1.135 V input, length and current density of the second stage
XM3B x d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ LVT for pair VDS at 1.135 V input, length and current density of the second stage

* second stage
* The second stage has the mirror's length and ten times its width for ten times its
* current, so x rests at the voltage of d1 and the pair's drains match: no systematic offset.
XM6 out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ ten mirror widths at 200 uA, 2 mS puts the second pole above 2x fu with 2.5 pF
XM7 out ib vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=1 ad=116 as=116 pd=800.58 ps=800.58 $ 20x bias, 200 uA sink covers I_tail + SR x 2.73 pF on the falling edge

* compensation
XRZ x nz vss sky130_fd_pr__res_high_po w=1.41 l=6 $ about 1.7 kOhm, LHP zero near the second pole for PM at ff
XCC nz out sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7 $ 1.33 pF sets fu about 40 MHz with gm1
.ends outbuf
