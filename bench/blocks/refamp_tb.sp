* Rigtap reference amplifier: open-loop gain, offset, headroom, supply rejection and input noise in A_ctr's seat
.include models.spice
.include ../../netlist/refamp.spice

* force
vsup vdd 0 {vdd}
vin inp 0 dc 0.9 ac 1
iib vdd ib 10u

* follower in A_ctr's seat: 37 kOhm string carrying 13 uA, refbuf's extra rb sink, 17 pF reservoir
* open-loop gain is read from the input difference; the extra sink's 30 uA is refbuf's
xamp vdd 0 inp out out ib refamp
vtop top 0 1.38
xrl top out 0 sky130_fd_pr__res_high_po w=1.41 l=159
xmsk1 out ib 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsk2 out ib 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsk3 out ib 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=92 l=92

.control
set num_threads=1
save v(out) v(inp) v(ib) i(vsup) i(vtop) @m.xamp.xmn1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xamp.xmn1b.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xamp.xmc1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xamp.xmc1b.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xamp.xmt1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xamp.xmt1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
op
let off_mv = 1000*(v(out) - 0.9)
let idd_ua = 1e6*(-i(vsup) - i(vtop)) - 10 - 30
echo "refamp_offset_mv = $&off_mv"
echo "refamp_idd_ua = $&idd_ua"
let vib = v(ib)
echo "refamp_vib_v = $&vib"
* headroom: VDS - vdsat of the pair (XMN1B), its cascode (XMC1B) and a tail unit (XMT1)
let pair_mv = 1000*(@m.xamp.xmn1b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.xmn1b.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let casc_mv = 1000*(@m.xamp.xmc1b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.xmc1b.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let tail_mv = 1000*(@m.xamp.xmt1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.xmt1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "refamp_pair_margin_mv = $&pair_mv"
echo "refamp_cascode_margin_mv = $&casc_mv"
echo "refamp_tail_margin_mv = $&tail_mv"
ac dec 20 1 1e9
let gdb = db(v(out)/(v(inp) - v(out)))
meas ac refamp_gain_db find gdb at=1
meas ac refamp_ugf_hz when gdb=0
* the amplifier's own supply rejection: ripple on vdd, a clean bias current and input
alter vin ac = 0
alter vsup ac = 1
ac dec 20 1e3 1e8
let psrr_db = -db(v(out))
meas ac refamp_psrr_100khz_db find psrr_db at=1e5
meas ac refamp_psrr_1mhz_db find psrr_db at=1e6
alter vsup ac = 0
alter vin ac = 1
save all
noise v(out) vin lin 1 1e6 1e6
setplot noise1
let vn_nv = inoise_spectrum*1e9
echo "refamp_vn_1mhz_nv = $&vn_nv"
.endc
.end
