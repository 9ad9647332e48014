* Rigtap on a whole-circuit bench: supply ramp, the pins of bench/pins.spice, VCO port
* Each deck sets vstart, tramp and trim and drives c0_src..c4_src. A deck with
* vstart = 0 ramps the supply from zero; one with vstart = vdd starts from the
* operating point at full supply.
.include netlist/refbuf.spice
.include netlist/rigtap.spice

* supply
Vdd vdd 0 PWL(0 {vstart} {tramp} {vdd})

* reference (AC source for .noise), trim and code pins
.param vref_ac=1
.include bench/pins.spice

Xdut vdd 0 vref code0 code1 code2 code3 code4 trim0 trim1 trim2 trim3 out rigtap

* VCO secondary control port
Cvco out 0 0.5p
