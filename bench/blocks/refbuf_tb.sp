* Rigtap reference buffer: DC levels at every trim code and tree kick recovery
.include models.spice
.include ../../netlist/refamp.spice
.include ../../netlist/trimsel.spice
.include ../../netlist/refbuf.spice
.include ../../netlist/string.spice


.param trim=15
* trim bits from the integer, by the whole-circuit benches' decoding
.include ../transfer.spice
.param tb0={bit(trim,1)}
.param tb1={bit(trim,2)}
.param tb2={bit(trim,4)}
.param tb3={bit(trim,8)}
* the ideal span and the string's ends, taps 32 and 0 of the transfer function
.csparam s_ideal={span(trim)}
.csparam rt_ideal={level(32,trim)}
.csparam rb_ideal={level(0,trim)}

* force
vsup vdd 0 {vdd}
vref vrefs 0 0.9
rvref vrefs vref 1k
vt0 t0s 0 {vdd*tb0}
vt1 t1s 0 {vdd*tb1}
vt2 t2s 0 {vdd*tb2}
vt3 t3s 0 {vdd*tb3}
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
rt3 t3s trim3 1k
itop vdd ib_top 10u
ictr vdd ib_ctr 10u

* dut and string
xdut vdd 0 vref trim0 trim1 trim2 trim3 rt rb ctr ib_top ib_ctr rt rb refbuf
xstr 0 rt rb ctr s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 string

* tree kick stand-in: 120 fF dacin, tg to rt (code 31) then to rb (code 0) and back
xck dacin 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
vgt gt 0 pwl(0 {vdd} 3u {vdd} 3.0002u 0 6u 0 6.0001u 0 6.0003u {vdd})
vgtb gtb 0 pwl(0 0 3u 0 3.0002u {vdd} 6u {vdd} 6.0001u {vdd} 6.0003u 0)
vgb gb 0 pwl(0 0 3.0001u 0 3.0003u {vdd} 6u {vdd} 6.0002u 0)
vgbb gbb 0 pwl(0 {vdd} 3.0001u {vdd} 3.0003u 0 6u 0 6.0002u {vdd})
xktn rt gt dacin 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xktp rt gtb dacin vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkbn rb gb dacin 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkbp rb gbb dacin vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
save v(rt) v(rb) v(ctr) i(vsup)
let worst = 0
foreach t 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam trim=$t
  reset
  op
  * the ideal span and string ends of this trim code (the csparams of the transfer function)
  let s = s_ideal
  let rtx = rt_ideal
  let rbx = rb_ideal
  let spanerr = 100*((v(rt) - v(rb))*31/32 - s)/s
  let rterr = 1000*(v(rt) - rtx)
  let rberr = 1000*(v(rb) - rbx)
  let ctrerr = 1000*(v(ctr) - 0.9)
  echo "span_err_pct_t$t = $&spanerr"
  echo "rt_err_mv_t$t = $&rterr  rb_err_mv_t$t = $&rberr  ctr_err_mv_t$t = $&ctrerr"
  if abs(spanerr) > worst
    let worst = abs(spanerr)
  end
  destroy all
end
echo "span_err_max_pct = $&worst"

* kick at trim 15
alterparam trim=15
reset
tran 0.2n 9u 0 0.2n
let ivdd = -i(vsup)
meas tran isup avg ivdd from=2u to=2.9u
meas tran rb0 find v(rb) at=2.99u
meas tran rt0 find v(rt) at=5.99u
meas tran rbpk max v(rb) from=3u to=5.9u
meas tran rtpk min v(rt) from=6u to=8.9u
let kick_rb_mv = 1000*(rbpk - rb0)
let kick_rt_mv = 1000*(rt0 - rtpk)
let rbhi = rb0 + 1m
let rtlo = rt0 - 1m
meas tran trb when v(rb)=rbhi fall=last from=3u to=5.9u
meas tran trt when v(rt)=rtlo rise=last from=6u to=8.9u
let rec_rb_ns = (trb - 3.0001u)*1e9
let rec_rt_ns = (trt - 6.0001u)*1e9
let idd_ua = isup*1e6
echo "supply_ua = $&idd_ua"
echo "kick_rb_mv = $&kick_rb_mv"
echo "kick_rt_mv = $&kick_rt_mv"
echo "recover_rb_ns = $&rec_rb_ns"
echo "recover_rt_ns = $&rec_rt_ns"
.endc
.end
