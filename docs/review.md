# Rigtap review table

Each finding of the design review of the plan, the test or run that answers it, and its
result now. Results are from the schematic: "signoff run" is one whole run of
`signoff run signoff/rigtap.toml` (five corners, mismatch where the row asks), and a block
bench is a deck in `bench/blocks/` run with `make NAME_tb CORNER=...`.

| id | finding | test or run | result now |
|---|---|---|---|
| R1 | output-buffer slew rate and bandwidth are one knob | settle and outbuf_loop in the signoff run, every corner; fu and SR from outbuf_tb and outbuf_loop_tb at every corner | met: settling 12.4..38.9 ns (worst ss_cold fall), phase margin 69.4..78.1 deg; fu 33..51 MHz (44 at ss_cold), SR 24..32 V/us rising and 18.6..22.9 falling; bias gm x R within -3.6/+2.5 % of tt (bias_tb) |
| R2 | the linear tail is not 1/wu; a model fitted from bandwidth settles fast | model rows with tau from the small-step settling envelope | not run yet: the Verilog-A model and its bench are the next step; the outbuf's small-step envelope is not measured yet |
| R3 | A_ctr must sink the string current and the tree's kick | string 36.9 kOhm (31.6..42.4 over corners); A_ctr sink 70 uA against 16 + 40 uA; refbuf_tb kick and recovery; settle at trim 15 in the signoff run; refbuf_loop with reservoirs | met: kick 8.3 mV on rb and 10.2 on rt, back within 1 mV in 23 and 18 ns at tt (refbuf_tb); settle met at trims 0 and 15 at every corner; both loops >= 53.7 deg. A settle run that saved rb and rt at tt showed the string's own disturbance moving rb through A_ctr, fixed in refbuf (design notes). The committed plot of rb and rt during the fall is not made yet |
| R4 | falling slew is set by the output buffer's sink | outbuf sink 200 uA; settle_fall in the signoff run; the planted fault outbuf-sink | met: fall 16.4..38.9 ns over corners. The planted fault is not written yet |
| R5 | the tree RC has no capacitance line | dacin budget from ron_tb and outbuf_tb; core_step on the extracted core | schematic: tree 27.7 fF + buffer input 44.7 fF + wire estimate 10 fF = 82 fF at tt (34 fF tree at ff_cold); core_tb full-scale step within 1 mV in 12.0..18.75 ns over corners. core_step on the extracted core is not run yet (layout step) |
| R6 | the noise budget left out A_ctr's flicker | noise in the signoff run at every corner, with the largest contributors printed | met: 25.6..38.7 nV/rtHz (ss_hot worst). At tt the largest contributors are A_ctr's pair (9.0 and 8.7 nV/rtHz each) and, since the centre-sense change, the trim ladder and the string; flicker is negligible at 1 MHz for the LVT pairs |
| R7 | the trim selector at mid-rail is off at ss_cold | refbuf_ron_tb sweep at ss_cold; refbuf_loop (top) in the signoff run; refbuf_loop_tb selector lag | met: one gate 2.05..8.16 kOhm over 0.6..1.2 V at ss_cold (table in the design notes); span loop 53.7..71.4 deg with the selector in the loop; selector lag at A_top's fu <= 5.7 deg |
| R8 | the tap tree at mid-rail has the same dead spot | ron_tb sweep at ss_cold; noise and linearity at ss_cold in the signoff run | met: tree path <= 9.53 kOhm over 0.6..1.2 V at ss_cold (5 % margin); noise 32.3 nV/rtHz and INL -0.074..0.112 LSB at ss_cold |
| R9 | the output buffer cannot reach 1.135 V at ss_cold | outbuf_tb pair VDS at 1.135 V; linearity and function at ss_cold in the signoff run | met: pair VDS 263 mV at ss_cold; function 0.28 LSB and INL within -0.074..0.112 LSB there. The tail keeps 110 mV at the 0.665 V floor, not the plan's 150 mV |
| R10 | the span bench re-trimmed at every corner | span command bench: trim picked at 1.8 V and 27 C on the same die, read at the corner; re-trimmed error printed | met: -1.36..1.31 % over all corners and samples for the three targets |
| R11 | the string has no substrate pin | string netlist: vss port, every body and both dummies on vss; core LVS in rigtap_core.toml | netlist done; the core LVS is not run yet (layout step) |
