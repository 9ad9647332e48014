* Rigtap reference amplifier
* Two stages with cascode (Ahuja) compensation: the Miller current returns through the
* common-gate NMOS XMC1B into the pair's drain, so above the dominant pole the PMOS second
* stage's gate rides on its mirror, that is on vdd, and the supply sees no Miller path.
.subckt refamp vdd vss inp inn out ib

* bias mirror
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, LVT keeps VGS low at ss_cold, L 2 um for matching
XMT1 tail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 1 of 7: 70 uA, the pair's 60 uA and the cascode bias's 10 uA
XMT2 tail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 2 of 7
XMT3 tail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 3 of 7
XMT4 tail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 4 of 7
XMT5 tail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 5 of 7
XMT6 tail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 6 of 7
XMT7 tail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 7 of 7

* input pair
XMN1A x1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=192 l=1.5 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ 4x the first cut's area at its L, twice its current: 30 uA each at W/L 128, near weak inversion for gm
XMN1B x2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=192 l=1.5 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ 4x the first cut's area at its L, twice its current: 30 uA each at W/L 128, near weak inversion for gm

* cascodes: common-gate, x1 and x2 are the low-impedance nodes
XMC1A d1 vcas x1 vss sky130_fd_pr__nfet_01v8_lvt w=192 l=0.5 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ matches XMC1B, so x1 and x2 sit at one level
XMC1B d2 vcas x2 vss sky130_fd_pr__nfet_01v8_lvt w=192 l=0.5 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ deep weak inversion: the most gm for 30 uA, since the loop gain above the zero gm/Cc is gm1/gm of this device

* cascode gate: vcas = tail + VGS of XMRC, a narrow copy of the cascodes at the same L whose
* extra overdrive (about 0.2 V) is the pair's VDS at every corner and common mode; a diode
* rather than a resistor keeps vcas at about 9 kOhm, so the current source's noise and the
* bias cell's supply ripple, which reach the input through XCC as vcas x f/fu, stay small
XMBR pr ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA copy for the cascode bias
XMPR1 pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS diode, long L for ro
XMPR2 vcas pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sources 10 uA into XMRC, which returns it through the tail
XMRC vcas vcas tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 2 at 10 uA against the cascodes' 384 at 30 uA

* mirror load
XMP3A d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 30 uA at the second stage's L and density; LVT keeps the cascode's VDS at ss_cold
XMP3B d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 30 uA at the second stage's L and density; LVT keeps the cascode's VDS at ss_cold

* second stage
XMP6 out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ the mirror's L and density at ~60 uA for no systematic offset
XMS1 out ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 1 of 4, 40 uA
XMS2 out ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 2 of 4, 40 uA
XMS3 out ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 3 of 4, 40 uA
XMS4 out ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 4 of 4, 40 uA

* compensation
XCC x2 out sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 8 pF from out to XMC1B's source, bottom plate on out: span loop 58..65 deg, centre loop ~80 deg
.ends refamp
