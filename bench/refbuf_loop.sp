* Rigtap reference buffer loop gains, each loop opened in turn, reservoirs and selector in place
.param trim=15 code=16
.include bench/loops.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vrt = v(rt)
let vrb = v(rb)
echo "rt_v = $&vrt"
echo "rb_v = $&vrb"

alter vtop acmag = 1
ac dec 40 10 1g
let va = v(rt_amp)
let vb = v(rt)
wrdata top_v.dat va vb
alter vtop acmag = 0
alter itop acmag = 1
ac dec 40 10 1g
let ib = -i(vtop)
wrdata top_i.dat ib
alter itop acmag = 0

alter vctr acmag = 1
ac dec 40 10 1g
let va = v(rb_amp)
let vb = v(rb)
wrdata ctr_v.dat va vb
alter vctr acmag = 0
alter ictr acmag = 1
ac dec 40 10 1g
let ib = -i(vctr)
wrdata ctr_i.dat ib
.endc
.end
