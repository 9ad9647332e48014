* Rigtap output noise at 1 MHz at every code, at trim {trim}: the datasheet's noise-against-code curve
* (run with a trim code: python3 -m rigtap.job noise_codes --trim T)
* The circuit of loops.spice with every probe at zero is the closed circuit.
.param code=0
.csparam trim={trim}
.include bench/loops.spice

* Newton fails at every DC point of the whole circuit under the kit's compatibility mode,
* so each point goes straight to gmin stepping
.option noopiter

.control
set num_threads=1
set filetype=ascii
alter vref acmag = 1
echo > cases.txt
* each one-point .noise run makes one plot, noise1 to noise32 in code order
setplot const
let plotno = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  setplot const
  let plotno = plotno + 1
  alter vcodesel dc = $k
  op
  let vout = v(out)
  let vrt = v(rt)
  let vrb = v(rb)
  echo "code{$k} trim $&trim code $k out $&vout rt $&vrt rb $&vrb" >> cases.txt
  noise v(out) vref lin 1 1meg 1meg 1
  setplot noise$&plotno
  write noise_code{$k}.raw all
  setplot const
end
.endc
.end
