* outbuf follower: full-scale steps, DC error, input capacitance, headroom, noise
.include models.spice
.include ../../netlist/outbuf.spice
.include ../../netlist/bias.spice

* force
vsup vdd 0 {vdd}
* the real bias cell: ib_out into the buffer, the reference amplifiers' diodes on the others
xbias vdd 0 ibt ibc ib bias
xmlt ibt ibt 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlc ibc ibc 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vin src 0 dc 0.665 ac 1 pwl(0 0.665 100n 0.665 100.2n 1.135 500n 1.135 500.2n 0.665)

* tap tree source: 10 kOhm output resistance, 80 fF of tree beside the buffer input
rsrc src inp 10k
ctree inp 0 80f

* dut, follower
xdut vdd 0 inp out out ib outbuf

* load: 2 pF MIM in the IP, 0.5 pF VCO port
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cvco out 0 0.5p

.control
set num_threads=1

* supply current at mid-scale, the buffer's own (the bias cell's supply apart); tail current
alter vin dc = 0.9
op
let idd_ua = -i(vsup)*1e6
let ib_drop = v(ib)
let tail_ua = @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]*1e6
echo "idd_ua = $&idd_ua"
echo "vgs_ib_v = $&ib_drop"
echo "tail_ua = $&tail_ua"

* pair and cascode headroom at the top of the range: VDS over vdsat, worse device of each
alter vin dc = 1.143
op
let m_a = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_b = @m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_margin_mv = 1000*m_a
if m_b < m_a
  let pair_margin_mv = 1000*m_b
end
let c_a = @m.xdut.xmca.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmca.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let c_b = @m.xdut.xmcb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmcb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cascode_margin_mv = 1000*c_a
if c_b < c_a
  let cascode_margin_mv = 1000*c_b
end
echo "pair_margin_top_mv = $&pair_margin_mv"
echo "cascode_margin_top_mv = $&cascode_margin_mv"

* tail and cascode headroom at the bottom of the range: VDS over vdsat
alter vin dc = 0.665
op
let tail_margin_mv = 1000*(@m.xdut.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let c_a = @m.xdut.xmca.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmca.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let c_b = @m.xdut.xmcb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmcb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cascode_margin_mv = 1000*c_a
if c_b < c_a
  let cascode_margin_mv = 1000*c_b
end
echo "tail_margin_floor_mv = $&tail_margin_mv"
echo "cascode_margin_floor_mv = $&cascode_margin_mv"

* full-scale steps
tran 20p 900n
meas tran vrise find v(out) at=495n
meas tran vfall find v(out) at=895n
let err_r = abs(v(out) - vrise)
let err_f = abs(v(out) - vfall)
meas tran tr_end when err_r=0.005 cross=last from=100n to=495n
meas tran tf_end when err_f=0.005 cross=last from=500n to=895n
let rise_ns = (tr_end - 100.1n)*1e9
let fall_ns = (tf_end - 500.1n)*1e9
meas tran t25r when v(out)=0.7825 rise=1 from=100n to=495n
meas tran t75r when v(out)=1.0175 rise=1 from=100n to=495n
meas tran t75f when v(out)=1.0175 fall=1 from=500n to=895n
meas tran t25f when v(out)=0.7825 fall=1 from=500n to=895n
let sr_rise = 0.235/(t75r - t25r)/1e6
let sr_fall = 0.235/(t25f - t75f)/1e6
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "sr_rise_v_per_us = $&sr_rise"
echo "sr_fall_v_per_us = $&sr_fall"

* follower DC error over the range
dc vin 0.665 1.135 2m
let e = v(out) - v(inp)
let n = length(e) - 1
let line = e[0] + (e[n] - e[0])*(v(inp) - v(inp)[0])/(v(inp)[n] - v(inp)[0])
let dev = abs(e - line)
let inl_mv = 1000*vecmax(dev)
let off_lo_mv = 1000*e[0]
let off_hi_mv = 1000*e[n]
echo "offset_0665_mv = $&off_lo_mv"
echo "offset_1135_mv = $&off_hi_mv"
echo "inl_mv = $&inl_mv"

* input capacitance of the buffer, tree stand-in removed
alter vin dc = 0.9
ac dec 20 100k 100meg
let yin = (v(src) - v(inp))/10k/v(inp)
let cin = imag(yin)/(2*pi*frequency) - 80f
meas ac cin1m find cin at=1meg
meas ac cin20m find cin at=20meg
let cin_ff = cin1m*1e15
let cin20_ff = cin20m*1e15
echo "cin_ff = $&cin_ff"
echo "cin_20mhz_ff = $&cin20_ff"

* output noise of the buffer alone: source resistance shorted
alter rsrc = 1m
noise v(out) vin lin 1 1meg 1meg
let vn_1mhz_nv = onoise_spectrum*1e9
echo "vn_1mhz_nv = $&vn_1mhz_nv"
.endc
.end
