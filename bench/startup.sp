* Rigtap start-up: supply ramps of 1 us and 10 us from 0 V at codes 0 and 31, trim 15
* Each case starts with every node at 0 V, so the bias starts from its zero-current state.
.param vstart=0 tramp=1u trim=15 code=0 settle=25u
.csparam trim={trim}
.csparam settle={settle}
.include bench/dut.spice

* code pins at the code (0 or 31), rising with the supply
Vc0 c0_src 0 PWL(0 0 {tramp} {vdd*bit(code,1)})
Vc1 c1_src 0 PWL(0 0 {tramp} {vdd*bit(code,2)})
Vc2 c2_src 0 PWL(0 0 {tramp} {vdd*bit(code,4)})
Vc3 c3_src 0 PWL(0 0 {tramp} {vdd*bit(code,8)})
Vc4 c4_src 0 PWL(0 0 {tramp} {vdd*bit(code,16)})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
echo "trim $&trim" > startup.edges
echo "settle $&settle" >> startup.edges

* four cases, each from 0 V; the record runs settle past the end of the ramp
foreach ramp 1e-6 10e-6
  foreach code 0 31
    alterparam tramp=$ramp
    alterparam code=$code
    reset
    let tend = $ramp + settle
    tran 20n $&tend
    wrdata startup_{$ramp}_{$code}.dat v(out)
    echo "case {$ramp}_{$code}" >> startup.edges
  end
end
.endc
.end
