* Rigtap start-up: supply 0 -> vdd in 10 us at code 16, trim 8; output within 5 mV
.param vstart=0 tramp=10u trim=8
.csparam tramp={tramp}
.csparam trim={trim}
.include bench/dut.spice

* code 16, rising with the supply
Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 0
Vc4 c4_src 0 PWL(0 0 {tramp} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 5n 40u
wrdata startup.dat v(out)
let tend = 40e-6
echo "ramp $&tramp" > startup.edges
echo "end $&tend" >> startup.edges
echo "trim $&trim" >> startup.edges
echo "code 16" >> startup.edges
.endc
.end
