* Rigtap supply power at code 16, trim 8, from a transient after start-up
.param vstart=0 tramp=1u trim=8
.include bench/dut.spice

* code 16
Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 0
Vc4 c4_src 0 PWL(0 0 {tramp} {vdd})

.control
set num_threads=1
save v(out) v(vdd) i(vdd)
tran 1n 8u
meas tran idd avg i(vdd) from=6u to=8u
meas tran vdd_v avg v(vdd) from=6u to=8u
meas tran vout avg v(out) from=6u to=8u
let p_mw = -idd * vdd_v * 1e3
echo "p_mw = $&p_mw"
echo "vout_v = $&vout"
.endc
.end
