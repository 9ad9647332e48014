* Rigtap span: V(0) and V(31) at the trim codes that a run reads (rigtap.span fills .param read0..read15)
* A command bench's deck: rigtap.span includes it after the models, the cells, the tester's
* supply and temperature where it reads the tester, and read<t> = 1 for each trim code t to
* read. Each DC point is a cold start, so a sweep of one trim code gives the levels that a
* sweep of all sixteen gives at that code.
.param vstart={vdd} tramp=1n trim=0 code=0
.include bench/dut.spice
.func pin_high() = v(vdd)
.include bench/code_sel.spice

* Newton fails at every DC point of the whole circuit under the kit's compatibility mode,
* so each point goes straight to gmin stepping; the tight reltol keeps the span within uV
.option reltol=1e-5 noopiter

.csparam read0={read0}
.csparam read1={read1}
.csparam read2={read2}
.csparam read3={read3}
.csparam read4={read4}
.csparam read5={read5}
.csparam read6={read6}
.csparam read7={read7}
.csparam read8={read8}
.csparam read9={read9}
.csparam read10={read10}
.csparam read11={read11}
.csparam read12={read12}
.csparam read13={read13}
.csparam read14={read14}
.csparam read15={read15}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
cd $inputdir
save v(out) v(trim_sel) v(code_sel)
foreach t 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot const
  let reading = read{$t}
  if reading > 0.5
    dc vtrimsel $t $t 1 vcodesel 0 31 31
    wrdata span_trim{$t}.dat v(out) v(trim_sel) v(code_sel)
  end
end
.endc
.end
