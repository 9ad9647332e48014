* Rigtap trim writes on the tester: two copies of the circuit, one at code 0 and one at code 31
* A command bench's deck: rigtap.trim_step includes it after the models and cells, at 1.8 V
* and 27 C. The two copies stand for one die only without mismatch, so the bench runs nominal.

* write times: t1 first write, tw between timed writes, slot between sweep writes
.param t1=1u tw=4u slot=2u
.param tsw={t1+4*tw} tend={t1+4*tw+16*slot}
.csparam t1={t1}
.csparam tw={tw}
.csparam slot={slot}
.csparam tsw={tsw}
.csparam tend={tend}

* levels above the leaf cells, and the pins' definitions
.include netlist/refbuf.spice
.include netlist/core.spice
.include netlist/rigtap.spice
.include bench/transfer.spice

* supply, no ramp: the run starts from the operating point at trim 0
Vdd vdd 0 {vdd}

* reference 0.9 V through 1 kOhm to each copy
Vref vref_src 0 0.9
Rref0 vref_src vref0 {rpin}
Rref31 vref_src vref31 {rpin}

* trim pins: the settled code from trim_sel (DC sweep) plus the written sequence
Vtrimsel trim_sel 0 0
Btrim0 trim0_dc 0 V = v(vdd) * bit(v(trim_sel), 1)
Btrim1 trim1_dc 0 V = v(vdd) * bit(v(trim_sel), 2)
Btrim2 trim2_dc 0 V = v(vdd) * bit(v(trim_sel), 4)
Btrim3 trim3_dc 0 V = v(vdd) * bit(v(trim_sel), 8)

* written sequence, edges of {edge}
*   t1: 0 -> 15   t1+tw: 15 -> 0   t1+2tw: 0 -> 7   t1+3tw: 7 -> 8
*   tsw + k slot: trim k, k = 0..15 (tsw = t1 + 4 tw)
Vwrite0 w0 trim0_dc PWL(0 0 {t1} 0 {t1+edge} {vdd} {t1+tw} {vdd} {t1+tw+edge} 0 {t1+2*tw} 0 {t1+2*tw+edge} {vdd}
+ {t1+3*tw} {vdd} {t1+3*tw+edge} 0
+ {tsw+1*slot} 0 {tsw+1*slot+edge} {vdd} {tsw+2*slot} {vdd} {tsw+2*slot+edge} 0
+ {tsw+3*slot} 0 {tsw+3*slot+edge} {vdd} {tsw+4*slot} {vdd} {tsw+4*slot+edge} 0
+ {tsw+5*slot} 0 {tsw+5*slot+edge} {vdd} {tsw+6*slot} {vdd} {tsw+6*slot+edge} 0
+ {tsw+7*slot} 0 {tsw+7*slot+edge} {vdd} {tsw+8*slot} {vdd} {tsw+8*slot+edge} 0
+ {tsw+9*slot} 0 {tsw+9*slot+edge} {vdd} {tsw+10*slot} {vdd} {tsw+10*slot+edge} 0
+ {tsw+11*slot} 0 {tsw+11*slot+edge} {vdd} {tsw+12*slot} {vdd} {tsw+12*slot+edge} 0
+ {tsw+13*slot} 0 {tsw+13*slot+edge} {vdd} {tsw+14*slot} {vdd} {tsw+14*slot+edge} 0
+ {tsw+15*slot} 0 {tsw+15*slot+edge} {vdd})
Vwrite1 w1 trim1_dc PWL(0 0 {t1} 0 {t1+edge} {vdd} {t1+tw} {vdd} {t1+tw+edge} 0 {t1+2*tw} 0 {t1+2*tw+edge} {vdd}
+ {t1+3*tw} {vdd} {t1+3*tw+edge} 0
+ {tsw+2*slot} 0 {tsw+2*slot+edge} {vdd} {tsw+4*slot} {vdd} {tsw+4*slot+edge} 0
+ {tsw+6*slot} 0 {tsw+6*slot+edge} {vdd} {tsw+8*slot} {vdd} {tsw+8*slot+edge} 0
+ {tsw+10*slot} 0 {tsw+10*slot+edge} {vdd} {tsw+12*slot} {vdd} {tsw+12*slot+edge} 0
+ {tsw+14*slot} 0 {tsw+14*slot+edge} {vdd})
Vwrite2 w2 trim2_dc PWL(0 0 {t1} 0 {t1+edge} {vdd} {t1+tw} {vdd} {t1+tw+edge} 0 {t1+2*tw} 0 {t1+2*tw+edge} {vdd}
+ {t1+3*tw} {vdd} {t1+3*tw+edge} 0
+ {tsw+4*slot} 0 {tsw+4*slot+edge} {vdd} {tsw+8*slot} {vdd} {tsw+8*slot+edge} 0
+ {tsw+12*slot} 0 {tsw+12*slot+edge} {vdd})
Vwrite3 w3 trim3_dc PWL(0 0 {t1} 0 {t1+edge} {vdd} {t1+tw} {vdd} {t1+tw+edge} 0
+ {t1+3*tw} 0 {t1+3*tw+edge} {vdd} {tsw} {vdd} {tsw+edge} 0
+ {tsw+8*slot} 0 {tsw+8*slot+edge} {vdd})

* trim pins of each copy through 1 kOhm
Rt0a w0 t0_0 {rpin}
Rt1a w1 t1_0 {rpin}
Rt2a w2 t2_0 {rpin}
Rt3a w3 t3_0 {rpin}
Rt0b w0 t0_31 {rpin}
Rt1b w1 t1_31 {rpin}
Rt2b w2 t2_31 {rpin}
Rt3b w3 t3_31 {rpin}

* code pins through 1 kOhm: all low on one copy, all high on the other
Rc0 c_low 0 {rpin}
Rc31 c_high vdd {rpin}

* the two copies and their VCO ports
X0 vdd 0 vref0 c_low c_low c_low c_low c_low t0_0 t1_0 t2_0 t3_0 out0 rigtap
X31 vdd 0 vref31 c_high c_high c_high c_high c_high t0_31 t1_31 t2_31 t3_31 out31 rigtap
Cvco0 out0 0 0.5p
Cvco31 out31 0 0.5p

.control
set num_threads=1
cd $inputdir
set wr_singlescale
set wr_vecnames
save v(out0) v(out31)
tran 2n $&tend 0 20n
wrdata trim_step_tran.dat v(out0) v(out31)
echo "t1 $&t1" > trim_step.edges
echo "tw $&tw" >> trim_step.edges
echo "tsw $&tsw" >> trim_step.edges
echo "slot $&slot" >> trim_step.edges
echo "end $&tend" >> trim_step.edges

* settled span of every code; a DC sweep stops within 1 mV at the default reltol
option reltol=1e-5
dc vtrimsel 0 15 1
wrdata trim_step_dc.dat v(out0) v(out31)
.endc
.end
