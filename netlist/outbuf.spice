* Rigtap output buffer: unity-gain two-stage follower, cascode (Ahuja) compensation
* ports: vdd, vss; inp (tree output, 0.665..1.15 V); inn (feedback, tied to out);
* out (2 pF MIM in the IP and the 0.5 pF VCO port); ib (about 10 uA sunk from the bias
* cell: 7.6 uA at ss_cold, 13.5 uA at ff_hot)
* Cc returns its current into x through the cascode XMCB, from sb, a node held to ground:
* above the dominant pole x follows vdd through Cgs of XM6, not the output through Cc.
.subckt outbuf vdd vss inp inn out ib

* bias diode
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA near weak inversion, VGS 0.65 V at ss_cold
XCB ib vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, holds ib against the sink's Cgd kick while the output slews

* tail
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 w=52 l=1 nf=1 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ 2.6x bias, 19 uA at ss_cold from the real cell: SR = 19 uA / 0.9 pF = 21 V/us

* cascode gate: 0.25 ib from a PMOS copy into two stacked diodes, a level held to ground (not
* to vdd or the input: sb must stay still while vdd or the common mode moves); sb sits at
* 0.71..0.75 V at every corner, between the pair's source at the top of the range (0.53 V
* at ss_cold, 0.62 V at ff_hot) and x (0.89 V at ss_cold)
XMBN pb ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.25 ib, 1.9 uA at ss_cold
XMPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L for ro, as the bias cell's units
XMPR vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.25 ib into the stack
XMR1 vcn vcn vm vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ standard VT over the LVT cascodes: vcn - VGS(XMCB) = VGS(XMR2) + 0.1 V, 0.73 V
XMR2 vm vm vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ standard VT, same size as XMR1
XCN vcn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds vcn against the cascodes' Cgs while sb moves

* input pair
XM1A sa inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ weak inversion for low VGS at the floor and noise, 21 um2 keeps input C 45 fF
XM1B sb inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ weak inversion for low VGS at the floor and noise, 21 um2 keeps input C 45 fF

* cascodes; sb is the low-impedance node that takes the compensation current
XMCA d1 vcn sa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XMCB, so both pair drains sit at the same voltage
XMCB x vcn sb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ LVT for room under x at 1.62 V

* extra cascode current: gm of XMCB three times the pair's, so the loop gain above the
* Ahuja zero (gm_c/Cc) flattens near gm1/gm_c = -10 dB instead of 0 dB; resistors to the
* still sb add less noise than current sinks of the same current
XREA sa vss vss sky130_fd_pr__res_high_po w=1.41 l=100 $ about 26 kOhm, 28 uA at ss_cold (0.73 V / R)
XREB sb vss vss sky130_fd_pr__res_high_po w=1.41 l=100 $ about 26 kOhm, 28 uA at ss_cold (0.73 V / R)

* mirror load, I_pair/2 + I_R: 38 uA at ss_cold, 53 uA at ff_hot. It carries almost four
* times the pair's current, so its VT mismatch reaches the input times gm3/gm1; at L = 1 its
* output resistance also keeps the second stage's mismatch off the pair's balance. 36 um2
* a device: the buffer's own offset sigma is 4.0 mV at ss_cold (6.7 mV at 26/0.5, 3.9 mV at
* 52/1, whose slower pole at d1 left a 4 mV dip after the rising slew at ff_hot).
XM3A d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ LVT for room under x at 1.62 V; area for matching
XM3B x d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ LVT for room under x at 1.62 V; area for matching

* second stage
* The second stage runs at about four times the mirror's current at half its length, so x
* does not rest exactly at d1: systematic offset 2.8 mV at tt, 3.1 mV at ss_cold and 4.6 mV
* at ff_hot at the 0.665 V floor.
XM6 out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 20 ib, 2 mS for the output pole with 2.5 pF
XM7 out ib vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=1 ad=116 as=116 pd=800.58 ps=800.58 $ 20x bias, 150 uA at ss_cold covers SR x 3.2 pF on the falling edge

* compensation
XCC sb out sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ 0.9 pF: fu 40 MHz at ss_cold, 70 MHz at ff_hot; sets when the follower leaves its slew, against the core's slow settling
.ends outbuf
