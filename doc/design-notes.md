# Rigtap design notes

These notes keep every design failure met on Rigtap, with its cause and its fix, and the few
tables that the reviews ask for. They are ordered by block: the whole circuit, the bias,
the reference buffer, the tap tree with the string and bit drivers, the drawn core, the
output buffer, the model, the benches and tools, CI's CPU and the crossed corners. Each
failure is a subsection named after what failed, giving the figure and run that showed it,
its cause, its fix and the run that shows the result. Within a block the failures stand in
the order they were met, oldest first, with the design review's reference (R2, R13, ...)
where the review raised them. What is not a failure (a sizing note, a sweep, a table) is a
plain subsection under its block.

All figures come from ngspice 45 with the SKY130 continuous models. A block-bench figure
names its make target (`make NAME_tb CORNER=...`, a deck under `bench/blocks/` that
simulates schematics) and a commit. Figures of the blocks of the first cut were run at
commit 1dda17b; those of the reference amplifier's second cut name their own runs. A figure of an earlier state names the commit that recorded it, and the
commit whose rerun gives it again where one was found; otherwise the commit of the run is
not recorded. A whole-circuit figure names its bench in `signoff/rigtap.toml` and the corner
(run with `signoff sim signoff/rigtap.toml BENCH --corner ...`). Whole-circuit figures come
from the core's extracted layout, except in the subsections that open with "Schematic core
with wire estimates": there they come from the schematic core with wire estimates unless a
figure says otherwise.

## Departures from the plan

- The trim ladder, its selector and the trim bit drivers are a leaf block of their own,
  `trimsel`, instantiated in refbuf. The span loop's loop-gain bench opens the loop at
  A_top's output, and it needs refbuf's parts as separate instances to do so.
- A_ctr senses the string's centre below about 60 kHz and, above it, both string ends
  through a capacitive copy of the string (see "Full-scale fall took 78 ns at typical" and
  "Trim writes settled through the slow sense path (R12)", under "Reference buffer"). The
  plan had it sense ctr at every frequency.
- refbuf adds a 30 uA sink on rb, so that both refamps' output stages carry about the same
  current with one sizing.
- The output buffer's tail keeps 118 mV at the 0.665 V floor at ss_cold, not the 150 mV of
  the plan's headroom budget. It stays 50 mV or more above its vdsat with mismatch (see
  "Tail headroom at the floor was thin (R14)").
- The string is drawn as two columns with the tree between them, not one column, and every
  tree gate is drawn in fingers (see "Drawn core").
- The output buffer keeps its plain Miller compensation. The plan's cascode-compensated
  buffer was built and set aside: it moved core_settle in steps with its Miller capacitor
  and lost its cascode's headroom at ss_cold (see "Output buffer: a cascode-compensated cut,
  set aside").
- trimsel's bit inverters and selector wells sit on a local RC supply, for supply
  rejection (see "The switches' supply coupling (R18)").
- The model's tau comes from the output buffer's settling envelope after 10 mV steps that
  end at each full-scale level, driven through the tree's resistance at that level, not
  from one small step at mid-rail (see "The model settled up to 14 % fast (R2)").

## Whole circuit

A failure whose cause and fix sit in one block stands under that block; this section holds
the whole circuit's own failures, those of the top level, and the circuit's state after the
second cut of the reference amplifiers. The results of the last sign-off are the README's
Results, and the datasheet's Characteristics gives them as min, typ and max.

### Three weaknesses that no row saw (R18, R19, R29)
The signed circuit met every locked row, but the review measured three figures outside them.
Two new benches and new project rows in signoff/rigtap.toml now print them:

- psrr runs AC on the supply source at codes 0, 16 and 31 and trims 0 and 15, from the
  closed circuit of bench/loops.spice, and prints the worst rejection at 10 kHz, 100 kHz,
  1 MHz and 10 MHz. Rows: 40 dB or more at 100 kHz and 30 dB or more at 1 MHz at every
  corner; the other two are printed.
- noise also reads codes 0 and 31 at trims 0 and 15 after the locked code-16 point, and
  prints the worse trim of each code. Rows: 50 nV/rtHz at every corner, and printed aims of 40.
- settle's humps get printed rows of 1.25 mV, half the 6-bit mode's 2.5 mV band.
- headroom adds a code-31 slot and prints the least saturated of the buffer's pair and of
  both reference amplifiers' tails, pairs and cascodes at codes 0 and 31, the ends of the
  buffer's input range (trim 15, ss_cold, ten mismatch samples), each a row of 0 mV or
  more.

The figure of the locked code-16 row is unchanged by the new reads: 25.8888 nV/rtHz at tt
before and after, on the same circuit. The signed circuit on these benches (`python3 -m
rigtap.job psrr noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` at commit fd3406b,
extracted core, nominal devices):

| corner | psrr 10 kHz | 100 kHz | 1 MHz | 10 MHz (dB) | noise code 16 | code 0 | code 31 (nV/rtHz) |
|---|---|---|---|---|---|---|---|
| tt | 51.6 | 34.5 | 14.5 | 9.0 | 25.9 | 46.3 | 34.8 |
| ss_cold | 49.1 | 32.2 | 13.0 | 8.1 | 26.7 | 45.1 | 34.5 |
| ss_hot | 49.4 | 32.3 | 13.2 | 8.0 | 31.3 | 53.5 | 41.9 |
| ff_cold | 53.2 | 37.0 | 16.2 | 8.9 | 21.7 | 39.7 | 28.5 |
| ff_hot | 52.3 | 36.9 | 16.1 | 8.9 | 26.4 | 48.5 | 35.3 |

The worst case at 100 kHz and 1 MHz is code 16, trim 15. Code 0 misses 50 nV/rtHz at
ss_hot. The largest contributors at code 0 are A_ctr's pair devices (17.5 nV/rtHz each at
tt) and the top resistor of the trim ladder (11.3); at code 31 the trim ladder's top
resistors (12.2 each) and A_top's pair. The fixes are the reference amplifier's second cut
("The second cut: cascode compensation and a quieter pair (R18, R19, R27)", under
"Reference buffer") and the switches' local supply (next subsection).

### The switches' supply coupling (R18)
With the reference amplifiers' second cut, the reference side still gave only 26.9 dB of
supply rejection at 1 MHz (tt, worst code 16, the buffer on a clean supply; a scratch copy
of the psrr deck at 29bf167).

Cause: splitting the supply by superposition in scratch copies of the psrr deck showed why.
At 1 MHz the core's vdd pin alone reaches out at 26.0 to 28.5 dB at code 16 (tt, ss_hot,
ff_hot): the bit drivers' high rail sits on the on-NMOS gates of the tree, and the tree's
PMOS wells sit on vdd, both coupled into the taps and dacin. trimsel's vdd reaches codes 0
and 31 at 30.1 to 33.9 dB, through its trim-bit inverters and the selector's wells on
A_top's inverting input. The contributions come from scratch copies of the psrr deck at
f601833 (before) and cafba32 (both local supplies), and the whole-circuit figures of the
three core-supply attempts from `signoff sim` psrr and settle runs at 11f9505 (the
100 kOhm / 40 pF supply) and scratch copies of it.

- Fix in trimsel: its inverters and selector wells now sit on a local supply, 800 kOhm and
  5 pF (2,500 um2 of MIM), a pole near 40 kHz. The block draws no static current, so the
  resistor drops only leakage (70 mV at ff_hot). Its coupling at 1 MHz went from 30.1..33.9
  dB to 60.3..60.7 dB. A trim write takes about 0.15 pC of gate charge, a 30 mV droop. With
  the second cut the worst trim write settles in 0.53 to 1.02 us (CI at a2f0ff1; 0.32 to
  0.58 us before), within the 2 us that the tester waits. A first sizing for 0.5 pC (10 pF)
  was twice the area it needs.
