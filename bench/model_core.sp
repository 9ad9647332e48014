* Rigtap model parameters: the core alone, code pin edge to dacin
* A command bench's deck: rigtap.model includes it after the models and cells, with .params
* t1 (all code bits rise), t2 (they fall) and tend, in s.
.include bench/transfer.spice
Vdd vdd 0 {vdd}

* string ends at the trim-15 levels held as core_step holds them: the reference buffer's
* closed-loop output (about 200 Ohm at a step's tens of MHz) and its 92 x 92 um reservoirs
Vrt rt_src 0 1.150
Vrb rb_src 0 0.665
Rrt rt_src rt 200
Rrb rb_src rb 200
Xcrt rt 0 sky130_fd_pr__cap_mim_m3_1 w=92 l=92
Xcrb rb 0 sky130_fd_pr__cap_mim_m3_1 w=92 l=92

* code pins through 1 kOhm: all bits rise at t1 and fall at t2
Vc c_src 0 PWL(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0)
Rc0 c_src code0 {rpin}
Rc1 c_src code1 {rpin}
Rc2 c_src code2 {rpin}
Rc3 c_src code3 {rpin}
Rc4 c_src code4 {rpin}
Xcore vdd 0 rt rb ctr code0 code1 code2 code3 code4 dacin core

* load: the real output buffer as a follower with its bias cell, 2 pF MIM and the VCO port
Cw_dacin dacin 0 10f $ wire estimate: core output to the buffer input, ~50 um of met2
Xbias vdd 0 ib_top ib_ctr ib_out bias
XMLT ib_top ib_top 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLC ib_ctr ib_ctr 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf vdd 0 dacin out out ib_out outbuf
Xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Cvco out 0 0.5p

.csparam tend={tend}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
cd $inputdir
save v(dacin)
tran 20p $&tend 0 20p
wrdata model_core.dat v(dacin)
.endc
.end
