* Rigtap top: bias, reference buffer, drawn core, output buffer and its capacitor
.subckt rigtap vdd vss vref code0 code1 code2 code3 code4 trim0 trim1 trim2 trim3 out
Xopen vdd vss vref code0 code1 code2 code3 code4 trim0 trim1 trim2 trim3 out rt rt rb rb out rigtap_open
.ends rigtap

* The same circuit with its three feedback loops brought out as pairs of ports: each
* amplifier's output (rt_amp, rb_amp, out) and the node that leads back to its input
* (rt, rb, fb). rigtap joins each pair; the loop-gain benches put their probes between.
.subckt rigtap_open vdd vss vref code0 code1 code2 code3 code4 trim0 trim1 trim2 trim3 out rt rt_amp rb rb_amp fb
Xbias vdd vss ib_top ib_ctr ib_out bias
Xref vdd vss vref trim0 trim1 trim2 trim3 rt rb ctr ib_top ib_ctr rt_amp rb_amp refbuf
Xcore vdd vss rt rb ctr code0 code1 code2 code3 code4 dacin core
Xbuf vdd vss dacin fb out ib_out outbuf
Xcout out vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF: holds the VCO control against kickback and filters string noise

* wire estimates for the wires between blocks, until the top level is drawn (the core's own
* wires come from its extraction)
Cw_dacin dacin vss 10f $ wire estimate: tree output to buffer input, ~50 um of met2
Cw_rt rt vss 20f $ wire estimate: reference buffer to string top, ~100 um
Cw_rb rb vss 20f $ wire estimate: reference buffer to string bottom, ~100 um
Cw_ctr ctr vss 20f $ wire estimate: string centre to servo input, ~100 um
Cw_out out vss 30f $ wire estimate: buffer output to capacitor and pin
Cw_ib_top ib_top vss 20f $ wire estimate: bias cell to A_top, ~100 um
Cw_ib_ctr ib_ctr vss 20f $ wire estimate: bias cell to A_ctr, ~100 um
Cw_ib_out ib_out vss 30f $ wire estimate: bias cell to the output buffer, ~150 um
Cw_vref vref vss 30f $ wire estimate: vref pin to both reference amplifiers, ~150 um
.ends rigtap_open
