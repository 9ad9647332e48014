* Rigtap reference buffer: loop gain of A_top and A_ctr, each with the other loop closed
.include models.spice
.include ../../netlist/refamp.spice
.include ../../netlist/trimsel.spice
.include ../../netlist/refbuf.spice
.include ../../netlist/string.spice


.param trim=8
* trim bits from the integer, by the whole-circuit benches' decoding
.include ../transfer.spice
.param tb0={bit(trim,1)}
.param tb1={bit(trim,2)}
.param tb2={bit(trim,4)}
.param tb3={bit(trim,8)}

* force
vsup vdd 0 {vdd}
* vref is driven stiff here so that the same injection reaches both amplifier inputs
vref vref 0 dc 0.9 ac 0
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

* dut and string, injection in series with the ctr gate input
xdut vdd 0 vref trim0 trim1 trim2 trim3 rt rb ctrpin ib_top ib_ctr rt rb refbuf
vinj ctrpin ctr dc 0 ac 0
xstr 0 rt rb ctr s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 string

* tree load on the string ends: 120 fF dacin held on rb through an on gate
xck dacin 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xkbn rb vdd dacin 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkbp rb 0 dacin vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
save v(rt) v(rb) v(ctr) v(ctrpin) v(xdut.sel)

* A_top: vref and the ctr injection move together, so A_ctr's input difference sees no injection
* the speed-up cap keeps A_top's phase above -180 deg up to 1 GHz, so only A_ctr prints a gain margin
foreach t 0 15
alterparam trim=$t
reset
op
echo "op_t$t rt = $&v(rt) rb = $&v(rb)"
alter vref ac = 1
alter vinj ac = 1
ac dec 40 1k 1g
let tt = v(xdut.sel)/(1 - v(xdut.sel))
let tdb = db(tt)
let tph = 180/pi*cph(tt)
meas ac top_ugf_hz when tdb=0
meas ac tph_u find tph when tdb=0
meas ac top_dc_db find tdb at=1e3
let top_pm_deg = 180 + tph_u
echo "top_pm_deg_t$t = $&top_pm_deg"
let beta = v(xdut.sel)/v(rt)
let bph = 180/pi*cph(beta)
meas ac bph_u find bph when tdb=0
let top_sel_lag_deg = -bph_u
echo "top_sel_lag_deg_t$t = $&top_sel_lag_deg"
let top_ugf_mhz = top_ugf_hz/1e6
echo "top_ugf_mhz_t$t = $&top_ugf_mhz"

* A_ctr: an injection at the ctr pin reaches only the servo's slow sense path (above ~60 kHz it
* senses the string ends through a capacitive copy of the string), so this gives the slow
* path's crossover; the whole centre loop is measured, opened at A_ctr's output, by the
* whole-circuit refbuf_loop bench
alter vref ac = 0
alter vinj ac = 1
ac dec 40 1k 1g
let tc = -v(ctr)/v(ctrpin)
let cdb = db(tc)
let cph_ = 180/pi*cph(tc)
meas ac ctr_ugf_hz when cdb=0
meas ac cph_u find cph_ when cdb=0
meas ac ctr_dc_db find cdb at=1e3
let ctr_pm_deg = 180 + cph_u
meas ac ctr_gm_db find cdb when cph_=-180
echo "ctr_slow_pm_deg_t$t = $&ctr_pm_deg"
let ctr_ugf_mhz = ctr_ugf_hz/1e6
echo "ctr_slow_ugf_mhz_t$t = $&ctr_ugf_mhz"
alter vinj ac = 0
destroy all
end
.endc
.end
