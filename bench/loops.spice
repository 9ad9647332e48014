* Rigtap with its three loops opened for loop gain: rigtap_open with a probe in each
* loop, a voltage source from the amplifier's output side (a) to the side (b) that
* leads back to its input, and a current source into a. Pins as on dut.spice, the code
* from the integer on code_sel.
.include netlist/refbuf.spice
.include netlist/rigtap.spice

* supply
Vdd vdd 0 {vdd} AC 0

* reference, trim and code pins; the code pins follow the supply node
.param vref_ac=0
.include bench/pins.spice
.func pin_high() = v(vdd)
.include bench/code_sel.spice

* DUT, loops opened
Xdut vdd 0 vref code0 code1 code2 code3 code4 trim0 trim1 trim2 trim3 out rt rt_amp rb rb_amp out_fb rigtap_open

* span loop probe
Vtop rt rt_amp DC 0 AC 0
Itop 0 rt_amp DC 0 AC 0

* centre loop probe
Vctr rb rb_amp DC 0 AC 0
Ictr 0 rb_amp DC 0 AC 0

* output buffer probe, and the VCO port
Vbuf out_fb out DC 0 AC 0
Ibuf 0 out DC 0 AC 0
Cvco out 0 0.5p
