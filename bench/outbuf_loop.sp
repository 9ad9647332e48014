* Rigtap output buffer loop gain with 2 pF MIM and the 0.5 pF VCO port, at three output levels
.param trim=15 code=0
.include bench/loops.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 16 31
  alter vcodesel dc = $code
  op
  let vout = v(out)
  echo "vout_code{$code} = $&vout"
  alter vbuf acmag = 1
  alter ibuf acmag = 0
  ac dec 40 1k 1g
  let va = v(out)
  let vb = v(out_fb)
  wrdata code{$code}_v.dat va vb
  alter vbuf acmag = 0
  alter ibuf acmag = 1
  ac dec 40 1k 1g
  let ib = -i(vbuf)
  wrdata code{$code}_i.dat ib
end
.endc
.end
