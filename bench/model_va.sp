* Rigtap's Verilog-A model in the settle rows' conditions
* A command bench's deck: rigtap.model includes it after the models header and a .control
* that loads the compiled model (pre_osdi), with .params trim, tend and tmax (s). The code
* pins' sources and the fitted model card are the run's stimulus, model_va_stimulus.spice,
* which rigtap.model writes in the run folder from the code sequence and the block benches.
.include transfer.spice
* reference 0.9 V through 1 kOhm, trim pins through 1 kOhm at the trim code
Vdd vdd 0 {vdd}
Vref vref_src 0 0.9
Rref vref_src vref {rpin}
Vt0 t0_src 0 {vdd*bit(trim,1)}
Vt1 t1_src 0 {vdd*bit(trim,2)}
Vt2 t2_src 0 {vdd*bit(trim,4)}
Vt3 t3_src 0 {vdd*bit(trim,8)}
Rtrim0 t0_src trim0 {rpin}
Rtrim1 t1_src trim1 {rpin}
Rtrim2 t2_src trim2 {rpin}
Rtrim3 t3_src trim3 {rpin}
* code pins through 1 kOhm: c0_src..c4_src, and the model card rigtap_fit
.include model_va_stimulus.spice
Rcode0 c0_src code0 {rpin}
Rcode1 c1_src code1 {rpin}
Rcode2 c2_src code2 {rpin}
Rcode3 c3_src code3 {rpin}
Rcode4 c4_src code4 {rpin}
Ndut vdd 0 vref code0 code1 code2 code3 code4 trim0 trim1 trim2 trim3 out rigtap_fit
* VCO secondary control port
Cvco out 0 0.5p

* Gear: under the trapezoidal rule the capacitor on the model's ideal output source makes
* the time step stall at some code edges. At the operating point the slew clamp leaves the
* model's state without a slope at the first guess; ngspice's gmin stepping finds the level.
.option method=gear

.csparam tend={tend}
.csparam tmax={tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
cd $inputdir
save v(out)
tran 0.1n $&tend 0 $&tmax
wrdata model_va.dat v(out)
.endc
.end
