* Rigtap output buffer headroom at the 0.665 V floor: tail and pair saturation, code 0 then code 16, trim 15
.param vstart={vdd} tramp=1n trim=15 tslot=5u
.csparam tslot={tslot}
.csparam trim={trim}
.include bench/dut.spice

* code 0 for one slot, then code 16
Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 0
Vc4 c4_src 0 PWL(0 0 {tslot} 0 {tslot+200p} {vdd})

.control
set num_threads=1
save v(out)
save @m.xdut.xopen.xbuf.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xopen.xbuf.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xopen.xbuf.xmt.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xopen.xbuf.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xbuf.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xopen.xbuf.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xopen.xbuf.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tstop = 2*tslot
tran 5n $&tstop

* operating point at the end of each slot
let t0 = tslot - 10n
let t16 = 2*tslot - 10n
meas tran out0 find v(out) at=$&t0
meas tran out16 find v(out) at=$&t16
meas tran tail_vds find @m.xdut.xopen.xbuf.xmt.msky130_fd_pr__nfet_01v8[vds] at=$&t0
meas tran tail_vdsat find @m.xdut.xopen.xbuf.xmt.msky130_fd_pr__nfet_01v8[vdsat] at=$&t0
meas tran tail_id0 find @m.xdut.xopen.xbuf.xmt.msky130_fd_pr__nfet_01v8[id] at=$&t0
meas tran tail_id16 find @m.xdut.xopen.xbuf.xmt.msky130_fd_pr__nfet_01v8[id] at=$&t16
meas tran a_vds find @m.xdut.xopen.xbuf.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] at=$&t0
meas tran a_vdsat find @m.xdut.xopen.xbuf.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=$&t0
meas tran b_vds find @m.xdut.xopen.xbuf.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds] at=$&t0
meas tran b_vdsat find @m.xdut.xopen.xbuf.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=$&t0

* margins over saturation
let tail_margin_mv = 1000*(tail_vds - tail_vdsat)
let pair_margin_mv = 1000*(a_vds - a_vdsat)
if b_vds - b_vdsat < a_vds - a_vdsat
  let pair_margin_mv = 1000*(b_vds - b_vdsat)
end
let tail_current_ratio = tail_id0/tail_id16
let tail_vds_mv = 1000*tail_vds
let tail_vdsat_mv = 1000*tail_vdsat
let tail_code0_ua = 1e6*tail_id0
let tail_code16_ua = 1e6*tail_id16
echo "out_code0_v $&out0 out_code16_v $&out16"
echo "tail_vds_mv $&tail_vds_mv tail_vdsat_mv $&tail_vdsat_mv tail_code0_ua $&tail_code0_ua tail_code16_ua $&tail_code16_ua"

* figures only from a circuit at its own levels
let lsb = (0.330 + trim * 0.140 / 15) / 31
let ideal0 = 0.9 - 15.5 * lsb
let ideal16 = 0.9 + 0.5 * lsb
if abs(out0 - ideal0) < lsb & abs(out16 - ideal16) < lsb
  echo "tail_margin_mv = $&tail_margin_mv"
  echo "pair_margin_mv = $&pair_margin_mv"
  echo "tail_current_ratio = $&tail_current_ratio"
else
  echo "the output is off its levels at codes 0 and 16: no headroom figures"
end
.endc
.end
