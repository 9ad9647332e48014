* Rigtap wired flat for loop gain: the wiring of rigtap and refbuf, with each of the
* three loops opened by a probe (a voltage source from the amplifier's output side a
* to the side b that leads back to its input, and a current source into a).
* Keep in step with the rigtap and refbuf netlists.
.include netlist/core.spice

* supply, reference and pins as on every whole-circuit bench
Vdd vdd 0 {vdd}
Vref vref_src 0 0.9
Rref vref_src vref 1k
Vtrimsel trim_sel 0 {trim}
Btrim0 trim0_src 0 V = v(vdd) * (floor((v(trim_sel)+0.5)/1) - 2*floor((v(trim_sel)+0.5)/2))
Btrim1 trim1_src 0 V = v(vdd) * (floor((v(trim_sel)+0.5)/2) - 2*floor((v(trim_sel)+0.5)/4))
Btrim2 trim2_src 0 V = v(vdd) * (floor((v(trim_sel)+0.5)/4) - 2*floor((v(trim_sel)+0.5)/8))
Btrim3 trim3_src 0 V = v(vdd) * (floor((v(trim_sel)+0.5)/8) - 2*floor((v(trim_sel)+0.5)/16))
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k
Vcodesel code_sel 0 {code}
Bc0 c0_src 0 V = v(vdd) * (floor((v(code_sel)+0.5)/1) - 2*floor((v(code_sel)+0.5)/2))
Bc1 c1_src 0 V = v(vdd) * (floor((v(code_sel)+0.5)/2) - 2*floor((v(code_sel)+0.5)/4))
Bc2 c2_src 0 V = v(vdd) * (floor((v(code_sel)+0.5)/4) - 2*floor((v(code_sel)+0.5)/8))
Bc3 c3_src 0 V = v(vdd) * (floor((v(code_sel)+0.5)/8) - 2*floor((v(code_sel)+0.5)/16))
Bc4 c4_src 0 V = v(vdd) * (floor((v(code_sel)+0.5)/16) - 2*floor((v(code_sel)+0.5)/32))
Rcode0 c0_src code0 1k
Rcode1 c1_src code1 1k
Rcode2 c2_src code2 1k
Rcode3 c3_src code3 1k
Rcode4 c4_src code4 1k

* bias
Xbias vdd 0 ib_top ib_ctr ib_out bias

* reference buffer, span loop opened at A_top's output
XATOP vdd 0 vref sel rt_amp ib_top refamp
Vtop rt rt_amp DC 0 AC 0
Itop 0 rt_amp DC 0 AC 0
Xsel vdd 0 rt sel trim0 trim1 trim2 trim3 trimsel

* reference buffer, centre loop opened at A_ctr's output
XACTR vdd 0 vref ctr_f rb_amp ib_ctr refamp
XRF ctr ctr_f 0 sky130_fd_pr__res_high_po w=0.35 l=500
XCF ctr_f rb sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5
XCG ctr_f 0 sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
Vctr rb rb_amp DC 0 AC 0
Ictr 0 rb_amp DC 0 AC 0
XMSK1 rb_amp ib_ctr 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSK2 rb_amp ib_ctr 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSK3 rb_amp ib_ctr 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reservoirs as in refbuf
XCRT rt 0 sky130_fd_pr__cap_mim_m3_1 w=58 l=58
XCRB rb 0 sky130_fd_pr__cap_mim_m3_1 w=58 l=58

* core, output buffer opened at its feedback, output capacitor and VCO port
Xcore vdd 0 rt rb ctr code0 code1 code2 code3 code4 dacin core
Xbuf vdd 0 dacin out_fb out ib_out outbuf
Vbuf out_fb out DC 0 AC 0
Ibuf 0 out DC 0 AC 0
Xcout out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Cvco out 0 0.5p

* wire estimates as in rigtap
Cw_dacin dacin 0 10f
Cw_rt rt 0 20f
Cw_rb rb 0 20f
Cw_ctr ctr 0 20f
Cw_out out 0 30f
