* Rigtap with its three loops opened for loop gain: rigtap_open with a probe in each
* loop, a voltage source from the amplifier's output side (a) to the side (b) that
* leads back to its input, and a current source into a. Sources as on dut.spice.
.include netlist/refbuf.spice
.include netlist/rigtap.spice

* supply, reference and pins
Vdd vdd 0 {vdd} AC 0
Vref vref_src 0 0.9
Rref vref_src vref 1k
Vtrimsel trim_sel 0 {trim}
Btrim0 trim0_src 0 V = v(vdd) * (floor((v(trim_sel)+0.5)/1) - 2*floor((v(trim_sel)+0.5)/2))
Btrim1 trim1_src 0 V = v(vdd) * (floor((v(trim_sel)+0.5)/2) - 2*floor((v(trim_sel)+0.5)/4))
Btrim2 trim2_src 0 V = v(vdd) * (floor((v(trim_sel)+0.5)/4) - 2*floor((v(trim_sel)+0.5)/8))
Btrim3 trim3_src 0 V = v(vdd) * (floor((v(trim_sel)+0.5)/8) - 2*floor((v(trim_sel)+0.5)/16))
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k
Vcodesel code_sel 0 {code}
Bc0 c0_src 0 V = v(vdd) * (floor((v(code_sel)+0.5)/1) - 2*floor((v(code_sel)+0.5)/2))
Bc1 c1_src 0 V = v(vdd) * (floor((v(code_sel)+0.5)/2) - 2*floor((v(code_sel)+0.5)/4))
Bc2 c2_src 0 V = v(vdd) * (floor((v(code_sel)+0.5)/4) - 2*floor((v(code_sel)+0.5)/8))
Bc3 c3_src 0 V = v(vdd) * (floor((v(code_sel)+0.5)/8) - 2*floor((v(code_sel)+0.5)/16))
Bc4 c4_src 0 V = v(vdd) * (floor((v(code_sel)+0.5)/16) - 2*floor((v(code_sel)+0.5)/32))
Rcode0 c0_src code0 1k
Rcode1 c1_src code1 1k
Rcode2 c2_src code2 1k
Rcode3 c3_src code3 1k
Rcode4 c4_src code4 1k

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
