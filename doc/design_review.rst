Rigtap design review
====================

The design review found thirty-two faults in four rounds: R1 to R11 in the plan, R12 to R17
in the first circuit as built, R18 to R30 in the signed 5-bit circuit and the plan past the
specification, and R31 and R32 in the repairs as landed. The results up to R17 come from two
whole runs of one circuit and one set of benches, and later results name their runs. The schematic run is ``signoff sim signoff/rigtap.toml`` with every bench and
``--schematic`` at commit 5a555ba (every block as its transistor schematic, the core without
wire loads inside it). The extracted run is ``bash .ci/run`` on a clean clone at commit
9fe668d, which adds only design notes: its ``signoff run signoff/rigtap.toml`` simulates the
core as its extracted layout and the other blocks as schematics with wire estimates between
blocks, and its ``signoff run signoff/rigtap_core.toml`` checks the core's DRC, LVS,
extraction and core_settle. The first ended SIGNOFF OPEN, with only the rows of
signoff/pending failing, and the second SIGNOFF PASS. Where both whole runs give a figure, it
reads "schematic / extracted". The results of R18, R19, R21, R25, R27 to R29, R31 and R32
describe the reference amplifier's second cut, and their figures come from ``bash .ci/run``
on a clean clone at commit a2f0ff1 (extracted core), which ended SIGNOFF OPEN for the whole
circuit and SIGNOFF PASS for the core, unless a run is named. Block-bench figures name their
target (``make NAME_tb CORNER=c``, schematics with ideal 10 uA bias currents) and the commit
they were run at. A finding marked open names the later step of the project that will answer
it.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 20 16 29

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - result
   * - R1
     - A near-weak-inversion LVT pair gives I_tail/gm1 = 57 mV, so 20 MHz of bandwidth slews
       only 7 V/us and a full-scale step takes about 96 ns at ss_cold. A strong-inversion
       bias spreads fu 2.3:1 over the corners.
     - serious
     - Output buffer sized for fu >= 40 MHz at ss_cold (SR >= 14 V/us), with the bias core in
       weak inversion so that gm tracks 1/R.
     - settle and outbuf_loop at every corner; SR from outbuf_tb and fu from outbuf_loop_tb
       at every corner
     - Met: settling within 39.9 / 40.5 ns (ss_cold fall) and phase margin 73.7..83.6 /
       73.7..83.7 deg. With the ideal bias, SR is 25.4..33.5 V/us rising and 18.9..23.2 V/us
       falling (``make outbuf_tb``) and fu 36..55 MHz (``make outbuf_loop_tb``), both at the
       five corners at commit 1dda17b. The real bias gives the tail about 28 uA instead of
       40, and fu in the whole circuit is about 35 MHz at ss_cold (R25).
   * - R2
     - At 55..60 deg the follower's poles decay at p2/2 (11 ns, not 8 ns, at 20 MHz), so a
       model fitted from bandwidth settles 20..25 % fast and fails model_rise and
       model_fall.
     - serious
     - The model's tau is fitted from the small-step settling envelope, driven through the
       tree's resistance at each end level, and the tree delay is added.
     - model rows at every corner; the fit's inputs printed by the model bench
     - Met on the extracted run: the model is within -9.8..+6.7 % of the transistors rising
       and -9.5..-1.4 % falling (limit 15 %), worst at ff_hot. Through a fixed 10 kOhm it was
       up to 14.2 % fast (design notes, "Model"). It still leaves out the reference's
       recovery and the buffer's first wrong-way kick on a fall.
   * - R3
     - A 16 kOhm string carries 36 uA at ff_cold, and on the step 31 -> 0 dacin dumps its
       charge on rb, lifting it 100..180 mV for about 90 ns. core_step held rb with a source
       and never saw it.
     - serious
     - A_ctr's sink covers the string current plus 40 uA, and 17 pF reservoirs sit on rt and
       rb with the refamps compensated for them.
     - refbuf_tb kick and recovery; settle at trims 0 and 15 at every corner; refbuf_loop
       with the reservoirs; a plot of rt and rb during the fall
     - Met: the kick at tt is 3.8 mV on rb and 4.0 mV on rt, back within 1 mV in 18.1 and
       15.6 ns (``make refbuf_tb CORNER=tt`` at commit 1dda17b). Every settle row is met on
       both runs and both loops keep 80.7 / 80.6 deg or more. The datasheet's plot of rt and
       rb during the fall (``make datasheet`` at commit 448627c, extracted core) peaks at
       +11.6 mV on rb and +6.2 mV on rt at ff_hot, is back in 20 to 30 ns and then dips by up
       to 1.4 mV near 60 ns.
   * - R4
     - A 4 x 10 uA sink into 2.73 pF gives 9 V/us, or 45 ns of falling slew.
     - moderate
     - Output buffer sink at 200 uA. The planted fault outbuf sink 1:1 writes that mirror
       1:1.
     - settle_fall at every corner; the fault outbuf sink 1:1 caught
     - Met: the fall settles within 39.9 / 40.5 ns. The fault is caught on function_tt (6.3
       LSB at tt), because the buffer limit-cycles near the top of the range and the settle
       bench refuses the runs at tt and ss_cold. With it the model bench stops at its buffer
       bench and gives no figure (R22), and that bench's fall slew read by hand drops from
       21.0 to 2.6 V/us.
   * - R5
     - A large LVT pair puts about 0.5 pF on dacin: tau 5.5 ns and 34 ns to 1 mV against
       core_settle's 20 ns.
     - serious
     - dacin with the buffer input within 120 fF, pair L 0.15..0.5 um, core_step loaded by
       the real buffer input.
     - core_step on the extracted core at every corner; the buffer's input capacitance from
       outbuf_tb
     - Met with no margin: about 118.1 fF on dacin at tt against 120 fF. It sums 63.9 fF of
       tree devices and wiring (a one-off AC run on the extracted core at tt, which no
       committed bench repeats), 44.2 fF of buffer input (``make outbuf_tb CORNER=tt`` at
       commit 1dda17b, 43.4..45.1 fF over the five corners) and the 10 fF wire estimate.
       core_step gives 10.3..19.0 ns against 20 with the real bias cell (rigtap_core run,
       ss_cold worst; R25).
   * - R6
     - Flicker noise of nfet_01v8 in A_ctr's 4/0.5 pair gives about 43 nV/rtHz at 1 MHz, and
       the string and tree add 20 at 85 C: RSS 52 against 50.
     - serious
     - LVT pair in refamp with enough area, flicker per block at ss_hot, target RSS 30.
     - noise at every corner with the three largest contributors
     - Met at code 16: 21.7..31.3 / 21.7..31.3 nV/rtHz (ss_hot worst). The copy of the string
       in the centre sense took the ladder, A_top and string out of code 16. The end codes
       stay open under R19.
   * - R7
     - The selected trim tap sits at 0.9 V, where nfet_01v8 (Vth 0.93 V) and pfet_01v8 (0.95
       V with body effect) are off at ss_cold and 1.62 V. About 1 MOhm in A_top's loop puts a
       pole near 1 MHz.
     - serious
     - LVT transmission gates sized from an on-resistance sweep, with the selector pole 10x
       or more above A_top's unity-gain frequency.
     - trimsel_ron_tb (named refbuf_ron_tb until the block benches were named for their blocks) at ss_cold; refbuf_loop (top) with the selector in the loop
     - Met: one gate is 2.05..8.16 kOhm over 0.6..1.2 V (``make refbuf_ron_tb
       CORNER=ss_cold`` at commit 1dda17b). The span loop keeps 80.7..93.8 / 80.6..93.8 deg
       over trims 0 and 15 and codes 0, 16 and 31.
   * - R8
     - Code 16 at trim 8 is 0.906 V, where standard-Vt tree gates are off at ss_cold: hundreds
       of kOhm and about 100 nV/rtHz.
     - serious
     - LVT gates, with the tree path at 10 kOhm or less at every tap over 0.6..1.2 V at
       ss_cold.
     - taptree_ron_tb (named ron_tb until the block benches were named for their blocks) at ss_cold; noise and linearity at ss_cold
     - Met: the worst tree path is 6.89 kOhm at 0.925 V with the widened n gates (``make
       ron_tb CORNER=ss_cold`` at commit 1dda17b). Noise and INL at ss_cold are in the
       README's results table.
   * - R9
     - A pfet_01v8 mirror (\|Vth\| 1.09 V at ss_cold) holds the pair's drains near 0.5 V, so
       the pair is in triode above about 1.02 V (codes 24..31 at trim 15).
     - serious
     - pfet_01v8_lvt mirror (\|Vth\| 0.78 V), which keeps the drains near 0.8 V.
     - outbuf_tb pair VDS at 1.135 V; linearity and function at ss_cold
     - Met: the pair keeps 363 mV of VDS at ss_cold (``make outbuf_tb CORNER=ss_cold`` at
       commit 1dda17b). Function and INL are met at ss_cold on both runs.
   * - R10
     - A die is trimmed once on the tester. Re-trimming at each corner measures only
       quantisation and hides drift (A_top's gain falling from 60 to 50 dB moves the span
       about 1.5 %).
     - moderate
     - The code is picked at 1.8 V and 27 C on the same die and the error read at the corner.
       The re-trimmed error is printed too.
     - span at every corner with 10 samples
     - Met: -1.19..1.25 / -1.22..1.21 % over all corners, samples and targets.
   * - R11
     - res_high_po's third terminal floats without a vss port, so the core's LVS cannot
       match. n0 and rb were two ports for one net.
     - moderate
     - String ports vss, rt, rb, ctr and n1..n31, with every body terminal (dummies too) on
       vss.
     - core LVS in rigtap_core.toml
     - Met: LVS matches in the rigtap_core run (four dummies, all on vss).
   * - R12
     - Above 60 kHz the divider saw rb alone, so a change of rt reached rb only through RF
       (about 2.9 us at tt). A tester reading 2 us after each write saw every span about 4.5
       mV low and picked trim 4 (+2.04 %) for 360 mV, and start-up took 19.7 us at ss_hot.
     - serious
     - The fast divider is a capacitive copy of the whole string (CG to rt, 31/33 of CF), so
       rb follows rt inside the fast loop.
     - trim_step at 1.8 V and 27 C with the tt, ss and ff processes; startup with 1 us and 10
       us ramps at codes 0 and 31, trim 15
     - Met: V31 - V0 comes within 0.47 mV 0.32..0.57 / 0.32..0.57 us after a write (14.6 us
       at tt and 18.1 us at ss before). The 2 us readings of a sweep agree with settled ones
       within 0.01 mV and pick the same codes. Start-up takes 4.89..8.08 / 4.90..8.11 us
       (15.2 us at tt and 18.9 us at ss_hot before).
   * - R13
     - core_tb gave 18.75 ns at ss_hot against 20 on a core with no wire loads and a
       capacitor for the buffer input. Drawn wires add 1.5..3 ns, and the real buffer input
       returns gate charge through 3..5 kOhm of tree.
     - serious
     - Wire estimates and the real buffer as the load of core_tb and core_step, the string
       drawn as two columns with the tree between them, the tree's n gates about 4x wider.
     - core_tb with the real buffer and wire estimates at ss_hot and ss_cold; core_step on
       the extracted core at every corner
     - Met after a failure: with the real buffer the fall first took 29 to 31 ns (``make
       core_tb`` at commit dc6ea36 gives 29.2 and 30.0 ns). With the widened n gates core_tb
       gives 15.0 ns at ss_cold and 15.8 ns at ss_hot (``make core_tb`` at commit 1dda17b) and
       core_step 10.3..19.0 ns (R25). The margin is thin, since dacin is pushed back out of the
       1 mV band by up to 0.87 mV at ss_hot and the crossed corner ss_hot_rclow gives 18.2 ns
       (``make crossed`` at commit 1dda17b).
   * - R14
     - The tail keeps 110 mV at the 0.665 V floor at ss_cold with an ideal bias. With the
       real bias and V0 at 0.661 V, its VDS is about 117 mV against a VDsat of about 112 mV.
     - minor
     - None: the tail was not widened. BSIM's vdsat leaves 49 mV or more with mismatch, and a
       240/1 tail kept the same current loss and slowed the fall.
     - headroom at ss_cold, nominal and 10 samples: tail and pair VDS over vdsat, tail
       current against code 16
     - Met by BSIM's vdsat: tail margin 52.4..68.9 / 49.4..69.8 mV, pair 744..768 / 743..772
       mV, tail current at code 0 0.937..0.947 / 0.935..0.947 of its code-16 value. An EKV
       estimate of the saturation voltage leaves only about 4 mV.
   * - R15
     - After the step 0 -> 31 the output overshot its final value by 4.93 mV at ff_hot, trim
       15. Once the hump passes 5 mV, the settling time jumps to the hump's end.
     - serious
     - Refamp damped and reservoirs enlarged to 17 pF, the output buffer's mirror and second
       stage at L 0.5 um, and the hump printed with its own rows of 2.5 mV.
     - settle prints the hump at every corner and trim; settle_rise_hump and
       settle_fall_hump <= 2.5 mV
     - Met: rise hump 0.67..1.31 / 0.71..1.32 mV, fall hump 0.89..2.19 / 0.89..2.24 mV
       (ff_hot, trim 15, worst). The rest of the fall hump is the output buffer's own
       undershoot (design notes).
   * - R16
     - refbuf_loop ran at trim 15 and code 16 only, while the ladder's tap impedance and the
       string current change with trim and the tree's load with code.
     - minor
     - refbuf_loop and outbuf_loop take the worst over trims 0 and 15 and codes 0, 16 and 31.
     - refbuf_loop and outbuf_loop at every corner
     - Met, with every case printed: output buffer 73.7..83.6 / 73.7..83.7 deg, span loop
       80.7..93.8 / 80.6..93.8, centre loop 95.8..101.6 / 95.7..101.5.
   * - R17
     - out minus the selected tap is +4.0 mV at code 0 and +3.75 mV at code 31 (tt, trim 15),
       because the second stage's length (0.35 um) differs from the mirror's (1 um).
     - minor
     - Mirror 12/0.5 and second stage 120/0.5, at the same length and current density.
     - outbuf_tb prints the offset at every corner
     - Met: 1.5 mV or less at every corner (``make outbuf_tb`` at the five corners at commit
       1dda17b). The first-cut buffer gave 4.0 mV at tt and 7.4 mV at ff_hot (``make
       outbuf_tb`` at commit 4b1f70f).
   * - R18
     - AC from vdd to out at codes 0, 16 and 31, trim 15: -13.4..-16.8 dB at 1 MHz (tt,
       ss_hot), so 10 mV of 1 MHz ripple gives 2.19 mV at out. The reference side gives
       -14.4 dB and the output buffer -31.3 dB.
     - serious
     - Cascode (Ahuja) compensation in both reference amplifiers, with a damper on the second
       stage's gate; trimsel's inverters and selector wells on a local RC supply (800 kOhm, 5
       pF). The output buffer's cascode cut was built and set aside (R28).
     - psrr bench at every corner, codes 0, 16 and 31, trims 0 and 15; project rows of 40 dB
       at 100 kHz and 30 dB at 1 MHz
     - Met at 100 kHz, open at 1 MHz. CI at a2f0ff1: psrr_100khz 41.9..46.7 dB (row 40, before
       32.2..37.0), psrr_1mhz 20.9..24.7 dB (row 30, before 13.0..16.2), printed 10 kHz
       52.8..56.7 and 10 MHz 5.6..7.7 dB (the signed circuit's figures from ``python3 -m
       rigtap.job psrr`` at fd3406b). The core's one vdd pin carries its drivers' rail onto the
       tree's gates and its wells, 26..28 dB at 1 MHz by itself; a local core supply reached
       34.2 dB at ss_hot but pushed the rise hump over its 2.5 mV row. psrr_1mhz stays in
       signoff/pending with its three attempts (design notes, "The switches' supply coupling")
       until the 6-bit core's redraw gives the drivers and wells their own supplies.
   * - R19
     - .noise at 1 MHz, ss_hot, trim 15 gives 53.5 nV/rtHz at code 0 and 51.6 at code 1
       against 50, of which A_ctr's pair is 20.0 + 19.3 at code 0.
     - serious
     - Lower both refamps' input noise (R27).
     - noise bench at codes 0, 16 and 31 at every corner; rows of 50 nV/rtHz at codes 0 and
       31
     - Met. CI at a2f0ff1: noise at code 0 35.2..45.5 nV/rtHz and at code 31 25.3..32.8 (rows
       of 50 at every corner, worst of trims 0 and 15; before 39.7..53.5 and 28.5..41.9), code
       16 19.2..27.4. The aim of 40 at code 0 is missed at tt and the hot corners and stands in
       signoff/pending.
   * - R20
     - Every code carry overshoots by about 3 LSB: 15 -> 16 at trim 15 gives 41..49 mV and
       is within 5 mV after 24..39 ns. The bit drivers are equal while level 0 carries about
       10x the gate area of level 4, so the MSB level switches first.
     - moderate
     - Bit drivers sized per level, so that the levels switch together or the lower ones
       first.
     - glitch bench: peak, impulse and time to the band at the major carries, all bits on one
       edge and the lower bits 0.5 ns late
     - Measured, open. The glitch bench (printed rows ``glitch_*`` at every corner, trim 15,
       nominal devices, extracted core; ``bash .ci/run`` on a clean clone at eb0a202) gives
       at 15 -> 16 with every bit on one edge 41.7 / 49.4 / 50.7 / 41.2 / 48.1 mV of
       overshoot (tt / ss_cold / ss_hot / ff_cold / ff_hot), 467..878 mV ns and 23.8..39.6 ns
       to the 5 mV band; with the lower bits 0.5 ns late 55.4..65.9 mV, 688..1093 mV ns and
       32.6..47.5 ns; 7 -> 8 20.8..31.3 mV on one edge and 28.7..41.6 mV late. The rising
       carry has the larger peak at every corner. The impulse is the area of the output's
       distance from the band between its levels before and after the step (the datasheet,
       "Code carries"). The bit drivers are unchanged; the 6-bit mode's drivers sized per
       level are judged against these rows.
   * - R21
     - The VCO port's largest capacitance is not stated. At 2 pF the output buffer keeps 64.1
       deg at ff_hot but the fall hump grows to 14.8 mV (2.26 mV at 0.5 pF).
     - minor
     - State the largest port capacitance for which every row holds.
     - outbuf_loop and settle at that capacitance, recorded
     - Met: the rows hold with a port of up to 0.7 pF, stated in the datasheet. At 0.7 pF the
       fall hump at trim 15 is 2.09 mV at ff_hot and 1.22 mV at ff_cold (row 2.5 mV) and
       outbuf_loop gives 72.1 and 74.7 deg; at 0.85 pF the fall hump is 3.09 mV, at 1 pF 4.23
       mV, at 2 pF 14.1 mV (``python3 -m rigtap.job settle`` and ``outbuf_loop`` on scratch
       copies of fce9eae with the port changed).
   * - R22
     - The fault outbuf sink 1:1 makes the buffer limit-cycle, so the model bench stops at its
       buffer bench and gives no figure. No circuit fault moves a figure of the model.
     - serious
     - A planted fault whose model still runs (the sink at a quarter of its ratio, a
       reservoir left out, or the like), caught on a row.
     - the fault's run and the model bench with and without it, both recorded
     - Met. The fault outbuf sink quarter (XM7 at w=100) lets the model bench run and is
       caught on settle_fall_hump: 43..217 mV against 2.5 mV at every corner and both trims
       (0.89..2.24 mV without it). The model's fall slew drops from 14.5..30.3 to 6.9..16.4
       V/us, its tau grows from 1.6..4.1 to 8.5..12.4 ns and its worst of 992 from
       18.1..39.9 to 49.5..92.1 ns (``signoff sim`` model and settle at the five corners on
       copies of commit 1dda17b with and without the patch; design notes). The sign-off's
       fault check in the CI run caught it at 43.3..217 mV.
   * - R23
     - The review table was not in the doc/ folder where the specification names it, and it
       had no severity or fix column. Only the plan said why the IP has no logic run.
     - minor
     - This table, with the failing case, severity, fix or reason, test or run and result,
       and the reason for no logic run in the README.
     - the file as read
     - Met: this file as read, in the project's one documents folder. The README says that
       code and trim are static pins, so there is no Icarus reset test and no OpenROAD run.
   * - R24
     - core_step.sp picks the worse direction and the last excursion, headroom.sp the worse
       pair device, and model.py the worst of 992 transitions, all without a test.
     - moderate
     - Move each pick into rigtap/ and test it with unequal values in both orders.
     - ``make test`` (tests/test_worst.py)
     - Met. The decks write their records, and rigtap/ picks core_step's slower direction and
       last exit from the band, headroom's worse pair device and the model's slowest
       transition, each tested with unequal values in both orders and with missing or
       garbled input. headroom gives the same margins as before. The block benches in
       bench/blocks still pick in the control language; they run outside the sign-off and
       are not tested.
   * - R25
     - core_step drives the buffer's ib from an ideal 10 uA source, while the real bias gives
       the buffer's tail about 28 uA, not 40, and fu about 35 MHz at ss_cold.
     - moderate
     - core_step with the real bias cell. The bias delivers its design current, or the
       blocks are sized for what it delivers.
     - core_step at every corner; the tail current printed by headroom
     - Met for the bench; the current stays what the cell gives. core_step feeds the buffer
       from the real bias cell, and headroom prints the tail current (27.5..31.2 uA at code 16
       at ss_cold over ten samples, CI at a2f0ff1). A cascode-compensated buffer cut showed
       that more current makes core_settle worse, because the core alone is the slow part (25.4
       ns at ss_hot with an ideal follower in place of the buffer), so the signed buffer keeps
       the cell's current; core_settle 10.35..19.05 ns (CI at a2f0ff1, ss_cold 19.05).
   * - R26
     - rigtap.spice estimates the wires of dacin, rt, rb, ctr and out only, not the bias
       lines or vref.
     - minor
     - Wire estimates on ib_top, ib_ctr, ib_out and vref until the top is drawn.
     - the netlist as read
     - Met in the netlist as read at commit 1dda17b: ib_top 20 fF, ib_ctr 20 fF, ib_out 30 fF
       and vref 30 fF, in both whole runs above. Against the runs at e8e6211 without them,
       the results table moved in its third digit at most (settling by about 0.1 ns, the
       model rows by up to 0.06 %, the fall hump by 0.02 mV).
   * - R27
     - Gains at 1 MHz fitted to the measured noise give A_ctr 33, A_top 32 and the rest 27
       nV/rtHz at code 0. A_ctr at 4x area and 2x current gives 47.8..49.8, and a noiseless
       A_ctr still leaves 41.9.
     - serious
     - Lower both refamps' noise (about 35 at code 0). The selector pole stays 10x above
       A_top's fu with its larger input capacitance, and the span loop is shown again.
     - noise at codes 0, 16 and 31; refbuf_loop
     - Met. Both refamps' pairs are 192/1.5 at 30 uA a side (four times the area, twice the
       current). A second 2.4 pF speed-up capacitor beside trimsel's keeps the span loop at
       54.3..59.4 deg (CI at a2f0ff1, row 45); code 0 35.2..45.5 nV/rtHz.
   * - R28
     - The output buffer alone gives -31 dB at 1 MHz, about -28 dB at the low end of its fu
       spread. 2.2 mV of 1 MHz ripple is 55..80 ps in the phase-step loop, where a step is
       322 ps.
     - serious
     - Cascode compensation in outbuf in the same step, with outbuf_pm, settling and the
       model's tau signed again together.
     - psrr; outbuf_loop; settle; model rows
     - Open, with the reason measured. A cascode-compensated buffer gave 53..58 dB at 1 MHz
       alone (31 before), but moved core_settle in steps with its Miller capacitor and cascode
       bias (over 20 ns at ss_hot in five of its trials, 20.2..23.2 ns), kept 12..24 mV on its
       cascode at ss_cold and 37.8 dB at 100 kHz there, and gained only about 3 dB at 1 MHz in
       the whole circuit, which the core's coupling sets (design notes, "Output buffer: a
       cascode-compensated cut, set aside"). The buffer stays the signed one; outbuf_pm
       73.7..83.7 deg and the model rows (CI at a2f0ff1) are unchanged in kind.
   * - R29
     - With minimum-size level-0 gates in 6-bit mode, the tree adds about 2.9 kOhm and fails
       core_settle (20 ns allows tau 2.76 ns). The kick grows only about 2 %, so the hump
       must drop 1.84x for the 2.5 mV band.
     - serious
     - Level 0 sized like level 1 (about +1.5 kOhm, core_settle about 17.5 ns), the hump cut
       through the rb reservoir and A_ctr's recovery, the hump printed in both modes.
     - core_step; settle in both modes
     - Open for the 6-bit core. The hump half is met in 5-bit mode: settle_rise_hump and
       settle_fall_hump 0.48..0.81 and 0.51..1.22 mV at every corner and trims 0 and 15 (CI at
       a2f0ff1), against 1.32 and 2.24 before, within the printed 1.25 mV rows
       settle_rise_hump_125 and settle_fall_hump_125. Level 0's size and the 6-bit humps come
       with the 6-bit mode.
   * - R30
     - The only kind-analog lock is the core's, so the rows, DRC and LVS of the drawn leaves
       and top would run nowhere.
     - moderate
     - A kind-analog limits file for each drawn leaf and the top, written with the drawn
       macro. Until then they stand in pending.
     - signoff/pending as read
     - Open. signoff/pending holds layout_top (the top is not drawn) and layout_leaves (bias,
       refamp, trimsel, refbuf and outbuf are not drawn) until kind-analog limits exist for
       the drawn leaves and top.
   * - R31
     - With the real bias cell the output buffer's tail carries 27.8 uA at ss_cold, not 40,
       and core_settle has about 1 ns left (19.0 ns against 20). A level 0 sized like level
       1 in the 6-bit tree adds about 1.5 kOhm on 118 fF, +1.1 ns: about 20.1 ns.
     - serious
     - The output buffer gets its design tail current at ss_cold from the real bias cell, or
       is sized for what the cell gives, before the tree grows; or the tree's path comes
       down.
     - core_step at every corner after the reference amplifier's second cut and again with
       the 6-bit core; bias_tb and headroom print the tail current
     - Open for the 6-bit core. core_settle is 10.35..19.05 ns (CI at a2f0ff1; ss_cold 19.05).
       The core alone, with an ideal follower of 1 fF input in place of the buffer, needs 25.4
       ns at ss_hot and 22.95 ns at ss_cold: the row holds because the buffer gives back part
       of the charge it took from dacin 12 to 20 ns after the step, and more buffer current
       made it worse (design notes). The margin for the 6-bit tree has to come from the tree's
       path.
   * - R32
     - CI's CPU grows past its aim with the 6-bit mode: a clean-clone CI took about 21,000
       core-seconds (span 6700, linearity 6100, core_step 2100, settle 1600), every
       whole-circuit DC point is a cold start, and the span bench swept 16 trims at the
       corner where its rows read at most 4.
     - serious
     - The span bench reads at the corner only the trims its rows read (at most 8 points);
       core_step and settle take the largest step their bands need (200 ps and 0.5 ns); the
       core's configuration runs on one core beside the whole circuit's. The retrim figures,
       which need every trim at the corner, move to ``make datasheet`` (span_sweep).
     - the CPU per bench, summed from the run folders of CI's sign-off runs; the values of
       every row before and after
     - Met. ``bash .ci/run`` on a clean clone at commit 509046e took 1761 s and about 11,600
       core-seconds, 1164 of them in the planted faults (2731 s and about 21,000 at
       9fe668d): span 3091, linearity 4546, core_step 378, settle 268. At f43353a, with the
       same values, it took 1557 s and about 10,200 core-seconds. No row, sample or
       corner was dropped. The span figures are the same digit for digit, and every other
       figure stays within a tenth of its margin (design notes, "CI's CPU"). The 6-bit
       mode's longer runs are still to come on top.
       Reopened by the reference amplifier's second cut: ``bash .ci/run`` on a clean clone at
       commit a2f0ff1 took 3209 s and 21,183 core-seconds (linearity 9510, span 6296, faults
       1306), because every whole-circuit DC point now costs about 1.7 times as much. linearity
       at tt, trim 0, alone took 77.6 s, 45.9 s with the signed refamp and refbuf and 64.4 s
       with the signed trimsel: the megaohm filters on the amplifiers' sink gates and trimsel's
       local supply slow the solver's gmin stepping. The cut of the DC points goes with the
       benches' rework for two modes.
       The rework kept every figure (values-a2f0ff1.csv and values-eb0a202.csv in doc/runs
       differ only by the new glitch rows), so it changed no solver option; it cut the span
       bench, whose hot corners now take their cold twins' tester readings (the same process,
       sample and cells): ``bash .ci/run`` on a clean clone at commit eb0a202 took 2957 s and
       19,424 core-seconds, span 4534 against 5654 at aece1e5 and the new glitch bench 351.
       The runs that did not change took 10 % longer than at aece1e5 (machine load); at the
       same speed the total is about 17,600, 7 % under aece1e5's 18,853. Still open: CI is
       over its 30-minute aim, and the DC points' cost goes with the 6-bit mode, whose levels
       are signed anew (design notes, "CI after the benches' rework").

