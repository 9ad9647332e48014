* Rigtap output noise at 1 MHz, code 16, trim 8, from .noise; the end codes 0 and 31 at trims 0
* and 15; and the spectrum at code 16 for the datasheet
.param vstart={vdd} tramp=1n trim=8 code=16
.csparam trim={trim}
.csparam code={code}
.csparam vddv={vdd}
.include bench/dut.spice

* code pins at the code; the end codes alter them all low or all high
Vc0 c0_src 0 {vdd*bit(code,1)}
Vc1 c1_src 0 {vdd*bit(code,2)}
Vc2 c2_src 0 {vdd*bit(code,4)}
Vc3 c3_src 0 {vdd*bit(code,8)}
Vc4 c4_src 0 {vdd*bit(code,16)}

.control
set num_threads=1
set filetype=ascii
* each case's operating point, for the post: it takes a figure only from an output at its level
* (a dead bias is quiet)
op
let vout = v(out)
echo "vout_v = $&vout"
echo "code16 trim $&trim code $&code out $&vout" > cases.txt
noise v(out) vref lin 1 1meg 1meg 1
setplot noise1
write noise.raw all

* the output noise density from 1 kHz to 100 MHz for the datasheet's curve, from the same
* operating point: plots noise2 (the spectrum) and noise3 (integrated)
noise v(out) vref dec 10 1k 100meg
setplot noise2
set wr_singlescale
set wr_vecnames
wrdata noise_sweep.dat onoise_spectrum

* the end codes, where A_ctr's noise reaches code 0 about twice and A_top's both ends about once;
* each one-point run makes one plot, noise4 to noise7 in this order
setplot const
let plotno = 3
foreach t 0 15
  alter vtrimsel dc = $t
  foreach k 0 31
    setplot const
    let high = vddv * ($k gt 0)
    let plotno = plotno + 1
    alter vc0 dc = $&high
    alter vc1 dc = $&high
    alter vc2 dc = $&high
    alter vc3 dc = $&high
    alter vc4 dc = $&high
    op
    let vout = v(out)
    echo "t{$t}_code{$k}: vout_v = $&vout"
    echo "t{$t}_code{$k} trim $t code $k out $&vout" >> cases.txt
    noise v(out) vref lin 1 1meg 1meg 1
    setplot noise$&plotno
    write noise_t{$t}_code{$k}.raw all
    setplot const
  end
end
.endc
.end
