* Rigtap's pins on a whole-circuit bench, written once
* The reference 0.9 V through 1 kOhm, the trim pins through 1 kOhm from the integer on trim_sel,
* and the code pins through 1 kOhm from c0_src..c4_src, which the deck drives: from an integer
* with bench/code_sel.spice, or with its own sources and edges of {edge}. The supply is the
* including file's: a ramp in dut.spice, AC in loops.spice. Every pin rises with the supply
* node vdd, as the pads of a die on one supply do.
.include bench/transfer.spice

* reference 0.9 V through 1 kOhm; AC 1 only where the including file asks (.noise input)
Vref vref_src 0 DC {vref_v} AC {vref_ac}
Rref vref_src vref {rpin}

* trim pins from the integer on trim_sel, rising with the supply
Vtrimsel trim_sel 0 {trim}
Btrim0 trim0_src 0 V = v(vdd) * bit(v(trim_sel), 1)
Btrim1 trim1_src 0 V = v(vdd) * bit(v(trim_sel), 2)
Btrim2 trim2_src 0 V = v(vdd) * bit(v(trim_sel), 4)
Btrim3 trim3_src 0 V = v(vdd) * bit(v(trim_sel), 8)
Rtrim0 trim0_src trim0 {rpin}
Rtrim1 trim1_src trim1 {rpin}
Rtrim2 trim2_src trim2 {rpin}
Rtrim3 trim3_src trim3 {rpin}

* code pins through 1 kOhm
Rcode0 c0_src code0 {rpin}
Rcode1 c1_src code1 {rpin}
Rcode2 c2_src code2 {rpin}
Rcode3 c3_src code3 {rpin}
Rcode4 c4_src code4 {rpin}
