* Rigtap output noise at 1 MHz, code 16, trim 8, from .noise; and its spectrum for the datasheet
.param vstart={vdd} tramp=1n trim=8
.csparam trim={trim}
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

* noise only from an operating point with the output at its level (a dead bias is quiet)
let lsb = (0.330 + trim * 0.140 / 15) / 31
let ideal = 0.9 + 0.5 * lsb
if abs(vout - ideal) < lsb
  noise v(out) vref lin 1 1meg 1meg 1
  setplot noise1
  set filetype=ascii
  write noise.raw all
  * the output noise density from 1 kHz to 100 MHz for the datasheet's curve, a run of its
  * own after the 1 MHz one so that noise.raw and the figures stay as they were
  noise v(out) vref dec 10 1k 100meg
  * the 1 MHz run made plot noise1; this one makes noise2 (the spectrum) and noise3 (integrated)
  setplot noise2
  set wr_singlescale
  set wr_vecnames
  wrdata noise_sweep.dat onoise_spectrum
else
  echo "the output is off its level at code 16: no noise run"
end
.endc
.end
