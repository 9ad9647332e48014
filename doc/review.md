# Rigtap review table

Each finding of the design review (the review of the plan, R1 to R11, and the review of the
circuit as built, R12 to R17), the test or run that answers it, and its result now. Two
whole runs stand behind the results:

- the schematic run: `signoff sim signoff/rigtap.toml` with every bench and `--schematic`, at
  commit e8e6211 (five corners, ten fixed-seed samples where a row asks for them; the core as
  its schematic, without wire loads inside it); its transistor rows gave the same values file byte for byte as the
  schematic run at 883c407;
- the extracted run: `signoff run` on signoff/rigtap.toml (every whole-circuit bench on the
  extracted core, the other blocks as their schematics with the wire estimates between
  blocks) at commit e8e6211, whose transistor rows gave the same values file byte for byte
  as the run at 883c407 before the model was added; and `signoff run` on
  signoff/rigtap_core.toml (the core's DRC, LVS, extraction and core_settle). `bash .ci/run` on a clean clone at commit 6ddd5dd, with an empty
  HOME, gave the same values file byte for byte (exit 0, 1205 s on 8 cores; both
  configurations SIGNOFF PASS).

A block bench is a deck in `bench/blocks/` run with `make NAME_tb CORNER=...` on schematics.
Where the two runs give a figure, it reads "schematic / extracted".

| id | finding | test or run | result now |
|---|---|---|---|
| R1 | output-buffer slew rate and bandwidth are one knob | settle and outbuf_loop at every corner; fu and SR from outbuf_tb and outbuf_loop_tb at every corner | met: settling within 39.9 / 40.5 ns (worst ss_cold fall); phase margin 73.7..83.6 / 73.7..83.7 deg. outbuf_tb: SR 25.4..33.5 V/us rising and 18.9..23.2 falling; fu 36..55 MHz over the corners with an ideal 10 uA bias. In the whole circuit the real bias gives the tail about 28 uA instead of 40, and fu is about 35 MHz at ss_cold, under the plan's 40 MHz; settling holds |
| R2 | the linear tail is not 1/wu; a model fitted from bandwidth settles fast | model rows at every corner, tau from the small-step settling envelope, the fit's inputs printed by the model bench | met on the extracted run: model against transistors -9.7..+6.8 % rising and -9.5..-1.4 % falling (limit 15 %), worst at ff_hot. tau came from the envelope of 10 mV steps; driven through a fixed 10 kOhm the model was up to 14.2 % fast, and through the tree's resistance at each end level (0.4..5.5 kOhm, from a DC run of the core) it is within 10 % (design notes, "Model"). The model still leaves out the reference's recovery and the buffer's first wrong-way kick on a fall |
| R3 | A_ctr must sink the string current and the tree's kick | refbuf_tb kick and recovery; settle at trims 0 and 15 at every corner; refbuf_loop with the reservoirs | met: 17 pF reservoirs, kick 3.8 mV on rb and 4.0 mV on rt at tt, back within 1 mV in 18.1 and 15.6 ns (refbuf_tb); every settle row met on both runs; both loops >= 80.7 / 80.6 deg. The plot of rt and rb during the fall at every corner, trim 15, is doc/reference_kick.png (`make datasheet`, nominal devices, extracted core, commit 448627c): rb peaks at +11.6 mV and rt at +6.2 mV (ff_hot) within 2 ns of the edge, both are back near their levels in 20 to 30 ns, and rb then dips by up to 1.4 mV near 60 ns; the settle bench prints both kicks too |
| R4 | falling slew is set by the output buffer's sink | outbuf sink 200 uA; settle_fall at every corner; the planted fault outbuf sink 1:1 | met: fall within 39.9 / 40.5 ns. The planted fault outbuf sink 1:1 is caught on function_tt (6.3 LSB at tt; the whole sign-off's fault check passes). It does more than slow the fall: the buffer limit-cycles near the top of the range, so the settle bench refuses the runs at tt and ss_cold. Model fall figure at tt: 26.9 ns (sr_fall 21.0 V/us) without the fault; with it the model bench stops at its output-buffer bench, whose output never settles, and gives no figure, while that bench's fall slew read by hand is 2.6 V/us (design notes) |
| R5 | the tree RC has no capacitance line | dacin budget; core_step on the extracted core at every corner | met with no margin: about 118.6 fF on dacin against 120 fF (63.9 fF tree devices and wiring from a one-off AC run on the extracted core at tt, which no committed bench repeats; 44.7 fF buffer input from outbuf_tb; the 10 fF wire estimate to the buffer). Of the 63.9 fF, 15.2 fF is dacin's extracted wiring, which `make extract` prints with the core's total wiring (1181 fF). No bench prints the total: an AC probe on dacin sees the tree's nets behind the closed switches as well (design notes); core_step 12.1..16.3 ns against 20 (rigtap_core run) |
| R6 | the noise budget left out A_ctr's flicker | noise at every corner with the three largest contributors | met: 21.7..31.3 / 21.7..31.3 nV/rtHz (ss_hot worst); the copy of the string in the centre sense removed the ladder, A_top and string from code 16 |
| R7 | the trim selector at mid-rail is off at ss_cold | refbuf_ron_tb sweep at ss_cold; refbuf_loop (top) with the selector in the loop | met: one gate 2.05..8.16 kOhm (design notes); span loop 80.7..93.8 / 80.6..93.8 deg over trims 0 and 15 and codes 0, 16 and 31 |
| R8 | the tap tree at mid-rail has the same dead spot | ron_tb sweep at ss_cold; noise and linearity at ss_cold | met: worst tree path 6.89 kOhm at 0.925 V, ss_cold (ron_tb, with the widened n gates); noise and INL at ss_cold in the table of the README |
| R9 | the output buffer cannot reach 1.135 V at ss_cold | outbuf_tb pair VDS at 1.135 V; linearity and function at ss_cold | met: pair VDS 363 mV at ss_cold (outbuf_tb); function and INL met at ss_cold on both runs |
| R10 | the span bench re-trimmed at every corner | span: trim picked at 1.8 V and 27 C on the same die, read at the corner; re-trimmed error printed | met: -1.19..1.25 / -1.22..1.21 % over all corners, samples and targets |
| R11 | the string has no substrate pin | string netlist with a vss port, every body and dummy on vss; core LVS | met: LVS matches in the rigtap_core run (four dummies, all on vss) |
| R12 | a trim write or a power-up settles through the slow centre-sense path | trim_step at every corner (at 1.8 V, 27 C, the corner's process); startup with 1 us and 10 us ramps at codes 0 and 31, trim 15 | met: the fast divider is a capacitive copy of the string (CG to rt, 31/33 of CF). V31 - V0 within 0.47 mV 0.32..0.57 / 0.32..0.57 us after a write (was 14.6 us at tt and 18.1 us at ss); the 2 us readings of a sweep within 0.01 mV of settled ones and the same trim codes picked; start-up 4.89..8.08 / 4.90..8.11 us (was 15.2 us at tt and 18.9 us at ss_hot with the new bench) |
| R13 | the core row passes by 1.25 ns on a core with no wire loads and a capacitor for the buffer input | core_tb with the real buffer and wire estimates at ss_hot and ss_cold; core_step on the extracted core at every corner | met after a failure: with the real buffer the fall took 29 to 31 ns (design notes); with the n gates widened, core_tb 15.9 (ss_cold) and 16.7 ns (ss_hot), core_step 12.1..16.3 ns (ss_hot worst). Thin margin: dacin is pushed back out of the 1 mV band by up to 0.87 mV at ss_hot, and the crossing ss_hot with low resistors and capacitors gives 18.2 ns (design notes, crossed corners) |
| R14 | the output buffer's tail sits in the knee at the 0.665 V floor | headroom at ss_cold, nominal and 10 samples: tail and pair VDS over vdsat, tail current against code 16 | met by BSIM's vdsat, tail not widened: tail margin 52.4..68.9 / 49.4..69.8 mV, pair 744..768 / 743..772 mV, tail current at code 0 0.937..0.947 / 0.935..0.947 of its code-16 value. An EKV estimate of the saturation voltage leaves only about 4 mV; a 240/1 tail left the current ratio at 0.941 and slowed the fall (design notes) |
| R15 | full-scale settling sits on a cliff: the reference recovery hump fills the band | settle prints the hump at every corner and trim; own rows settle_rise_hump and settle_fall_hump <= 2.5 mV | met: rise hump 0.67..1.31 / 0.71..1.32 mV, fall hump 0.89..2.21 / 0.89..2.26 mV (ff_hot, trim 15, worst). Refamp damped and reservoirs enlarged; the rest of the fall hump is the output buffer's own undershoot (design notes) |
| R16 | loop stability is shown at one trim code and one code | refbuf_loop and outbuf_loop over trims 0 and 15 and codes 0, 16 and 31 at every corner | met: worst cases printed per bench; output buffer 73.7..83.6 / 73.7..83.7 deg, span loop 80.7..93.8 / 80.6..93.8, centre loop 95.8..101.6 / 95.7..101.5 |
| R17 | the output buffer has about 4 mV of systematic offset | outbuf_tb offset at every corner | met: 1.5 mV or less at every corner (was 4.0 at tt and 7.4 at ff_hot), second stage at the mirror's length and current density |