- Set aside for the core: the same for the core's vdd pin, at the top level, was tried
  with four filters and is not in the design (the last two are two of the three attempts
  that signoff/pending records for the 1 MHz row; the third is the cascode-compensated
  circuit). The core cannot change here, and its one vdd pin
  feeds both the bit drivers and the wells, so a code step's gate charge (2 to 2.3 pC full
  scale) comes from the filter's capacitor, and its droop steps the wells and kicks rt and
  rb. 100 kOhm with 20 pF pushed the rt kick to 7.3 mV and the rise at ff_hot from 14.1 to
  25.0 ns; 200 kOhm dropped the core's leakage (0.8 uA at ff_hot) by 156 mV; 100 kOhm with
  40 pF (20,000 um2) reached 34.2 dB at 1 MHz at ss_hot in the whole circuit (with the
  cascode-compensated buffer of the time), and 20 kOhm with 40 pF 34.1 dB, but both raised
  the rise hump at ff_hot, trim 15, to 2.76 and 2.66 mV, over the 2.5 mV row, where the
  same circuit without the filter gave 1.47 mV. The filter also sags under fast code steps
  (0.37 V over the function bench's count at tt).

Result: the 1 MHz row stays pending until the core's drivers and wells get their own
supplies, which the 6-bit core's redraw can give.

### The fall hump crossed its row with a VCO port over 0.7 pF (R21)
The fall hump grows quickly with the VCO port's capacitance, because the buffer's own
undershoot after the fall grows with its load. At trim 15, scratch copies of commit fce9eae
with the port changed (`python3 -m rigtap.job settle` and `outbuf_loop`) gave:

| port | fall hump ff_hot | fall hump ff_cold | outbuf_loop ff_hot / ff_cold |
|---|---|---|---|
| 0.5 pF (the benches) | 1.14 mV | 1.22 mV | 73.7 / 76.3 deg |
| 0.7 pF | 2.09 mV | 1.22 mV | 72.1 / 74.7 deg |
| 0.85 pF | 3.09 mV | 1.86 mV | - |
| 1 pF | 4.23 mV | - | 70.0 deg (ff_hot) |
| 1.5 pF | 8.81 mV | - | 66.7 deg (ff_hot) |
| 2 pF | 14.1 mV | - | 63.9 deg (ff_hot) |

Every row holds up to 0.7 pF, and the datasheet states that. The rise hump and the settling
times barely move up to 1 pF.

### The second cut as signed
`bash .ci/run` on a clean clone at commit a2f0ff1 (extracted core) ended SIGNOFF OPEN for
the whole circuit, with only the pending rows failing, and SIGNOFF PASS for the core. Its
figures by corner are the README's Results. Against the signed circuit:

| figure | signed circuit | second cut |
|---|---|---|
| supply rejection at 100 kHz (dB, worst) | 32.2..37.0 | 41.9..46.7 |
| supply rejection at 1 MHz (dB, worst) | 13.0..16.2 | 20.9..24.7 |
| noise at 1 MHz, code 0 (nV/rtHz) | 39.7..53.5 | 35.2..45.5 |
| noise at 1 MHz, code 31 (nV/rtHz) | 28.5..41.9 | 25.3..32.8 |
| noise at 1 MHz, code 16 (nV/rtHz) | 21.7..31.3 | 19.2..27.4 |
| rise hump / fall hump (mV) | 0.71..1.32 / 0.89..2.24 | 0.48..0.81 / 0.51..1.22 |
| span loop / centre loop margin (deg) | 80.6..93.8 / 95.7..102 | 54.3..59.4 / 60.4..64.0 |
| settle rise / fall (ns) | 13.0..30.1 / 15.5..40.5 | 12.8..30.3 / 15.5..41.0 |
| trim write settling (us) | 0.32..0.58 | 0.53..1.02 |
| power at tt (mW) | 0.831 | 1.009 |
| core_settle (ns) | 10.35..19.05 | 10.35..19.05 |

The signed circuit's figures come from the CI runs at 9fe668d and 509046e and from
`python3 -m rigtap.job psrr noise` at fd3406b for the benches that it did not have. The span
loop keeps less margin than before, because the damper and the larger pair slow A_top, but
stays over the 45 degree row at every corner, trim and code. The output buffer and the core
are the signed ones, so outbuf_pm and core_settle are unchanged.

## Bias

### The start-up pull-up tripled the bias current
The bias start-up first used a weak pull-up (pfet gate to vss, W 0.42 L 20). It drew
0.5 uA and injected 1.4 uA into the core, tripling the bias current. pfet_01v8 at W 0.42
L 20 also has no valid model bin at ss (BSIM4 fatal, Pclm < 0).

Fix: the pull-up is now a tiny mirror copy (L 15) with a MIM from the start-up node to vdd
for the ramp. Recorded at commit 4b1f70f with make bias_tb (the commit of the run is not
recorded).

### Leakage starts the bias without its start-up device at ff_hot
Schematic core with wire estimates.

Without its start-up device (the planted fault) the bias stays off at tt, ss_cold, ss_hot
and ff_cold, but at ff_hot leakage starts it anyway (13.6 us). The planted fault is caught
at four corners.

## Reference buffer

refbuf holds the two reference amplifiers (refamp: A_top drives the string top, A_ctr its
bottom), trimsel (the trim ladder, its selector and the trim bit drivers), the reservoirs on
rt and rb and A_ctr's centre sense.

### Reference amplifier

#### Loop gain was only 48 dB
Loop gain was only 48 dB, and rt and rb were off by 1.4 and 2.0 mV (1 % of span).

Fix: the pair went to L 1.5 um and the mirror and second stage to L 2 um. Recorded at commit
4b1f70f (the bench and the commit of the run are not recorded).

#### One refamp sizing left about 1 mV of systematic offset
With one refamp sizing, A_top's output stage carried 83 uA and A_ctr's 47 uA (the string
current is sourced by one and sunk by the other), so one of them always had about 1 mV of
systematic offset.

Fix: the refamp's own sink was cut to 40 uA and a 30 uA sink on rb was added in refbuf, so
both carry about 60 uA (rb error 0.34 mV at tt). The rb error comes from make refbuf_tb
CORNER=tt at trim 15, recorded at commit 4b1f70f, and a rerun at that commit gives the
same. The bench of the two currents is not recorded.

#### A 2.6 kOhm nulling resistor left 33 to 47 degrees
A nulling resistor of 2.6 kOhm left 33 to 47 degrees, because the reservoir pole sits near
10 MHz.

Fix: at about 7.2 kOhm its zero lands on that pole. Recorded at commit 4b1f70f with make
refbuf_loop_tb (the commit of the run is not recorded).

#### The copy of the string made rb repeat every kick on rt (R15)
Schematic core with wire estimates.

After the R12 change alone ("Trim writes settled through the slow sense path (R12)"), the
fall's recovery hump at ff_hot, trim 15, grew from 4.27 to 6.25 mV (settle bench).

Cause: because the servo holds (31 rt + 33 rb)/64, the tree's 9 mV kick on rt pushed rb
about 8 mV the other way. A clean 60 fC pulse on rt also showed that both reference loops
overshot by about 28 % even at 54 degrees. The refamp's second stage (32/2, 0.35 pF of gate)
with the nulling resistor put a third pole near the unity-gain frequency. Larger reservoirs
alone lowered the margin (41 degrees at 13.5 pF), and a larger Cc or Rz alone helped little.
A 32/0.5 second stage was tried first and moved rb by 3 to 5 mV.

Fix: the refamp now has its second stage at 64/1 with a 16/1 mirror (the same length and
current density, so no systematic offset), a nulling resistor of about 10 kOhm and a 6.4 pF
Miller capacitor, and the reservoirs are 92 x 92 um (about 17 pF at tt).

Result: the pulse now overshoots by 13 % on rt and 9 % on rb, the span loop has 80.6 degrees
or more and the centre loop 96 degrees or more at ff_hot over trims 0 and 15 and codes 0, 16
and 31 (refbuf_loop), and the kick at tt is 3.8 mV on rb and 4.0 mV on rt (make refbuf_tb
CORNER=tt at commit 1dda17b, and 8.3 and 10.2 mV at commit 4b1f70f). The pulse figures, the
41 degrees and the 32/0.5 trial were recorded at commit 6c059c2 (the bench and the commit of
the run are not recorded). The rest of the fall's hump was the output buffer's own ("The
fall hump at the ff corners was the buffer's own undershoot (R15)", under "Output buffer").

#### The second cut: cascode compensation and a quieter pair (R18, R19, R27)
The second cut answers the supply rejection and end-code noise of "Three weaknesses that no
row saw (R18, R19, R29)". The refamp's Miller capacitor (8 pF) now returns its current
through a common-gate NMOS (XMC1B) into the pair's drain, so above the dominant pole the
PMOS second stage's gate rides on its mirror, that is on vdd. The pair is 192/1.5, four
times the old area, at 30 uA a side, twice the old current. The cascode gate sits one narrow
diode (XMRC) above the tail, about 1.11 V at ss_cold, which leaves the pair about 0.2 V of
VDS at every corner. CG needs no new match: A_ctr's input sits at the servo's virtual
ground, and a scratch AC run gives ctr/rt within 6e-5 at 100 kHz with the old width.

The figures of this subsection and of the six failures after it come from `signoff sim
signoff/rigtap.toml` runs of the whole circuit (extracted core, nominal devices) at the
first cut, commit 29bf167, and at the damped cut, 66e78d7, or from scratch copies of them
with the one change named, and from `make refamp_tb` where a block bench is named.

#### A resistor-replica cascode gate let noise and ripple in
The cascode gate was first a resistor replica (22 kOhm from a 10 uA copy). At about
31 kOhm the current source's noise and the bias cell's supply ripple reached the input
through the Miller capacitor: 6.5 nV/rtHz more in the amplifier and 33 dB instead of 44 dB
of rejection at rt.

Fix: a diode to the tail holds the gate at about 9 kOhm.

#### Cascodes at the pair's current left 40.7 degrees at ss_cold
With cascodes no stronger than the pair, the loop gain above the gm/Cc zero stays near
0 dB, and the span loop crossed near 30 MHz with 40.7 degrees at ss_cold (block bench).
Extra current through the cascode fixed the margin but its current source added noise
(59.1 nV/rtHz at code 0).

Fix: cascodes of 192/0.5 at the pair's own current, in deep weak inversion, give the most
gm without it.

#### A 96/3 pair gave 58.0 nV/rtHz at code 0
A first pair of 96/3 sat in moderate inversion and gave 58.0 nV/rtHz at code 0 (ss_hot).
The pair is now 192/1.5 (above).

#### The inner loop rang: fall hump 8.29 mV at ff_hot
The first whole-circuit run of this amplifier left a fall hump of 8.29 mV and a rise hump
of 4.61 mV at ff_hot, trim 15 (2.24 and 1.31 mV before).

Cause: the inner loop (out, Miller capacitor, cascode source, d2, second stage, reservoir)
has about 20 degrees, because the Miller current reaches d2 only through the cascode's
source (a pole near 15 MHz), and rb rang at about 29 MHz after the tree's kick.

Fix: a damper from d2 to vdd (4 kOhm in series with 18 pF) flattens that loop's gain above
about 2 MHz. Its capacitor goes to vdd, so d2 still follows the supply.

Tried and left: smaller dampers (9 or 12 pF, or 6 kOhm with 9 pF) left 1.3 to 2.6 mV, a
plain 2 pF capacitor moved the inner crossing onto the outer one, a nulling resistor in
series with the Miller capacitor added a pole, and an isolation resistor between amplifier
and reservoir (100 to 1200 Ohm) left the outer loop underdamped with a 4.6 mV hump.

#### The damper cut the span loop to 37.9 degrees at ff_hot
The damper cut the span loop's margin to 37.9 degrees at ff_hot, because the larger pair's
gate sits on the trim tap.

Fix: a second speed-up capacitor of 2.4 pF from rt to the tap, beside trimsel's 0.8 pF,
brings it back to 54.5 degrees.

#### The damper let the bias cell's noise reach code 0
The damper also lowers the loop gain at 1 MHz, so the bias cell's noise through the
amplifiers' sinks and refbuf's rb sink reached code 0 (53.2 nV/rtHz at ss_hot).

Fix: their gates now sit behind RC filters (0.5 MOhm with 4 pF).

### Trim selector and ladder

trimsel's local supply (800 kOhm, 5 pF) stands with the failure it fixed, "The switches'
supply coupling (R18)" under "Whole circuit".

#### A_top had 23 to 26 degrees of phase margin
A_top had 23 to 26 degrees of phase margin. The fifteen on selector gates hang about 600 fF
on the tap node, which has about 24 kOhm behind it, a pole near 10 MHz.

Fix: the gates were shrunk to n 1/0.15 and p 4/0.35, and a 0.8 pF MIM from rt to the
selected tap makes the divider capacitive at high frequency.

Result: the selector's phase lag at A_top's unity-gain frequency is now 5.7 degrees or less
at every corner (refbuf_loop_tb). The margins and the lag come from make refbuf_loop_tb,
recorded at commit 4b1f70f (the commit of the run is not recorded). A rerun at 4b1f70f
gives a lag of up to 6.3 degrees (ff_hot, trim 0), and after the refamp change for R15 make
refbuf_loop_tb at commit 1dda17b gives 3.8 degrees or less at every corner.

#### On-resistance of one trim-selector gate at ss_cold
One trim-selector gate, n 1/0.15 and p 4/0.35, at ss_cold (1.62 V, -20 C) (make
refbuf_ron_tb CORNER=ss_cold at commit 1dda17b; the bench is now named trimsel_ron_tb):

| voltage (V) | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 |
|---|---|---|---|---|---|---|---|
| on-resistance (kOhm) | 2.61 | 4.80 | 8.16 | 5.67 | 3.60 | 2.60 | 2.05 |

The selected path always sits at VREF, where four gates give about 23 kOhm.

### Reservoirs and centre sense

#### The tree's kick was 11.3 mV with 5.6 pF reservoirs
The kick from the tree was 11.3 mV with 5.6 pF reservoirs.

Fix: they are now 58 x 58 um (6.8 pF at tt), and the kick is 8.3 mV on rb and 10.2 mV on rt
(refbuf_tb, tt). Both kicks come from make refbuf_tb CORNER=tt, recorded at commit 4b1f70f.
The commit of the 11.3 mV run is not recorded, and a rerun at 4b1f70f gives 8.3 and
10.2 mV. The reservoirs later grew to 92 x 92 um for R15 ("The copy of the string made rb
repeat every kick on rt (R15)").

#### Full-scale fall took 78 ns at typical
Schematic core with wire estimates.

The first assembled circuit settled in 54 ns rising and 78 ns falling at tt, trim 15
(settle bench), against 19 and 34 ns for the output buffer alone (make outbuf_tb CORNER=tt,
recorded at commit 4b1f70f, and a rerun at that commit gives 19.0 and 33.6 ns). The centre
loop showed 45.8 degrees of phase margin in the whole circuit (refbuf_loop, tt) against 70
degrees on the block bench (make refbuf_loop_tb CORNER=tt, recorded at commit 4b1f70f, and
a rerun at commit 31c1818, before this fix, gives 70.5 degrees at trim 15).

Cause: saving rb, rt, ctr and dacin showed it. A full-scale code step reconnects every node
of the tap tree to a tap far from its old one, and that charge lands on the string: ctr
dipped 26 mV on the rise and rose 20 mV on the fall. The centre servo (A_ctr, 5.6 MHz) took
this as a real error and moved rb by up to 22 mV, which reached code 0 one to one. The
margin fell because the tree's capacitance on every tap puts the string's distributed RC
inside the loop.

Fix: A_ctr now senses ctr through 0.5 MOhm of res_high_po, and rb through a capacitive
divider (3 pF from rb, 2.6 pF to vss) with the string's ratio of 16.5/32. Below about
60 kHz the servo still holds ctr at VREF; above it the loop sees rb alone with the same
feedback factor, so its gain is flat and the string is out of the loop.

Result: at tt, trim 15, the settle bench now gives 20.8 ns rising and 27.4 ns falling, and
the centre loop has 64.5 degrees. At ss_cold the settle bench gives 29.0 and 38.9 ns, at
ff_hot 14.6 and 21.5 ns (trim 15).

#### Output noise rose from 22 to 31 nV/rtHz with that fix
Schematic core with wire estimates.

The noise bench gives 31.3 nV/rtHz at tt (22.4 before) and 38.7 at ss_hot, against the
specification's 50.

Cause: because the servo no longer holds ctr at 1 MHz, the noise of the span amplifier, its
ladder and the string reaches code 16 through the string's midpoint. The largest
contributors at tt are the trim ladder (13.2 nV/rtHz, all its resistors), the string (12.3),
A_ctr's input pair (9.0 and 8.7) and A_top (8.9).

No fix: the centre-sense change stays, because settling was the tighter figure. If noise
must come down later, a capacitive divider across the ladder, as done for ctr, filters the
ladder's thermal noise above a few hundred kHz. The R12 change (next) took ss_hot from 38.7
to 31.7 nV/rtHz.

#### Trim writes settled through the slow sense path (R12)
Schematic core with wire estimates.

With rb sensed alone above 60 kHz, a change of rt reached rb only through the 0.5 MOhm path,
about 3 us. A copy of the trim-step bench with a 24 us window showed V31 - V0 needing
14.6 us (tt) and 18.1 us (ss) to come within 0.47 mV after a trim write 0 -> 15, and a
tester's sweep read 2 us after each write came out about 4.7 mV low. At power-up the new
start-up bench (1 us ramp, code 0, trim 15) gave 15.2 us at tt and 18.9 us at ss_hot.

Fix: the fast divider is now a capacitive copy of the whole string: CF (3 pF) from the
sense node to rb and CG to rt, in the ratio 33 to 31, so above 60 kHz A_ctr holds
(31 rt + 33 rb)/64, the centre tap's own level, and rb follows rt inside the fast loop. CG
keeps CF's length and takes a width set with the model's 0.15 um edge growth, which holds
the ratio within 0.03 % over the capacitor corners.

Result: the trim_step bench now gives 0.44 us (tt), 0.58 us (ss) and 0.32 us (ff) for the
0 -> 15 write, and the 2 us readings agree with settled ones within 0.01 mV. Start-up takes
6.3 to 8.0 us over the five corners. One side effect is welcome: at 1 MHz the centre now
follows the span amplifier as the string does, so the ladder, A_top and string noise no
longer reach code 16, and the noise bench went from 38.7 to 31.7 nV/rtHz at ss_hot. The
side effect that was not welcome is "The copy of the string made rb repeat every kick on rt
(R15)", under "Reference amplifier".

## Tap tree, string and bit drivers

### The first tree settled in 22 ns at ss_cold
The first tree (all levels 7/17.5 um) settled in 22 ns at ss_cold in the core step
(core_tb). The upper tree nodes swing most, and their charge sags the string.

Fix: a smaller tree, tapered only gently toward dacin, gives 16.4 ns. A wider dacin level
made it slower (20 ns). Sizes tuned at ss_cold gave 20.3 ns at ss_hot, and the tree was
retuned there (18.75 ns). All five figures come from make core_tb, recorded at commit
4b1f70f. Only the last has a known commit: a rerun at 4b1f70f gives 18.75 ns at ss_hot.
The n gates were widened later for R13 ("core_settle failed with the real buffer on dacin
(R13)", under "Drawn core").

### On-resistance of the tap-tree path at ss_cold
Whole tap-tree path, five gates, at ss_cold (1.62 V, -20 C), with the first tree, before the
n gates were widened for R13 (make ron_tb CORNER=ss_cold, recorded at commit 4b1f70f; the bench is now named
taptree_ron_tb; code 16; codes 0, 15 and 31 agree within a few ohm):

| tap voltage (V) | 0.60 | 0.70 | 0.80 | 0.85 | 0.90 | 1.00 | 1.10 | 1.20 |
|---|---|---|---|---|---|---|---|---|
| path resistance (kOhm) | 2.26 | 3.83 | 8.01 | 9.53 | 8.57 | 5.62 | 4.06 | 3.20 |

The worst is 9.53 kOhm at 0.85 V, against the plan's 10 kOhm, and a rerun of make ron_tb
CORNER=ss_cold at 4b1f70f gives it again. The bench prints only its worst point, so the
commit of the run behind the other points is not recorded. With the widened n gates, make
ron_tb CORNER=ss_cold at commit 1dda17b gives 6.89 kOhm at 0.925 V (code 31) as the worst
over codes 0, 15, 16 and 31.

### Every code carry overshoots by about 3 LSB (R20)
The design review measured a glitch at every code carry that no bench printed. The glitch
bench (bench/glitch.sp, rigtap/glitch.py) now prints it at every corner, trim 15, nominal
devices, extracted core: the code steps 15 -> 16 -> 15 and 7 -> 8 -> 7, once with every bit
on one edge and once with the bits below the carry's bit 0.5 ns late, one 300 ns slot a
code (`signoff sim signoff/rigtap.toml glitch --corner C --samples 0` at commit 8f7124b;
the CI run at eb0a202 gives the same figures, which the README's Results lists by
corner as the rows glitch_*). At 15 -> 16 with every bit on one edge the output overshoots
by 41.2..50.7 mV (about 3 LSB; 41.7 at tt), 467..878 mV ns, and enters the 5 mV band after
23.8..39.6 ns; with the lower bits 0.5 ns late by 55.4..65.9 mV, 688..1093 mV ns, 32.6..47.5
ns. 7 -> 8 overshoots by 20.8..31.3 mV on one edge and 28.7..41.6 mV late.

Cause: the bit drivers are equal at every level of the tree while level 0 drives about ten
times the gate area of level 4, so the MSB level switches first and dacin heads for the far
end (15 -> 16 passes near code 31, 16 -> 15 near code 0). Late lower bits leave the wrong
code in place longer. The peak is largest on the rising carry at every corner; with late
lower bits, 16 -> 15 settles last at every corner and has the larger impulse at three of the
five (the post's "worse:" lines in the CI run at eb0a202). At ss_cold,
8 -> 7 with late lower bits overshoots only 4.6 mV: there the late lower bits and bit 3
nearly cancel.

Fix: none in this circuit. The rows are printed with no limit, and the 6-bit tree's bit
drivers, sized per level so that the levels switch together or the lower ones first, are
judged against them. The impulse is defined as the area of the output's distance from the
band between its levels before and after the step, so a clean step adds nothing; the design
review's 620 / 906 / 510 mV ns took the area of |out - final| from the edge and reads about
5 % higher.

Checks of the bench: with 500 ns slots instead of 300 the tt figures moved by 0.07 mV
(peak), 8.3 mV ns and 0.3 ns at most, and out is within 0.1 mV of its final level at each
slot's end (the reference's hump after a carry peaks at 0.2..0.35 mV near 150 ns). A largest
time step of 0.25 ns instead of 0.5 ns moved the worst peak at ff_hot by 0.16 mV and any
peak by 0.56 mV at most; the bench keeps 0.5 ns.

## Drawn core

layout/core.py draws the string, the tap tree and the bit drivers as one cell, core, from
unit devices that the kit's Magic generators write (layout/devices.tcl); the script places
and wires them. The core is 105.67 x 94.05 um (9938 um2). Each string column holds 34 units
(a dummy at each end) inside the kit's guard ring, the tree's levels 0 to 4 sit between the
two columns, mirrored, and dacin is one short bar between the halves. The second column sits
two unit pitches lower, so that both tree halves use the same rows. The bit drivers sit at
the tree's foot under a met3 control bus. Every tap line of a half has the same length
except rb and n16, and ctr is at the fold between units 31 and 32.

### core_settle failed with the real buffer on dacin (R13)
With the real output buffer as the load (a follower into 2.5 pF) and wire estimates on the
upper tree nets, core_tb gave 29.2 ns falling at ss_cold and 30.0 ns at ss_hot (make
core_tb, recorded at commit 6c059c2, and a rerun at commit dc6ea36 gives the same); on the
extracted core the worst direction was 21.0 to 30.6 ns over the corners, against the locked
20 ns.

Cause: while the buffer's output slews down, its input pair draws current from dacin, and
at code 0 that current flows through about 3 kOhm of tree where only the n gates conduct.
dacin sat 3.4 mV below its final value until the output had settled.

Fix: the n gates are now 15, 17.5, 20, 22.5 and 26 um at levels 0 to 4 (eight fingers at
level 0, four elsewhere), and core_step on the extracted core gave 12.1 to 16.8 ns (ss_hot
worst) in a run of signoff/rigtap_core.toml before the output buffer's R17 change. Wider p
gates too (x3.5) made the rise 41 to 47 ns, since their charge lands on the string taps; n
gates x2 gave 25.4 ns, and x3 and x3.5 still left the band at ss_hot (23.4 and 22.3 ns).
These trials were recorded at commit 6c059c2 (the bench and the commit of the run are not
recorded). The tap pitch of 3.78 um forces fingers at every level, and the schematic
carries the same fingers and junction areas.

Price: a larger kick (make core_tb CORNER=ss_cold: 15.6 mV on rb at commit 1dda17b, and
7.9 mV in a rerun at commit dc6ea36) and dacin's capacitance, now about 118.1 fF at tt
against the plan's 120 fF: 63.9 fF of tree devices and wiring (an AC run on the extracted
core at tt), 44.2 fF of buffer input (make outbuf_tb CORNER=tt at commit 1dda17b) and the
10 fF wire estimate to the buffer. The 118.6 fF and 44.7 fF recorded at commit 6c059c2 were
for the first-cut output buffer, which a rerun of make outbuf_tb CORNER=tt at commit
e3b66f3 gives again. The margin is thin: at ss_hot dacin re-enters the 1 mV band and is
pushed out again by up to 0.87 mV while the buffer's output moves.

### Magic's generator contacts short gates at alternate ends
Magic's generator interleaves the gate contacts of multi-finger devices with L under
0.26 um at top and bottom, so the n gates are wired at both ends.

### A Magic cell saved under a path is named after the path
Saving a Magic cell under a path names the cell after the path; the generator script only
writes GDS.

### Coordinates off the 5 nm grid broke the licon spacing
Coordinates fell off the 5 nm grid, and licon spacing failed after snapping: every
coordinate is snapped and each contact row starts on the grid.

### The extracted core made the whole-circuit benches four times slower
Magic extracts every drawn finger as a transistor of its own, so the extracted core has
584 tree transistors where the schematic has 124 devices with nf. The whole-circuit benches
on it took about four times as long as on the schematic (linearity at tt 125 s against
29 s), and a first whole run was on its way past an hour.

Fix: `make extract` now merges the fingers of each transistor in Magic's netlist into one
device with nf, the summed width and each net's summed junction area and perimeter
(`rigtap/fingers.py`), and the whole-circuit configuration simulates that netlist. Every
wiring capacitor stays.

Result: on the linearity deck at tt the merged netlist gives the same 32 levels within
3 uV and runs 3.4 times faster. The core's own row (core_settle) still runs on Magic's
netlist as extracted.

### dacin's total capacitance has no bench of its own
An AC current probe on dacin in core_step, with the string ends held as AC ground, read
277 fF at code 0 and 415 fF at code 31 at tt: it sees the tree's nets behind the closed
switches and the string taps as well as dacin. With the reference buffer's 200 Ohm and
reservoirs in place the figure fell with frequency, 2571 fF at 1 MHz, 329 fF at 1 GHz,
110 fF at 1 THz, with no plateau, so no frequency isolates dacin's own net, and the probe
was left out. `make extract` prints dacin's extracted wiring (15.2 fF) and the core's
(1181 fF); the device part stays the one-off figure of "core_settle failed with the real
buffer on dacin (R13)".

### core_step fed the output buffer from an ideal bias (R25)
core_step fed the output buffer from an ideal 10 uA source, which gives the tail its
designed 40 uA at every corner. With the real bias cell (and the reference amplifiers' bias
diodes on its other two outputs) the tail carries 27.8 uA at ss_cold, 37.5 uA at tt and
51.4 uA at ff_hot, as core_step now prints.

Result: core_settle at ss_cold, where the rise is now the slower direction, went from 15.5
to 19.0 ns against the locked 20 ns. The other corners stayed or became faster, ff_hot most
(12.6 to 10.3 ns, with 51 uA in the tail). These figures come from `signoff sim
signoff/rigtap_core.toml core_step` at the five corners, commit e227136, on the extracted
core. The row still holds, with about 1 ns to spare at ss_cold. The bias cell's spread is
left for the reference amplifier's second cut, which sizes the blocks for the current that
the cell delivers.

## Output buffer

### The first sizing had 53.8 degrees at the ff corners
The first sizing (pair 40/0.25, Cc 1 pF, nulling resistor about 0.8 kOhm) gave 53.8 degrees
at ff_cold and ff_hot (outbuf_loop_tb).

Fix: the nulling resistor was raised to about 1.7 kOhm, which gives 64.6 to 79.2 degrees
over the five corners. Both figures come from make outbuf_loop_tb, recorded at commit
4b1f70f. The commit of the 53.8 degrees run is not recorded, and a rerun at 4b1f70f gives
64.6 to 79.2 degrees.

### The tail had 88 mV at the floor at ss_cold
At ss_cold and the 0.665 V floor the tail had only 88 mV and lost 11 % of its current. The
LVT pair needs 0.55 to 0.59 V of VGS at useful current there, not the 0.47 to 0.5 V the
plan assumed.

Fix: a wider pair (60/0.35) raised the tail's headroom to 110 mV (6 % current loss). The
plan's 150 mV is not reached. Both figures come from make outbuf_tb CORNER=ss_cold,
recorded at commit 4b1f70f. The commit of the 88 mV run is not recorded, and a rerun at
4b1f70f gives 110 mV.

### A 10/2 mirror load put a pole near fu
A 10/2 mirror load, tried for noise, put a pole near fu (53.7 degrees at ff_cold) and left
saturation during the falling slew. The load went back to 12/1. Recorded at commit 4b1f70f
with make outbuf_loop_tb CORNER=ff_cold (the commit of the run is not recorded).

### The falling edge was slower than the rising one
The 400/1 sink's gate-drain capacitance couples the output swing into the shared bias node,
so tail and sink currents dropped during the fall.

Fix: a 2 pF MIM on the bias node cut the fall at ss_cold from 38 to 28 ns (make outbuf_tb
CORNER=ss_cold, recorded at commit 4b1f70f, the commit of the run is not recorded). A rerun
at 4b1f70f, after the noise change below, gives 29.0 ns.

### Noise was 15.0 nV/rtHz at ss_hot
Noise was 15.0 nV/rtHz at ss_hot.

Fix: the tail went from 30 to 40 uA and Cc from 1 to 1.33 pF (same fu and slew rate):
13.0 nV/rtHz. Both figures come from make outbuf_tb CORNER=ss_hot, recorded at commit
4b1f70f. The commit of the 15.0 nV/rtHz run is not recorded, and a rerun at 4b1f70f gives
13.0 nV/rtHz.

### The fall hump at the ff corners was the buffer's own undershoot (R15)
With the reference repaired ("The copy of the string made rb repeat every kick on rt
(R15)"), the fall's hump at the ff corners was still 3.8 to 3.9 mV on the schematic core
(trim 15), and nearly all of it was out minus dacin: the buffer's own undershoot after its
falling slew. The old reference's slow recovery had hidden part of it.

Result: with the output buffer of "The output buffer's offset was +7.4 mV at ff_hot (R17)"
the hump fell to 3.12 mV at ff_hot on the schematic core, and on the extracted core it is
2.27 mV at ff_hot and 1.98 mV at ff_cold (settle, trim 15), inside the project's own limit
of 2.5 mV.

### The output buffer's offset was +7.4 mV at ff_hot (R17)
Schematic core with wire estimates.

The second stage (50/0.35) and the mirror (12/1) differed in length, which left +4.0 mV at
tt and +7.4 mV at ff_hot at the 0.665 V floor (make outbuf_tb, recorded at commit 6c059c2,
and a rerun at commit 4b1f70f gives 4.0 and 7.4 mV). Three sizings failed (the block's
figures from make outbuf_tb and make outbuf_loop_tb, recorded at commit 6c059c2):

- A 120/1 second stage matched to the mirror gave 0.17 mV, but its 0.7 pF of gate
  capacitance on the first stage's output cut the phase margin to 49.1 degrees at ff_hot.
- Both at 0.35 um (4.2/0.35 and 42/0.35) still gave 5.0 mV at ff_hot, because at 0.35 um
  the second stage's channel-length modulation at 1.3 V of VSD breaks the density match.
- 6/0.5 and 60/0.5 gave 0.91 mV or less, but the whole-circuit fall at ff_cold went from
  23.0 to 29.2 ns and the rise at ff_hot from 14.6 to 45.8 ns. At 0.5 um the LVT threshold is
  higher, so node x had 0.65 V instead of 0.50 V to come back from the rail after the
  falling slew, the block's undershoot grew from 8.1 to 13.9 mV and the hump crossed 5 mV.
  A rerun of make outbuf_tb at commit 80ce6e2, which holds this sizing, gives an offset of
  0.91 mV or less at the five corners. The commits of the other block runs in this list
  are not recorded.

Fix: the mirror is now 12/0.5 and the second stage 120/0.5: the same density at half the
previous one, a lower VSG and 2.0 mS. The offset is 1.5 mV or less at every corner, the
phase margin rose (71.5 degrees at ff_cold, 68.0 at ff_hot), both from make outbuf_tb and
make outbuf_loop_tb at the five corners at commit 1dda17b, and the function bench's worst
error at tt fell from 0.32 to 0.05 LSB.

### Tail headroom at the floor was thin (R14)
Schematic core with wire estimates.

The headroom bench reads the tail and pair from the whole circuit's own operating point
after a transient at code 0, trim 15. At ss_cold the tail has 117.9 mV of VDS against a BSIM
vdsat of 59.4 mV (58.5 mV of margin), and with 10 mismatch samples 50.8 to 66.8 mV; the
pair keeps 751 mV or more. The tail current at code 0 is 0.94 of its code-16 value. Note
that BSIM's vdsat is low in weak inversion; an EKV estimate of the saturation voltage,
2 Ut sqrt(IC + 0.25) + 3 Ut, leaves only about 4 mV of margin.

Not widened: a 240/1 tail (with a 60/1 diode and a 1200/1 sink to keep the ratios) raised
the margin to 72 mV but left the current ratio at 0.941, because most of the 6 % loss is
channel-length modulation, and it slowed the block's fall by 5 to 16 ns (tt 34.5 to
42.0 ns). A separate tail bias branch slowed the ss_cold fall from 28.4 to 32.8 ns. The
block's falls come from make outbuf_tb, recorded at commit 6c059c2. A rerun at commit
80ce6e2 gives the 34.5 ns at tt and 28.4 ns at ss_cold without the trials, and the commits
of the trial runs are not recorded.

### Output buffer: a cascode-compensated cut, set aside (R25, R28, R31)
The figures of this part come from `signoff sim` runs of the whole circuit (extracted
core, nominal devices, the signed reference amplifier) at the cut's commits 0c657b7 (first
cut) and b055376 (36/1 mirror, 0.9 pF), from scratch copies of them with the one change
named, and from a block Monte Carlo of the buffer alone. The ss_cold supply rejection and
the cascode-gate trials come from `signoff sim` and `python3 -m rigtap.job` runs at 69b9dc9
(both second cuts assembled) and scratch copies of it.

A cascode-compensated output buffer was built and measured, and the buffer stays the signed
plain-Miller cut. In the tried cut the Miller capacitor (0.7 to 0.9 pF) went from out to sb,
the drain of the x-side pair device and the source of an NMOS cascode, whose gate came from
two stacked standard-VT diodes, a level held to ground. Resistors from the pair's drains to
vss gave the cascodes about three times the pair's current. The tail was 2.6 times the bias
current, about 19 uA at ss_cold from the real bias cell. Alone, with the reference side on a
clean supply, it rejected the supply by 53 to 58 dB at 1 MHz (31 dB before). These are the
failures met on the way, and the reasons it was set aside:

- A cascode gate on a diode from the tail made sb follow the input, so the capacitor fed
  the input step forward: 110 mV overshoot, 145 mV undershoot, 9.6 degrees at ff_hot.
- Cascodes at the pair's own current left the loop gain flat near 0 dB above gm_c/Cc, so it
  crossed at the 170 to 220 MHz pole pair with 19 to 35 degrees and 9 to 14 dB of peaking.
  The resistors from the pair's drains gave the cascodes the extra current.
- With the mirror carrying about four times the pair's current, its mismatch reaches the
  input multiplied by gm3/gm1. Offset sigma of the buffer alone (ss_cold, 40 seeds): 2.81 mV
  for the signed buffer, 6.68 mV with a 26/0.5 mirror, 4.00 mV with 36/1. A 52/1 mirror
  matched a little better, but its slow pole at d1 left a 4.1 mV rise hump at ff_hot.
- core_settle first went to 20.86 ns at ss_hot. The buffer is not the slow part. With an
  ideal follower of 1 fF input in its place, the core alone needs 25.4 ns at ss_hot and
  22.95 ns at ss_cold, with an error of about 1 mV that decays with about 14 ns. A buffer
  pulls about 20 fC from dacin while it slews and gives 1.5 to 3 fC back as it leaves the
  slew, and that charge, landing 12 to 20 ns after the step, cancels part of the core's tail.
  The signed buffer does the same. Filtering the bias or the cascode gate changed nothing
  (25.6 ns without the kick), and more bias current (eight units in the cell's ib_out branch)
  gave 24.2 to 25.6 ns, since the buffer then gives its charge back too early. Cc sets the
  timing, and core_settle moves in steps with it (ss_cold / ss_hot: 0.8 pF 17.8 / 20.2 ns,
  0.85 pF 18.5 / 19.3 ns, 0.9 pF 19.15 / 18.1 ns).
- At 1.62 V and ss_cold the cascode and the pair share too little room: with the pair's
  source near 0.53 V at the top of the range and x near 0.77 V, the cut kept 12 to 24 mV on
  its cascode over ten mismatch samples. Its gain and its rejection at low frequency fell
  there: 37.8 dB at 100 kHz and 39.3 dB at 10 kHz at ss_cold in the whole circuit, under the
  40 dB row, where the other corners gave 45 to 50 dB. Lowering the cascode gate (the upper
  diode 6/1 or 12/1 instead of 3/1) brought ss_cold to 41.9 and 44.0 dB, but put the pair in
  triode at the top of the range at ff_hot (-17 mV with 12/1) and moved core_settle at
  ss_hot to 20.70 and 22.48 ns, over the locked 20 ns.
- At the whole-circuit level its gain at 1 MHz was small, because the core sets that figure
  ("The switches' supply coupling (R18)"): 23.7 to 27.5 dB against 20.9 to 24.4 dB with the
  signed buffer.

With the signed buffer the tail stays at what the bias cell gives (27.8 uA at ss_cold) and
core_settle at 19.05 ns there. In the tried cut more current made core_settle worse, and the
core alone is slower than the row, so the margin for the 6-bit tree has to come from the
tree's path, not from the buffer's current.

## Model

model/rigtap.va is the plan's equation, dv/dt = min(max((Vtarget - v)/tau, -SRfall),
SRrise), with Vtarget from the pins and the code-to-output delay of the bit drivers and
tree as a first-order filter on each code pin (time constant tdel/ln 2, so a fast edge
crosses vdd/2 tdel later). The model bench (`rigtap/model.py`) sets its parameters at each
corner from block benches of the transistors: the tree's resistance behind dacin at codes
0 and 31 (a DC run of the core), the output buffer's slew rates and its small-step
settling envelope, the core's delay from a code pin to dacin, and the whole circuit's DC
levels at codes 0 and 31, trims 0 and 15. Nothing is fitted to the full-scale steps that
the model rows judge.

### The model settled up to 14 % fast (R2)
The first bench drove the output buffer through a fixed 10 kOhm and 80 fF, as the buffer's
own block bench does, with the 10 mV step at mid-rail. The model came out fast at every
corner: rise and fall errors -7.8 / -9.3 % at tt and -14.2 / -12.5 % at ff_hot, 0.8 % from
the limit.

Cause: the small-step envelope depends on the source behind the buffer input (at ff_hot tau
was 1.39 ns through 10 kOhm, 1.46 ns through 3 kOhm and 1.73 ns through 1 Ohm), and the tree
is not 10 kOhm where a full-scale step ends: the DC run gives 0.4 to 1.0 kOhm behind dacin
at code 0 and 1.8 to 5.5 kOhm at code 31.

Fix: each direction is now driven through the tree's resistance at the level where it
ends, the 10 mV step ends at that level too, and tau is the mean of the two envelopes. The
errors fell to -0.9 / -4.6 % at tt and -9.7 / -9.5 % at ff_hot (model bench, one corner at
a time, extracted core).

What the model still leaves out, seen at ff_hot: in the whole circuit the buffer input is
still 2 to 4 mV off its level 10 to 16 ns after a rise while the reference recovers from
the tree's kick (0.4 to 1.2 mV with the string ends held), which slows the transistors'
rise tail; and on a fast falling input the output first kicks about 10 mV the wrong way
and starts slewing about 1 ns after the model does. Both leave the model fast. Neither is
modelled: the plan's model has one pole and a slew limit.

### The 992-transition run stalled under trapezoidal integration
Under trapezoidal integration the 992-transition run stalled for good at a code edge (about
127.5 us into the run), from the 0.5 pF port capacitor on the model's ideal output.

Fix: the model decks integrate with Gear; with Gear, and with the capacitor removed, the 992
settling times differ by at most 0.29 ns.

### ngspice reports a singular matrix at the model's first guess
ngspice prints "singular matrix" at the model's first operating-point guess, because the
slew clamp leaves the state with no slope there; gmin stepping then finds the level.

### The planted fault outbuf sink 1:1 makes the buffer oscillate, not only slow
With the sink mirror written 1:1 with its bias diode (10 uA instead of 200 uA), the output
buffer's second stage runs at a twentieth of its current and the buffer limit-cycles
between about 1.06 and 1.23 V at the top of the range at tt; its falling slew rate, read
from the model bench's buffer bench by hand, drops from 21.0 to 2.6 V/us.

The settle bench then refuses the runs at tt and ss_cold (the output steps 521 mV where
470 mV is due), which signoff counts as an error, not a catch; only at ff_hot is
settle_fall measured and missed (147 and 187 ns at trims 0 and 15). The fault is therefore
caught on function_tt, which it misses by 6.3 LSB at tt. The model bench stops at its first
buffer bench, whose output never settles, so it gives no model figure with the fault: it
does not hide a broken buffer behind fitted parameters.

### The planted fault outbuf sink at a quarter moves the model (R22)
Because the 1:1 fault gives no model figure, a second slip in the same mirror was planted:
XM7 at w=100 instead of 400, so the sink and the second stage carry five bias currents
instead of twenty (53 uA against 213 uA at tt, from the bias cell's 10.0 uA). The buffer
still settles, so the model bench runs to the end at every corner. The sink no longer covers
the falling slew. During a full-scale fall node x is pulled to about 1.69 V at tt, and as it
comes back Cc carries its swing into the output, which undershoots by 126 mV at tt, trim 0.

settle_fall_hump catches it at every corner and both trims, with 43 to 217 mV against the
row's 2.5 mV (0.89 to 2.24 mV without it). Two other rows were weaker catches. settle_fall
misses only at ss_cold, trim 15 (119.5 ns). outbuf_pm drops to 42 to 49 degrees, but at
ff_hot the fault's 9.2 mV offset puts the output more than half an LSB off its tap, so the
loop bench refuses that run, and a refused run is no catch. Leaving out the rb reservoir
(XCRB) was tried as well: it left every model figure unchanged, because the model bench
holds the string ends with its own reservoirs, and it gave only 2.70 mV of hump at tt.

With the fault the model's fall slew roughly halves and its tau grows three to five times,
because the second pole moves down toward fu. The model's own full-scale fall slows from
18..40 ns to 49..92 ns, and the model no longer agrees with the transistors (rise +59 to
+81 %, because its tau overstates the rise's linear tail, and fall -4 to -23 %, because it
has no undershoot), so model_rise fails at every corner and model_fall at four.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| sr_fall (V/us), without / with | 21.0 / 11.3 | 14.5 / 6.9 | 19.1 / 10.4 | 24.3 / 13.0 | 30.3 / 16.4 |
| tau (ns) | 2.74 / 10.5 | 4.12 / 12.4 | 3.99 / 11.8 | 1.83 / 8.46 | 1.62 / 8.67 |
| model fall (ns) | 26.9 / 65.1 | 39.9 / 92.1 | 32.5 / 72.2 | 22.0 / 54.5 | 18.1 / 49.4 |
| model worst of 992 (ns) | 27.0 / 65.1 | 39.9 / 92.1 | 32.6 / 72.2 | 22.1 / 54.6 | 18.1 / 49.5 |
| fall hump, trim 15 (mV) | 1.72 / 135 | 1.39 / 217 | 1.52 / 121 | 1.96 / 141 | 2.24 / 44.1 |

These come from `signoff sim signoff/rigtap.toml model settle --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot` on copies of commit 1dda17b with and without the patch
tests/faults/outbuf_sink_quarter.patch, each after `make extract` and `make build` (the
extracted core, nominal devices).

## Benches and tools

### Benches ready for two modes
Before the 6-bit mode changes the pins and every whole-circuit deck, each fact of the benches
stands in one place:

- bench/transfer.spice holds the pins' source impedance (`rpin`, 1 kOhm) and code edges
  (`edge`, 200 ps), the integer-to-bit decoding (`.func bit(n, d)`) and the ideal transfer
  function (`.func span(t)`, `.func level(k, t)`). bench/pins.spice wires the reference,
  the trim pins and the code pins' resistors with them, and dut.spice and loops.spice
  include it. bench/code_sel.spice drives the code pins from an integer (`alter vcodesel`
  or a DC sweep of it) for linearity, the loop benches and span. rigtap.transfer reads
  transfer.spice and evaluates the same expressions, so the posts judge a level by the lines
  that drive the pins, and rigtap.model writes the Verilog-A model's code sources with the
  same decoding. The levels that noise and power checked in their decks, with the LSB
  formula typed out, are now checked by their posts.
- The decks that lived in Python strings are plain decks in bench/ (span.sp, model_tree.sp,
  model_outbuf.sp, model_core.sp, model_va.sp; trim_step.sp was one already), which their
  command benches fill with .params. rigtap.ngspice writes the run deck, runs ngspice and
  checks its log, for span, trim_step, model and rigtap.job alike.
- core_step, the core's own bench, takes its pins' impedance and edges from there too
  (`signoff sim signoff/rigtap_core.toml core_step --corner ss_cold`, where core_settle has
  the least margin, printed the same figures as the CI run at aece1e5).
- The block benches that set trim or code bits (refbuf_tb, refbuf_loop_tb, core_tb,
  taptree_ron_tb) decode them with the same `bit()`, and refbuf_tb takes its ideal span and
  string ends from `span()` and `level()`; `make NAME CORNER=tt` for the four gave the same
  figures before and after, every printed line (at commit 4800b69 and after it).
- The corners are the locked limits file's: rigtap.models reads them, and the Makefile and
  rigtap.table take them from there.
- The two on-resistance block benches are named for their blocks: taptree_ron_tb (was
  ron_tb) and trimsel_ron_tb (was refbuf_ron_tb).

Every figure stayed as it was. While the benches were reworked, each bench was run at one
corner (tt; headroom at ss_cold; linearity, span and headroom with two mismatch samples) and
every figure that it printed was compared with the CI run at aece1e5, whose values are those
of a2f0ff1: all were the same to the last printed digit, and linearity's levels files were
the same byte for byte. Then `bash .ci/run` on a clean clone at commit eb0a202 gave every
figure of every row, at every corner, trim code and sample, the same as the CI run at
a2f0ff1: doc/runs/values-a2f0ff1.csv and doc/runs/values-eb0a202.csv differ only by the
glitch rows, which are new (1,161 rows the same, 75 added).

### Simulator traps

#### ngspice refuses a meas on a noise analysis
A `meas` on a noise analysis is refused by ngspice. The noise bench now writes a one-point
ASCII rawfile, and Python takes the total and the per-device contributors from it. It also
refuses a run whose contributors do not add up to the total.

#### A transient started from the supply's DC value, not its PWL value
ngspice computes a transient's initial operating point from a source's DC value, not from
its PWL value at time zero. With both given, the supply started at 1.8 V and then dropped
to zero.

Fix: every deck now sets `vstart`: 0 for a ramp from zero (startup, power), vdd to start
from the operating point at full supply (settle, function, linearity, noise).

#### A .param named ln collided with ngspice's ln()
A `.param` named `ln` in refbuf collides with ngspice's ln() function. It was renamed.

#### A DC sweep at the default reltol misread the span by 0.22 mV
Schematic core with wire estimates.

A DC sweep at the default reltol stops within about 1 mV and misread the span by up to
0.22 mV.

Fix: the trim_step bench sets reltol = 1e-5 for its sweep, which agrees with a fresh
operating point within 2 uV. The span and linearity benches still use the default (0.05 %
of span at most).

#### Under HSPICE mode every DC point of a follower needs gmin stepping
Schematic core with wire estimates.

Under the kit's HSPICE compatibility mode (ngbehavior hsa, which the sign-off runs use),
Newton fails at every DC point of a circuit that holds the output buffer as a follower, and
each point is solved by gmin stepping: a follower swept in 1 mV steps took 939
gmin-stepping solves for 939 points, and none without the mode. A whole-circuit DC point
costs about 750 iterations, and on the extracted core (about 580 tree transistors, one per
drawn finger, against 124 in the schematic) the linearity deck takes about two minutes.

Tried and left: ordering the span sweep with trim inside (so each step is small) saves
nothing under the mode, and KLU, which saved 30 %, once left sweep points unsolved with a
tighter reltol. The default solver stays.

Fix: the linearity and span benches now refuse a run whose log shows a failed stepping or a
transient "operating point", because ngspice then goes on with values from a transient that
leaves the slow centre-sense node wherever it was (72 mV off in that case).

#### DC levels depend on the solver's path
While looking for a cheaper DC point, the other stepping methods were tried on the
linearity deck at tt, trim 15. The default dynamic gmin stepping gives 0.665943 V at code 0.
Fixed gmin stepping (gminsteps 5 or 10) gave 0.66784 to 0.66785 V, 1.9 mV higher, at reltol
1e-3 and 1e-5 alike, at four to five times the cost, and source stepping alone gave levels
up to 1 V off. A transient from a 1 us supply ramp at code 0 settles to 0.6659425 V within
0.01 mV after about 45 us, the dynamic gmin stepping's level.

Result: the benches keep the default, and a change of stepping options needs the same check
against a transient.

#### Code pins at the supply node moved the DC levels by 1e-11 V
bench/code_sel.spice first drove linearity's code pins at the supply node v(vdd), as the
loop benches do, where linearity had them at the parameter {vdd}. At tt, trim 0, sample 1
the 32 levels moved by up to 1e-11 V (a copy of CI's run deck at aece1e5, run by hand): the
B-sources' dependence on vdd adds entries to the matrix, and the solver's last digits move.
The printed figures were the same, but 400 linearity figures would each carry a small chance
of a changed last digit. The pins' high level is now the including deck's `pin_high()`:
{vdd} in linearity, v(vdd) in the loop benches and span, so that every deck solves the
matrix it solved before. The decoding itself, `.func bit`, gave the same levels as the
expression it replaced, bit for bit.

#### A number passed through a .param can come back one unit in the last place off
ngspice substitutes a .param into a line as 16-digit text, which its number reader then
reads again: 1.002e-07 came back 1.3e-23 off and 0.675 1.1e-16 off, while 0.9, 1k, 200p,
1.125 and 562.046 came back exact (a deck of sources, literal against .param). The model's
block decks, which Python wrote with literal numbers, now take their times, levels and source
resistance as .params. The model bench at tt printed every figure as before (below); the
Verilog-A model's code sources and its fitted card still come as literal text, in the run's
stimulus file that rigtap.model writes beside the deck.

#### A bench deck run from Python wrote its files where ngspice ran
A command bench's deck includes bench/dut.spice and the netlists by paths from the project's
root, so ngspice runs there, and its wrdata files would land in the root. Each such deck
starts its control section with `cd $inputdir`, the folder of the run deck that Python wrote;
under the sign-off the run folder is already the current one.

#### In the control language `$k > 0` is a redirection
In the noise deck, `$k > 0` in the control language is an output redirection, not a
comparison, and a vector made after one operating point is gone once the next one makes a
new plot.

Fix: the deck compares with `gt` and keeps its constants in the const plot (.csparam).

### Bench faults

#### The function bench took 7 minutes at a 100 ps step
Schematic core with wire estimates.

With a 100 ps step limit the function bench took 7 minutes at tt. At 1 ns it takes 41 s and
gives the same worst error within 0.001 LSB.

#### The power bench averaged before the output had settled
Schematic core with wire estimates.

The power bench first averaged the supply current 5 to 7 us after a 1 us supply ramp. A
check that the output sits at its code-16 level showed it was still 58 mV high there: the
centre servo's slow sense path (about 3 us) had not finished.

Fix: the bench now averages from 17 to 19 us after the ramp (0.831 mW at tt, against 0.834
in the early window). The noise and power benches now give no figure, and the start-up
post-processor refuses the run, unless the output reaches its code-16 level, so a bias
stuck off cannot pass as quiet or frugal.

#### A settle run whose output never moved would have read 0 ns
A settle run whose output never moved would have read 0 ns. The settling post-processor
now refuses a step that differs from the nominal span by more than 10 %.

#### The loop benches kept a second copy of the netlist
The loop-gain benches used a flat copy of refbuf's and rigtap's wiring to insert their
probes, kept in step by a test that compared only devices and sizes.

Fix: refbuf now brings its amplifiers' outputs out as ports (rt_amp, rb_amp), and
rigtap.spice holds rigtap_open, the whole circuit with each loop's two sides as a pair of
ports, which rigtap joins. The loop benches open rigtap_open, so no second copy of a
netlist exists; the test and the copy are gone. Both benches gave the same margins as
before at tt.

#### The loop benches measured one trim and one code (R16)
The loop benches measured one trim and one code. They now take the worst over trims 0 and
15 and codes 0, 16 and 31, print each case, and refuse a case whose span or output is off
its trim or code. Trim 0 is the span loop's worst case.

#### core_step held the string with the old reservoirs
The core_step bench held the string ends with 58 x 58 um reservoirs, refbuf's size before
the R15 change; it now uses refbuf's 92 x 92 um. Its time step went from 20 to 50 ps, which
moved settle_ns at ss_hot by 0.015 ns (16.290 to 16.275 ns) and halved its run time.

#### A raising start-up post counted a fault as a crash
A start-up post-processor that raises makes signoff count a crash, and a crash does not
catch a fault. The start-up post now leaves ready_us out and names the case that never
started.

#### Worst-case picks in decks had no tests (R24)
core_step picked the slower direction and each direction's last exit from the 1 mV band in
the control language, headroom the worse input-pair device, and the model bench the slowest
of its 992 transitions, none of them tested.

Fix: the decks now write their waveforms or operating points, and the picks are made in
rigtap/ (post.core_step_figures with settle.slowest, post.least_saturated,
modelfit.slowest_transition), each tested with unequal values in both orders and with a
missing or garbled input. headroom at ss_cold gives the same margins as before (58.5 mV for
the tail, nominal). The block benches under bench/blocks still pick their worst cases in
the control language. They are design aids run by make, outside the sign-off, and have no
tests.

#### The headroom post refused a live mismatch sample
The headroom post refused a mismatch sample at ss_cold whose code-0 output sat 17.8 mV above
its ideal level, more than the 1 LSB it allowed. The check was meant to refuse a dead
operating point, but at a fixed trim code a sample's untrimmed span and offsets move code 0
by more than an LSB.

Fix: it now asks for a span within 20 % of the trim's and for code 16 on the line through
codes 0 and 31 within half an LSB, the test that the loop benches apply to their cases, so a
dead bias is still refused.

#### The headroom post read its device table in another order
The headroom post first read the device table in another order than the deck writes it, and
failed on every sample with a header mismatch. The order now comes from one function that
the post and its tests share.

#### noise_codes' own trim won over the job's
noise_codes first set `.param trim=15` in its own deck, which came after the job's header
and won over its `--trim`: a run named trim 8 simulated trim 15. The deck has no trim of its
own now, and its cases record the trim they ran.

#### The trim tool picked a die with a stuck trim bit without a word
`python3 -m rigtap.trim` took the code whose span lay nearest the target and assumed no
direction, so a die with trim bit 3 stuck (codes 8..15 reading like 0..7) was trimmed to a
code that its spans only seemed to offer. The tool now checks that the span rises with the
trim code, and a die whose spans do not is flagged with its own exit status, 4, and a
message naming the codes, while the nearest code is still printed
(tests/cases/trim/stuck_bit3_at_0.csv and _at_1.csv, a swapped pair of bits and a falling
die). It also reads 6-bit readings, trim,v0,v63, scaling V63 - V0 by 62/63 to the 5-bit span.

### The main job and make datasheet (R32)

#### make run exited 1 on a fresh clone
`make run` was `signoff sim signoff/rigtap.toml function --corner tt`. signoff sim judges
every row of the benches it runs, and the function bench carries the locked 6-bit rows
function6_tt and function6, whose figure err6_lsb no bench prints yet. So the main job
printed err_lsb = 0.062 and exited 1. `make datasheet` failed the same way on the linearity
and settle runs, whose 6-bit rows are not measured either.

Fix: both now run their benches through `python3 -m rigtap.job`, which writes each run's
deck from the corner's models, the cells of signoff/rigtap.toml (the schematic blocks and
the extracted core) and the bench's own deck, runs ngspice and the bench's post script or
command, and prints the figures. It judges nothing. It exits 1 when ngspice, a post script
or a command fails, or when a run prints no figure. bench/dut.spice and bench/loops.spice
no longer include the core's schematic, since the core comes with the cells in both kinds
of run.

Result: `make run` on a fresh clone with an empty HOME (commit 378e29f) printed err_lsb =
0.0620697 at code 3, the figure that `signoff sim` gives at tt, and exited 0. `make
datasheet` on a fresh clone with an empty HOME (commit 378e29f) exited 0 after about 10
minutes on three cores.

#### make datasheet ran its levels at trim 0 alone
The first `make datasheet` through rigtap.job passed `--trim 0,15` inside make's `$(call)`,
whose arguments are split at commas, so the linearity runs went to trim 0 only and the
levels curve would have found no trim-15 run. The trim codes now sit in a variable
(DATASHEET_TRIMS), which call expands after splitting, and the rerun at 378e29f ran both.

#### make datasheet split its noise_codes corners at a comma
`make datasheet` at 347f5af stopped at its noise_codes run: `--corner tt,ss_hot` inside
make's `$(call)` is split at the comma, as the trim codes were before, so the run went to
tt with no trim code and ngspice stopped. The corners now sit in a variable
(NOISE_CODE_CORNERS). The noise_codes run and the curves of that datasheet were then made
by hand with the same commands (`python3 -m rigtap.job noise_codes --corner tt,ss_hot
--trim 0,15 -j 4 --out build/datasheet/noise_codes`, then `python3 -m rigtap.plots
build/datasheet doc`).

#### rigtap.job stopped on the power bench
rigtap.job stopped on the power bench, which prints its figure from the deck and has no
post script. It now takes a deck's own figures when the bench has no post.

## CI's CPU

### CI ran for 35 minutes with the core extracted
With the core extracted, CI ran for 35 minutes on 8 cores (the whole-circuit benches 28.5
minutes of it, two thirds in the linearity and span benches with their mismatch samples).

Fix: the trim_step rows now run at tt, ss_cold and ff_cold only, because the bench works at
the tester's 1.8 V and 27 C and the hot and cold corners of one process gave the same
figures, and CI runs the two configurations side by side.

Result: with those changes, and no other load on the machine, both sign-off runs side by
side took 834 s on 8 cores at commit 883c407 (the whole circuit 832 s, the core 111 s);
sampled every 5 s, the span and linearity benches held 495 and 410 of the 1270 ngspice
samples, core_step 95 and settle 74. The CI run that landed that commit was reported at
2272 s for the whole of .ci/run; where the other 1400 s went was not found, since that
run's logs are not kept. `bash .ci/run` on a clean clone at commit 2ae1d7e, alone on the
machine, took 795 s; at 6ddd5dd, with the model bench at every corner, 1205 s. At 9fe668d,
with the fault outbuf sink quarter added, it took 2731 s alone on the machine, over CI's
30-minute aim. The runs are bound by the cores: one linearity run at tt took 110 s inside
that CI run, with eight ngspice runs side by side, and 43 s when run alone right after it
(`signoff sim signoff/rigtap.toml linearity --corner tt --samples 0 --at trim=15`). The
benches themselves were not changed in a way that adds runs, besides the fault's ten
settle runs.

### CI took about 21,000 core-seconds at 9fe668d (R32)
Every whole-circuit DC point is a cold start under the kit's HSPICE mode, so a sweep costs
its point count, and a clean-clone CI at 9fe668d took about 21,000 core-seconds. Three
changes cut it without dropping a row, a sample or a corner:

- The span bench read all 16 trim codes at codes 0 and 31 at the corner (32 points), where
  its rows read only the tester's three picks and trim 8. It now reads those codes alone,
  one single-code sweep each, so a run costs 32 tester points and at most 8 at the corner
  instead of 64. The figure that needs every code at the corner, the error of a code
  picked at the corner itself (retrim_*_pct), is printed by `python3 -m rigtap.span
  --every-trim`, which `make datasheet` runs as span_sweep at every corner with nominal
  devices. The last sign-off runs of the full sweep, with ten mismatch samples (`signoff sim
  signoff/rigtap.toml span` at commit 1a7d975), gave these retrimmed errors:

  | target | tt | ss_cold | ss_hot | ff_cold | ff_hot |
  |---|---|---|---|---|---|
  | 360 mV | -0.944..1.12 % | -1.22..1.03 % | -0.969..1.10 % | -0.909..1.16 % | -0.706..1.21 % |
  | 400 mV | -0.834..1.09 % | -0.922..0.756 % | -1.00..0.781 % | -0.878..0.819 % | -0.884..0.748 % |
  | 440 mV | -1.07..0.726 % | -1.06..0.899 % | -1.02..0.917 % | -0.977..0.875 % | -1.08..0.755 % |

  The new bench gave the same printed figures as the old one, digit for digit, at all ten
  samples at tt (`signoff sim signoff/rigtap.toml span --corner tt` at commit 8bda2de
  against the run at 1a7d975): each point is solved from a cold start, so it does not
  depend on the others in its sweep.
- core_step and settle took a step far finer than their bands need. core_step's largest
  step went from 50 to 200 ps. At ss_cold, where core_settle has 0.95 ns to spare, the
  figure was 19.0492 ns at 50 ps, 19.0798 ns at 100 ps and 19.0512 ns at 200 ps, well within
  a tenth of the margin, and the run took 48 s instead of 189 s alone on the machine.
  settle's largest step went from 0.2 ns (its output step) to 0.5 ns. At ff_hot, trim 15,
  where settle_fall_hump has its least margin (2.237 mV against 2.5), the hump moved by
  4 uV at 0.5 ns and by 26 uV at 1 ns. The 1 ns step sat on a tenth of the margin and was
  not taken. The run took 26 s instead of 47 s beside five other runs.
- .ci/run started both configurations with signoff's default of one run per core each, so
  the core's DRC, LVS, extraction and five core_step runs came on top of eight whole-circuit
  runs. The core's configuration now takes one core and the whole circuit's the rest.

### CPU of each bench before and after those changes
The CPU of each bench, summed over signoff's run folders (the seconds between a run's
command file and its log, one run on one core), before and after:

| bench | runs | CI at 9fe668d (core-s) | CI at f43353a (core-s) | CI at 509046e (core-s) |
|---|---|---|---|---|
| span | 50 | 6700 | 2768 | 3091 |
| linearity | 100 | 6100 | 3907 | 4546 |
| core_step | 5 | 2100 | 368 | 378 |
| settle | 10 | 1600 | 264 | 268 |
| model | 5 | 1000 | 646 | 687 |
| trim_step | 3 | 550 | 378 | 445 |
| function | 5 | 350 | 277 | 331 |
| refbuf_loop | 5 | 310 | 173 | 215 |
| headroom | 10 | 190 | 112 | 131 |
| startup | 5 | 170 | 119 | 149 |
| outbuf_loop | 5 | 150 | 115 | 118 |
| noise | 5 | 40 | 24 | 28 |
| power | 1 | 20 | 20 | 25 |
| planted faults | 22 | about 240 s of wall time | 1069 | 1164 |
| all |  | about 21,000 | 10,240 | 11,576 |

Each is `bash .ci/run` on a clean clone with an empty HOME on 8 cores. The one at f43353a
took 1557 s from start to end, and the one at 509046e, which adds only tests and documents,
1761 s with the same values to the last digit, against 2731 s at 9fe668d. A run's time
varies by some 15 % from one CI to the next on this machine. linearity, whose deck did not
change, fell by a quarter to a third because a run no longer shares its core: 39 to 45 s a
run against 61 s.

Every figure of the changed benches stayed within a tenth of its margin of the runs at
1a7d975 (`signoff sim signoff/rigtap.toml span settle` and `signoff sim
signoff/rigtap_core.toml core_step` at every corner). The span figures are the same to the
last printed digit. The largest moves were settle_rise_hump at ff_hot, trim 0, by 0.054 mV
(4 % of its margin), core_settle at ff_cold by 0.075 ns (1 %), and settle_rise at tt, trim
0, by 0.034 ns. The model rows, whose transistor steps come from the settle deck, moved by
0.037 % at most (0.7 % of their margin). Every other row gave the same value at every
corner, trim and sample as at 1a7d975 (the remaining benches, `signoff sim
signoff/rigtap.toml linearity trim_step model noise outbuf_loop refbuf_loop startup power
function headroom`). Both values files are in doc/runs/.

### CI took 3209 s after the second cut
The same CI after the reference amplifiers' second cut (a2f0ff1) took 3209 s and 21,183
core-seconds (`cpu-by-bench` on its run folders), against 1761 s and about 11,600 at
509046e: linearity 9510 (4546), span 6296 (3091), faults 1306 (1164), model 821 (687),
trim_step 660 (445), function 479 (331), refbuf_loop 446 (215), core_step 339 (378), settle
290 (268), headroom 271 (131), outbuf_loop 240 (118), startup 199 (149), noise 146 (28),
psrr 144 (new), power 34 (25). The DC benches doubled.

Cause: one linearity run at tt, trim 0, alone took 77.6 s, 45.9 s with the signed refamp and
refbuf and 64.4 s with the signed trimsel (`signoff sim` on copies of 476762e): the 0.5 MOhm
filters on the amplifiers' sink gates and trimsel's 800 kOhm local supply make every
cold-start gmin stepping longer.

Open: no solver option was tried on it here. The benches' rework for two modes kept every
figure as it was, so it changed no solver option either (a stepping option moves the levels;
"DC levels depend on the solver's path"); its cut is in the next subsection. The DC points'
own cost stays until the 6-bit mode, whose levels are signed anew.

### CI after the benches' rework
`bash .ci/run` on a clean clone at commit eb0a202 took 2957 s and 19,424 core-seconds
(`cpu-by-bench build/signoff/*` in the clone), against 2860 s and 18,853 at aece1e5, with
the same figures. By bench, in core-seconds, aece1e5 then eb0a202:

| bench | runs | aece1e5 | eb0a202 | what changed |
|---|---|---|---|---|
| linearity | 100 | 7939 | 8527 | nothing in its runs |
| span | 50 | 5654 | 4534 | the hot corners take the cold corners' tester readings |
| faults | 22 | 1294 | 1589 | nothing |
| model | 5 | 784 | 985 | nothing in its runs |
| trim_step | 3 | 637 | 734 | nothing |
| function | 5 | 447 | 532 | nothing |
| refbuf_loop | 5 | 414 | 400 | nothing |
| core_step | 5 | 377 | 368 | nothing |
| glitch | 5 | - | 351 | new |
| headroom | 10 | 260 | 337 | nothing |
| settle | 10 | 293 | 264 | nothing |
| outbuf_loop | 5 | 251 | 248 | nothing |
| startup | 5 | 191 | 191 | nothing |
| psrr | 5 | 126 | 179 | nothing |
| noise | 5 | 155 | 152 | one operating point fewer: the spectrum reuses the first |
| power | 1 | 31 | 33 | nothing |
| all | | 18,853 | 19,424 | |

The span bench's tester readings at 1.8 V and 27 C depend on the process, the sample and the
cells, and not on the corner: ss_cold and ss_hot (and ff_cold and ff_hot) read the same die,
which the CI at aece1e5 showed with byte-identical readings files. A run now takes a
sibling run's finished readings when their key, a hash of the header without its corner
lines, the cells and the deck's files, is its own; signoff started each hot corner's run
after its cold twin had finished those readings in 17 of the 20 cases here, and the other 3
read the tester themselves.

The benches whose runs did not change at all took 14,387 core-seconds here against 13,044
at aece1e5, 10 % more for the same work: a run's seconds move with what runs beside it on
the machine (the kit notes' "one linearity run took 37 s alone and 50 s with eight side by
side"). At the same speed the total would be about 17,600 core-seconds, 7 % under aece1e5's:
span about 4,100 (-27 %) and glitch about 320. CI stays over its 30-minute aim; the DC
points' cost is the 6-bit mode's to cut.


## Crossed corners

The locked corners pair slow with low supply and fast with high supply, and passives with
transistors of the same side. Each block's shortest bench ran once, outside CI, at twelve
crossings that the specification's ranges allow (`make crossed`; the corners are listed in
`rigtap/models.py`): slow at 1.98 V cold and hot, fast at 1.62 V cold and hot, slow
transistors with low resistors and capacitors and fast ones with high, both cold and hot,
and the mixed processes sf and fs at 1.62 V cold and 1.98 V hot. The benches ran on the
schematics of this round's final blocks, with ideal 10 uA bias currents except bias_tb.
The table was recorded at commit a4e49ab, and `make crossed` at commit 1dda17b gives every
figure again.

| bench (figure) | range over the crossings | at |
|---|---|---|
| bias_tb (output current, uA) | 7.8 .. 13.4 | ff_cold_rchigh, ss_hot_rclow |
| bias_tb (ready, us) | 6.2 .. 8.5 | fs_hot, sf_cold |
| refamp_tb (offset, mV) | -0.01 .. 0.22 | sf_cold, fs_hot |
| refamp_tb (open-loop gain, dB) | 56.8 .. 62.3 | ff_hot_lv, ss_cold_hv |
| refbuf_tb (kick on rb, mV) | 3.65 .. 3.80 | ff_hot_lv, ff_cold_rchigh |
| refbuf_tb (kick on rt, mV) | 3.73 .. 4.19 | sf_cold, ff_hot_lv |
| refbuf_tb (rb back within 1 mV, ns) | 15.1 .. 21.7 | sf_cold, fs_hot |
| outbuf_tb (offset at 0.665 V, mV) | -0.02 .. 1.67 | ss_cold_rclow, fs_hot |
| outbuf_tb (tail VDS at 0.665 V, mV) | 102 .. 233 | fs_cold, sf_hot |
| outbuf_tb (rise to 5 mV, ns) | 15.7 .. 24.5 | ss_cold_rclow, ff_hot_rchigh |
| outbuf_tb (fall to 5 mV, ns) | 24.9 .. 33.2 | sf_cold, ff_hot_lv |
| outbuf_loop_tb (phase margin, deg) | 67.8 .. 84.9 | ff_hot_lv, ss_cold_hv |
| core_tb (settling to 1 mV, worst direction, ns) | 12.3 .. 18.2 | ss_cold_rclow, ss_hot_rclow |

No block stopped working and none missed a row there. Two crossings sit nearer a limit than
any locked corner. At fs_cold the output buffer's tail keeps 102 mV at the floor with the
ideal bias, 7 mV less than the 109 mV at ss_cold (make outbuf_tb CORNER=ss_cold at commit
1dda17b). At ss_hot_rclow the core's fall takes 18.2 ns against the 20 ns of core_settle,
where every other case falls in about 5 ns: dacin comes back into the 1 mV band and is
pushed out again while the buffer moves, the cliff noted in "core_settle failed with the
real buffer on dacin (R13)". Neither case is a locked corner, so neither is a row; both are
listed here.
