* Rigtap on a whole-circuit bench: supply ramp, pins through 1 kOhm, VCO port
* Each deck sets vstart, tramp and trim and drives c0_src..c4_src. A deck with
* vstart = 0 ramps the supply from zero; one with vstart = vdd starts from the
* operating point at full supply.
.include netlist/refbuf.spice
.include netlist/rigtap.spice

* supply
Vdd vdd 0 PWL(0 {vstart} {tramp} {vdd})

* reference 0.9 V through 1 kOhm (AC source for .noise)
Vref vref_src 0 DC 0.9 AC 1
Rref vref_src vref 1k

* trim pins from the integer on trim_sel, rising with the supply
Vtrimsel trim_sel 0 {trim}
Btrim0 trim0_src 0 V = v(vdd) * (floor((v(trim_sel)+0.5)/1) - 2*floor((v(trim_sel)+0.5)/2))
Btrim1 trim1_src 0 V = v(vdd) * (floor((v(trim_sel)+0.5)/2) - 2*floor((v(trim_sel)+0.5)/4))
Btrim2 trim2_src 0 V = v(vdd) * (floor((v(trim_sel)+0.5)/4) - 2*floor((v(trim_sel)+0.5)/8))
Btrim3 trim3_src 0 V = v(vdd) * (floor((v(trim_sel)+0.5)/8) - 2*floor((v(trim_sel)+0.5)/16))
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k

* code pins through 1 kOhm
Rcode0 c0_src code0 1k
Rcode1 c1_src code1 1k
Rcode2 c2_src code2 1k
Rcode3 c3_src code3 1k
Rcode4 c4_src code4 1k

Xdut vdd 0 vref code0 code1 code2 code3 code4 trim0 trim1 trim2 trim3 out rigtap

* VCO secondary control port
Cvco out 0 0.5p
