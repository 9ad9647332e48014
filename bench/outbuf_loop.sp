* Rigtap output buffer loop gain with 2 pF MIM and the 0.5 pF VCO port, at trims 0 and 15 and codes 0, 16 and 31
.param trim=15 code=0
.include bench/loops.spice

* Newton fails at every DC point of the whole circuit under the kit's compatibility mode,
* so each point goes straight to gmin stepping
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo > cases.txt
foreach t 0 15
  alter vtrimsel dc = $t
  foreach k 0 16 31
    alter vcodesel dc = $k

    * operating point of the case
    op
    let vout = v(out)
    let vrt = v(rt)
    let vrb = v(rb)
    echo "t{$t}_code{$k} trim $t code $k out $&vout rt $&vrt rb $&vrb" >> cases.txt
    echo "t{$t}_code{$k}: out $&vout rt $&vrt rb $&vrb"

    * voltage run, then current run
    alter vbuf acmag = 1
    alter ibuf acmag = 0
    ac dec 40 1k 1g
    let va = v(out)
    let vb = v(out_fb)
    wrdata buf_t{$t}_code{$k}_v.dat va vb
    alter vbuf acmag = 0
    alter ibuf acmag = 1
    ac dec 40 1k 1g
    let ib = -i(vbuf)
    wrdata buf_t{$t}_code{$k}_i.dat ib
    alter ibuf acmag = 0
  end
end
.endc
.end
