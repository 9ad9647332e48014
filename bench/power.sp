* Rigtap supply power at code 16, trim 8, from a transient after start-up
.param vstart=0 tramp=1u trim=8
.csparam trim={trim}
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
tran 5n 20u
meas tran idd avg i(vdd) from=18u to=20u
meas tran vdd_v avg v(vdd) from=18u to=20u
meas tran vout avg v(out) from=18u to=20u
let p_mw = -idd * vdd_v * 1e3
echo "vout_v = $&vout"

* power only from a circuit that started: its output at the code-16 level
let lsb = (0.330 + trim * 0.140 / 15) / 31
let ideal = 0.9 + 0.5 * lsb
if abs(vout - ideal) < lsb
  echo "p_mw = $&p_mw"
else
  echo "the output is off its level at code 16: no power figure"
end
.endc
.end
