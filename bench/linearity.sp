* Rigtap static linearity: DC level of all 32 codes at trim {trim}
.param vstart={vdd} tramp=1n
.include bench/dut.spice

* Newton fails at every DC point of the whole circuit under the kit's compatibility mode,
* so each point goes straight to gmin stepping
.option noopiter

* code = v(sel), swept 0..31; each bit from the integer code
Vsel sel 0 0
Bc0 c0_src 0 V = {vdd} * (floor((v(sel)+0.5)/1) - 2*floor((v(sel)+0.5)/2))
Bc1 c1_src 0 V = {vdd} * (floor((v(sel)+0.5)/2) - 2*floor((v(sel)+0.5)/4))
Bc2 c2_src 0 V = {vdd} * (floor((v(sel)+0.5)/4) - 2*floor((v(sel)+0.5)/8))
Bc3 c3_src 0 V = {vdd} * (floor((v(sel)+0.5)/8) - 2*floor((v(sel)+0.5)/16))
Bc4 c4_src 0 V = {vdd} * (floor((v(sel)+0.5)/16) - 2*floor((v(sel)+0.5)/32))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
dc vsel 0 31 1
wrdata levels.dat v(out)
.endc
.end
