* Rigtap supply power at code 16, trim 8, from a transient after start-up
.param vstart=0 tramp=1u trim=8 code=16
.csparam trim={trim}
.csparam code={code}
.include bench/dut.spice

* code pins at the code, rising with the supply
Vc0 c0_src 0 PWL(0 0 {tramp} {vdd*bit(code,1)})
Vc1 c1_src 0 PWL(0 0 {tramp} {vdd*bit(code,2)})
Vc2 c2_src 0 PWL(0 0 {tramp} {vdd*bit(code,4)})
Vc3 c3_src 0 PWL(0 0 {tramp} {vdd*bit(code,8)})
Vc4 c4_src 0 PWL(0 0 {tramp} {vdd*bit(code,16)})

.control
set num_threads=1
save v(out) v(vdd) i(vdd)
tran 5n 20u
meas tran idd avg i(vdd) from=18u to=20u
meas tran vdd_v avg v(vdd) from=18u to=20u
meas tran vout avg v(out) from=18u to=20u
let supply_mw = -idd * vdd_v * 1e3
echo "vout_v = $&vout"

* the post prints the power only from a circuit that started: its output at the code's level
echo "trim $&trim" > power.txt
echo "code $&code" >> power.txt
echo "out $&vout" >> power.txt
echo "supply_mw $&supply_mw" >> power.txt
.endc
.end
