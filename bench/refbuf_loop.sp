* Rigtap reference buffer loop gains, each loop opened in turn, at trims 0 and 15 and codes 0, 16 and 31
.param trim=15 code=16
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

    * span loop
    alter vtop acmag = 1
    ac dec 40 10 1g
    let va = v(rt_amp)
    let vb = v(rt)
    wrdata top_t{$t}_code{$k}_v.dat va vb
    alter vtop acmag = 0
    alter itop acmag = 1
    ac dec 40 10 1g
    let ib = -i(vtop)
    wrdata top_t{$t}_code{$k}_i.dat ib
    alter itop acmag = 0

    * centre loop
    alter vctr acmag = 1
    ac dec 40 10 1g
    let va = v(rb_amp)
    let vb = v(rb)
    wrdata ctr_t{$t}_code{$k}_v.dat va vb
    alter vctr acmag = 0
    alter ictr acmag = 1
    ac dec 40 10 1g
    let ib = -i(vctr)
    wrdata ctr_t{$t}_code{$k}_i.dat ib
    alter ictr acmag = 0
  end
end
.endc
.end
