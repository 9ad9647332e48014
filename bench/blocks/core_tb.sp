Rigtap core alone: all 32 codes DC and full-scale code steps, ends at 0.665 V and 1.150 V
.include models.spice
.include ../../netlist/string.spice
.include ../../netlist/taptree.spice
.include ../../netlist/core.spice
.include ../../netlist/outbuf.spice

.param vtop=1.150 vbot=0.665 rsrc=200 tr=200p
.csparam vtop_v={vtop}
.csparam vbot_v={vbot}
* code bits from the integer, by the whole-circuit benches' decoding
.include ../transfer.spice
.param code=0 tstep=1
.param b0={bit(code,1)} b1={bit(code,2)} b2={bit(code,4)} b3={bit(code,8)} b4={bit(code,16)}

* force: ends held like the reference buffer, source resistance plus 5 pF reservoir
vsup vdd 0 {vdd}
vrt rts 0 {vtop}
vrb rbs 0 {vbot}
rrt rts rt {rsrc}
rrb rbs rb {rsrc}
xcrt rt 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcrb rb 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* codes through 1 kOhm; tstep=1 gives 0 -> 31 at 10 ns and 31 -> 0 at 110 ns
vc0 p0 0 pwl(0 {b0*vdd} 10n {b0*vdd} {10n+tr} {tstep*vdd} 110n {tstep*vdd} {110n+tr} {b0*vdd})
vc1 p1 0 pwl(0 {b1*vdd} 10n {b1*vdd} {10n+tr} {tstep*vdd} 110n {tstep*vdd} {110n+tr} {b1*vdd})
vc2 p2 0 pwl(0 {b2*vdd} 10n {b2*vdd} {10n+tr} {tstep*vdd} 110n {tstep*vdd} {110n+tr} {b2*vdd})
vc3 p3 0 pwl(0 {b3*vdd} 10n {b3*vdd} {10n+tr} {tstep*vdd} 110n {tstep*vdd} {110n+tr} {b3*vdd})
vc4 p4 0 pwl(0 {b4*vdd} 10n {b4*vdd} {10n+tr} {tstep*vdd} 110n {tstep*vdd} {110n+tr} {b4*vdd})
rc0 p0 code0 1k
rc1 p1 code1 1k
rc2 p2 code2 1k
rc3 p3 code3 1k
rc4 p4 code4 1k

* DUT
xdut vdd 0 rt rb ctr code0 code1 code2 code3 code4 dacin core

* load: the output buffer as a follower, 10 uA bias, 2 pF MIM and the 0.5 pF VCO port
ibias vdd ib 10u
xbuf vdd 0 dacin out out ib outbuf
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cvco out 0 0.5p

* wire estimates of the drawn tree: about 1 fF per 10 um of met2
cw_x2_0 xdut.xtree.x2_0 0 2f $ wire estimate: 8 nets of about 15 um
cw_x2_1 xdut.xtree.x2_1 0 2f $ wire estimate
cw_x2_2 xdut.xtree.x2_2 0 2f $ wire estimate
cw_x2_3 xdut.xtree.x2_3 0 2f $ wire estimate
cw_x2_4 xdut.xtree.x2_4 0 2f $ wire estimate
cw_x2_5 xdut.xtree.x2_5 0 2f $ wire estimate
cw_x2_6 xdut.xtree.x2_6 0 2f $ wire estimate
cw_x2_7 xdut.xtree.x2_7 0 2f $ wire estimate
cw_x3_0 xdut.xtree.x3_0 0 4f $ wire estimate: 4 nets of about 25 um
cw_x3_1 xdut.xtree.x3_1 0 4f $ wire estimate
cw_x3_2 xdut.xtree.x3_2 0 4f $ wire estimate
cw_x3_3 xdut.xtree.x3_3 0 4f $ wire estimate
cw_x4_0 xdut.xtree.x4_0 0 8f $ wire estimate: 2 nets of about 40 um
cw_x4_1 xdut.xtree.x4_1 0 8f $ wire estimate
cw_dacin dacin 0 15f $ wire estimate: inside the core and on to the buffer input

.control
set num_threads=1
save v(dacin) v(rt) v(rb) v(ctr)

* all 32 codes, DC
alterparam tstep = 0
let errmax = 0
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let ideal = v(rb) + (k/32)*(v(rt) - v(rb))
  let err = abs(v(dacin) - ideal)
  if err > errmax
    let errmax = err
  end
  let k = k + 1
end
* one segment of the string between its ends: 485 mV / 32 = 15.16 mV
let errlsb = errmax/((vtop_v - vbot_v)/32)
echo "dc_err_max_lsb = $&errlsb"
destroy all

* full-scale steps
alterparam code = 0
alterparam tstep = 1
reset
tran 10p 210n 0 20p
meas tran vhi find v(dacin) at=108n
meas tran vlo find v(dacin) at=208n
let e = abs(v(dacin) - vhi)
let tr_last = 10n
let e2 = abs(v(dacin) - vlo)
let tf_last = 110n
let t = time
let n = length(t)
let i = 0
while i < n
  if t[i] > 10n
    if t[i] < 109n
      if e[i] > 0.001
        let tr_last = t[i]
      end
    end
  end
  if t[i] > 110n
    if e2[i] > 0.001
      let tf_last = t[i]
    end
  end
  let i = i + 1
end
echo "v31 = $&vhi"
echo "v0 = $&vlo"
let rise_ns = (tr_last - 10n)*1e9
let fall_ns = (tf_last - 110n)*1e9
let worst = rise_ns
if fall_ns > worst
  let worst = fall_ns
end
echo "settle_rise_ns = $&rise_ns"
echo "settle_fall_ns = $&fall_ns"
echo "settle_ns = $&worst"
meas tran rb_kick max v(rb) from=110n to=140n
meas tran rt_dip min v(rt) from=10n to=40n
.endc
.end
