* Rigtap static linearity: DC level of all 32 codes at trim {trim}
.param vstart={vdd} tramp=1n code=0
.include bench/dut.spice

* Newton fails at every DC point of the whole circuit under the kit's compatibility mode,
* so each point goes straight to gmin stepping
.option noopiter

* code = v(code_sel), swept 0..31; the pins at the parameter vdd, as the levels were signed
* (the supply node's form moves them by about 1e-11 V in the solver's last digits)
.func pin_high() = {vdd}
.include bench/code_sel.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
dc vcodesel 0 31 1
wrdata levels.dat v(out)
.endc
.end
