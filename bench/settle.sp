* Rigtap full-scale settling: code 0 -> 31 -> 0 at trim {trim}, within 5 mV, and the hump after it
.param vstart={vdd} tramp=1n trise=0.3u tfall=0.8u
.csparam trise={trise+100p}
.csparam tfall={tfall+100p}
.csparam trim={trim}
.include bench/dut.spice

* all code bits rise at trise and fall at tfall, 200 ps edges
Vc0 c0_src 0 PWL(0 0 {trise} 0 {trise+edge} {vdd} {tfall} {vdd} {tfall+edge} 0)
Vc1 c1_src 0 PWL(0 0 {trise} 0 {trise+edge} {vdd} {tfall} {vdd} {tfall+edge} 0)
Vc2 c2_src 0 PWL(0 0 {trise} 0 {trise+edge} {vdd} {tfall} {vdd} {tfall+edge} 0)
Vc3 c3_src 0 PWL(0 0 {trise} 0 {trise+edge} {vdd} {tfall} {vdd} {tfall+edge} 0)
Vc4 c4_src 0 PWL(0 0 {trise} 0 {trise+edge} {vdd} {tfall} {vdd} {tfall+edge} 0)

.control
set num_threads=1
* files go beside the run deck, also where rigtap.model runs this deck from the project's root
cd $inputdir
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.rt) v(xdut.rb)
* largest step 0.5 ns: at ff_hot trim 15, the largest hump, fall_hump_mv moved 4 uV against 0.2 ns
tran 0.2n 1.3u 0 0.5n
wrdata settle.dat v(out) v(xdut.rt) v(xdut.rb)
let tend = 1.3e-6
echo "rise $&trise" > settle.edges
echo "fall $&tfall" >> settle.edges
echo "end $&tend" >> settle.edges
echo "trim $&trim" >> settle.edges
.endc
.end
