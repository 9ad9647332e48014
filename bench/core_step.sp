* Rigtap core alone: full-scale code steps 0 -> 31 -> 0, output within 1 mV
.include netlist/core.spice
.include netlist/bias.spice
.include netlist/outbuf.spice
.include bench/transfer.spice
.param rsrc=200 trise=20n tfall=220n tend=420n
.csparam trise={trise}
.csparam tfall={tfall}
.csparam tend={tend}

* supply
Vdd vdd 0 {vdd}

* string ends at the trim-15 levels: the reference buffer's closed-loop output
* (about 200 Ohm at a step's tens of MHz) and its reservoirs, 92 x 92 um as in refbuf
Vrt rt_src 0 1.150
Vrb rb_src 0 0.665
Rrt rt_src rt {rsrc}
Rrb rb_src rb {rsrc}
Xcrt rt 0 sky130_fd_pr__cap_mim_m3_1 w=92 l=92
Xcrb rb 0 sky130_fd_pr__cap_mim_m3_1 w=92 l=92

* code pins through 1 kOhm: all bits rise at trise and fall at tfall, edges of {edge}
Vc c_src 0 PWL(0 0 {trise} 0 {trise+edge} {vdd} {tfall} {vdd} {tfall+edge} 0)
Rc0 c_src code0 {rpin}
Rc1 c_src code1 {rpin}
Rc2 c_src code2 {rpin}
Rc3 c_src code3 {rpin}
Rc4 c_src code4 {rpin}

* the drawn core
Xcore vdd 0 rt rb ctr code0 code1 code2 code3 code4 dacin core

* load: the output buffer as a follower from the real bias cell, 2 pF MIM and the 0.5 pF VCO port
* The reference amplifiers' bias diodes sit on the cell's other two outputs, as refamp has
* them, so the cell runs at the currents it gives in the whole circuit.
Xbias vdd 0 ib_top ib_ctr ib_out bias
XMLT ib_top ib_top 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLC ib_ctr ib_ctr 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_dacin dacin 0 10f $ wire estimate: core output to the buffer input, ~50 um of met2
Cw_ib_out ib_out 0 30f $ wire estimate: bias cell to the output buffer, ~150 um
Xbuf vdd 0 dacin out out ib_out outbuf
Xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Cvco out 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dacin) @m.xbuf.xmt.msky130_fd_pr__nfet_01v8[id]
* largest step 200 ps: at ss_cold, the slowest corner, settle_ns moved 2 ps against 50 ps
tran 50p $&tend 0 200p
wrdata core_step.dat v(dacin)
echo "rise $&trise" > core_step.edges
echo "fall $&tfall" >> core_step.edges
echo "end $&tend" >> core_step.edges
* the buffer's tail current before the first step, from the real bias cell
let t_op = trise - 1n
meas tran tail_id find @m.xbuf.xmt.msky130_fd_pr__nfet_01v8[id] at=$&t_op
let tail_ua = tail_id*1e6
echo "tail_ua = $&tail_ua"
.endc
.end
