* Rigtap model parameters: output buffer follower with the real bias cell, a step and a small step
* A command bench's deck: rigtap.model includes it after the models and cells, with .params
* start and end (the full-scale step's levels, V), back (10 mV back from end), t1, t2, t3 and
* tend (s) and rsrc, the tap tree's resistance at the level where the step ends.
.include bench/transfer.spice
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_top ib_ctr ib_out bias
* the reference amplifiers' bias diodes on the other two outputs, as refamp has them
XMLT ib_top ib_top 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLC ib_ctr ib_ctr 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input: a full-scale step to end at t1, 10 mV back at t2, and the 10 mV step to end again
* at t3, edges of {edge}
Vin src 0 PWL(0 {start} {t1} {start} {t1+edge} {end} {t2} {end} {t2+edge} {back} {t3} {back} {t3+edge} {end})
* the tap tree as the source: its resistance at the end level, measured on the core at this
* corner, and 80 fF of tree beside the buffer input (the output buffer's block bench)
Rsrc src inp {rsrc}
Ctree inp 0 80f
Xbuf vdd 0 inp out out ib_out outbuf
Xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, as in rigtap
Cvco out 0 0.5p

* the small step's tail is read down to 0.3 mV
.option reltol=1e-5

.csparam tend={tend}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
cd $inputdir
save v(out)
tran 0.05n $&tend 0 0.1n
wrdata model_outbuf.dat v(out)
.endc
.end
