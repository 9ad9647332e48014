* Rigtap core alone: full-scale code steps 0 -> 31 -> 0, output within 1 mV
.include netlist/core.spice
.include netlist/outbuf.spice
.param rsrc=200 tr=200p

* supply
Vdd vdd 0 {vdd}

* string ends at the trim-15 levels: the reference buffer's closed-loop output
* (about 200 Ohm at a step's tens of MHz) and its reservoirs, 92 x 92 um as in refbuf
Vrt rt_src 0 1.150
Vrb rb_src 0 0.665
Rrt rt_src rt {rsrc}
Rrb rb_src rb {rsrc}
Xcrt rt 0 sky130_fd_pr__cap_mim_m3_1 w=92 l=92
Xcrb rb 0 sky130_fd_pr__cap_mim_m3_1 w=92 l=92

* code pins through 1 kOhm: all bits rise at 20 ns and fall at 220 ns, 200 ps edges
Vc c_src 0 PWL(0 0 20n 0 {20n+tr} {vdd} 220n {vdd} {220n+tr} 0)
Rc0 c_src code0 1k
Rc1 c_src code1 1k
Rc2 c_src code2 1k
Rc3 c_src code3 1k
Rc4 c_src code4 1k

* the drawn core
Xcore vdd 0 rt rb ctr code0 code1 code2 code3 code4 dacin core

* load: the output buffer as a follower, 10 uA bias, 2 pF MIM and the 0.5 pF VCO port
Cw_dacin dacin 0 10f $ wire estimate: core output to the buffer input, ~50 um of met2
Ibias vdd ib 10u
Xbuf vdd 0 dacin out out ib outbuf
Xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Cvco out 0 0.5p

.control
set num_threads=1
save v(dacin)
tran 50p 420n 0 50p
meas tran v31 find v(dacin) at=218n
meas tran v0 find v(dacin) at=418n
* last time outside 1 mV of the final value, after each step
let e_rise = abs(v(dacin) - v31)
let e_fall = abs(v(dacin) - v0)
let t = time
let t_rise = 20n
let t_fall = 220n
let i = 0
let n = length(t)
while i < n
  if t[i] > 20n
    if t[i] < 219n
      if e_rise[i] > 0.001
        let t_rise = t[i]
      end
    end
  end
  if t[i] > 220n
    if e_fall[i] > 0.001
      let t_fall = t[i]
    end
  end
  let i = i + 1
end
* refuse a run whose output did not make the step: 31/32 of 485 mV
let step_mv = (v31 - v0)*1000
echo "step_mv = $&step_mv"
if abs(step_mv - 470) < 47
  let settle_rise_ns = (t_rise - 20n)*1e9
  let settle_fall_ns = (t_fall - 220n)*1e9
  let settle_ns = settle_rise_ns
  if settle_fall_ns > settle_ns
    let settle_ns = settle_fall_ns
  end
  echo "settle_rise_ns = $&settle_rise_ns"
  echo "settle_fall_ns = $&settle_fall_ns"
  echo "settle_ns = $&settle_ns"
else
  echo "error: the output did not make the full-scale step"
end
.endc
.end
