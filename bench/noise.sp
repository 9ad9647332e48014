* Rigtap output noise at code 16, trim 8, from .noise
.param tramp=1u trim=8
.include bench/dut.spice

* code 16
Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 0
Vc4 c4_src 0 {vdd}

.control
set num_threads=1
op
let vout = v(out)
echo "vout_v = $&vout"
noise v(out) vref dec 20 1k 100meg 1
setplot noise1
meas noise vn find onoise_spectrum at=1e6
let vn_nv = vn * 1e9
echo "vn_1mhz_nv = $&vn_nv"
.endc
.end
