* outbuf follower: full-scale steps, DC error, input capacitance, headroom, noise
.include models.spice
.include ../../netlist/outbuf.spice

* force
vsup vdd 0 {vdd}
ibias vdd ib 10u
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

* supply current at mid-scale, the 10 uA into ib included
alter vin dc = 0.9
op
let idd_ua = -i(vsup)*1e6
let ib_drop = v(ib)
echo "idd_ua = $&idd_ua"
echo "vgs_ib_v = $&ib_drop"

* pair headroom at the top of the range
alter vin dc = 1.135
op
let vds_a = v(xdut.d1) - v(xdut.tail)
let vds_b = v(xdut.x) - v(xdut.tail)
let vds_pair_mv = 1000*vds_a
if vds_b < vds_a
  let vds_pair_mv = 1000*vds_b
end
echo "vds_pair_mv = $&vds_pair_mv"

* tail headroom at the bottom of the range
alter vin dc = 0.665
op
let vds_tail_mv = 1000*v(xdut.tail)
echo "vds_tail_mv = $&vds_tail_mv"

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
