* Rigtap supply rejection: AC on the supply source to out, at trims 0 and 15 and codes 0, 16 and 31
* The circuit of loops.spice with every probe at zero is the closed circuit; only the supply
* source carries the AC run.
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

    * operating point of the case, checked by the post against its trim and code
    op
    let vout = v(out)
    let vrt = v(rt)
    let vrb = v(rb)
    echo "t{$t}_code{$k} trim $t code $k out $&vout rt $&vrt rb $&vrb" >> cases.txt
    echo "t{$t}_code{$k}: out $&vout rt $&vrt rb $&vrb"

    * 1 V on the supply: v(out) is the gain from the supply to the output
    alter vdd acmag = 1
    ac dec 10 1k 100meg
    let vo = v(out)
    wrdata psrr_t{$t}_code{$k}.dat vo
    alter vdd acmag = 0
  end
end
.endc
.end
