* Rigtap main function: all 32 codes, 250 ns each, trim 8, counted up from code 0
.param vstart={vdd} tramp=1n trim=8 slot=250n first=0.5u
.csparam slot={slot}
.csparam first={first}
.csparam trim={trim}
.include bench/dut.spice

* binary count: bit i toggles every 2^i slots, 200 ps edges
Vc0 c0_src 0 PULSE(0 {vdd} {first+1*slot} {edge} {edge} {1*slot-edge} {2*slot})
Vc1 c1_src 0 PULSE(0 {vdd} {first+2*slot} {edge} {edge} {2*slot-edge} {4*slot})
Vc2 c2_src 0 PULSE(0 {vdd} {first+4*slot} {edge} {edge} {4*slot-edge} {8*slot})
Vc3 c3_src 0 PULSE(0 {vdd} {first+8*slot} {edge} {edge} {8*slot-edge} {16*slot})
Vc4 c4_src 0 PULSE(0 {vdd} {first+16*slot} {edge} {edge} {16*slot-edge} {32*slot})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 1n 8.6u 0.4u
wrdata function.dat v(out)
echo "slot $&slot" > function.edges
echo "first $&first" >> function.edges
echo "trim $&trim" >> function.edges
.endc
.end
