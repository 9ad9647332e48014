* Rigtap output noise at 1 MHz, code 16, trim 8, from .noise; the end codes 0 and 31 at trims 0
* and 15; and the spectrum at code 16 for the datasheet
.param vstart={vdd} tramp=1n trim=8
.csparam trim={trim}
.csparam vddv={vdd}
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
let lsb16 = (0.330 + trim * 0.140 / 15) / 31
let ideal16 = 0.9 + 0.5 * lsb16
if abs(vout - ideal16) < lsb16
  noise v(out) vref lin 1 1meg 1meg 1
  setplot noise1
  set filetype=ascii
  write noise.raw all
  setplot const
else
  echo "the output is off its level at code 16: no noise run"
end

* the end codes, where A_ctr's noise reaches code 0 about twice and A_top's both ends about once;
* each one-point run makes one plot, noise2 to noise5 in this order
setplot const
let plotno = 1
foreach t 0 15
  alter vtrimsel dc = $t
  foreach k 0 31
    setplot const
    let hi = vddv * ($k gt 0)
    let plotno = plotno + 1
    alter vc0 dc = $&hi
    alter vc1 dc = $&hi
    alter vc2 dc = $&hi
    alter vc3 dc = $&hi
    alter vc4 dc = $&hi
    op
    let vout = v(out)
    echo "t{$t}_code{$k}: vout_v = $&vout"
    let lsb = (0.330 + $t * 0.140 / 15) / 31
    let ideal = 0.9 + ($k - 15.5) * lsb
    if abs(vout - ideal) < lsb
      noise v(out) vref lin 1 1meg 1meg 1
      setplot noise$&plotno
      set filetype=ascii
      write noise_t{$t}_code{$k}.raw all
      setplot const
    else
      echo "the output is off its level at trim $t, code $k: no noise run"
    end
  end
end

* back to code 16, trim 8
alter vtrimsel dc = $&trim
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = $&vddv
op
let vout = v(out)
let lsb16 = (0.330 + trim * 0.140 / 15) / 31
let ideal16 = 0.9 + 0.5 * lsb16
if abs(vout - ideal16) < lsb16
  * the output noise density from 1 kHz to 100 MHz for the datasheet's curve, a run of its
  * own after the 1 MHz ones so that the 1 MHz figures stay as they were
  noise v(out) vref dec 10 1k 100meg
  * the 1 MHz runs made plots noise1 to noise5; this one makes noise6 (the spectrum) and noise7 (integrated)
  setplot noise6
  set wr_singlescale
  set wr_vecnames
  wrdata noise_sweep.dat onoise_spectrum
else
  echo "the output is off its level at code 16: no noise run"
end
.endc
.end
