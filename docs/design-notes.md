# Rigtap design notes

These notes keep every design failure we met, with its cause and its fix, and the few
tables that the reviews ask for. All figures here come from schematic simulations in
ngspice 45 with the SKY130 continuous models. A block-bench figure names its deck under
`bench/blocks/` and the corner (run with `make NAME_tb CORNER=...`); a whole-circuit figure
names its bench in `signoff/rigtap.toml` and the corner (run with
`signoff sim signoff/rigtap.toml BENCH --corner ...`). No layout exists yet, so no figure
comes from an extracted netlist.

## Departures from the plan

- The trim ladder, its selector and the trim bit drivers are a leaf block of their own,
  `trimsel`, instantiated in refbuf. The span loop's loop-gain bench opens the loop at
  A_top's output, and it needs refbuf's parts as separate instances to do so.
- A_ctr senses the string's centre below about 60 kHz and rb through a capacitive divider
  above it (see the first failure below). The plan had it sense ctr at every frequency.
- refbuf adds a 30 uA sink on rb, so that both refamps' output stages carry about the same
  current with one sizing.
- The output buffer's tail keeps 110 mV at the 0.665 V floor at ss_cold, not the 150 mV of
  the plan's headroom budget (see the output buffer section).

## Whole circuit

### Full-scale fall took 78 ns at typical
The first assembled circuit settled in 54 ns rising and 78 ns falling at tt, trim 15
(settle bench), against 19 and 34 ns for the output buffer alone. Saving rb, rt, ctr and
dacin showed the cause. A full-scale code step reconnects every node of the tap tree to a
tap far from its old one, and that charge lands on the string: ctr dipped 26 mV on the rise
and rose 20 mV on the fall. The centre servo (A_ctr, 5.6 MHz) took this as a real error
and moved rb by up to 22 mV, which reached code 0 one to one. The same loop showed 45.8
degrees of phase margin in the whole circuit (refbuf_loop, tt) against 70 degrees on the
block bench, because the tree's capacitance on every tap puts the string's distributed RC
inside the loop.

The fix is in refbuf: A_ctr now senses ctr through 0.5 MOhm of res_high_po, and rb through
a capacitive divider (3 pF from rb, 2.6 pF to vss) with the string's ratio of 16.5/32.
Below about 60 kHz the servo still holds ctr at VREF; above it the loop sees rb alone with
the same feedback factor, so its gain is flat and the string is out of the loop. At tt,
trim 15, the settle bench now gives 20.8 ns rising and 27.4 ns falling, and the centre loop
has 64.5 degrees. At ss_cold the settle bench gives 29.0 and 38.9 ns, at ff_hot 14.6 and
21.5 ns (trim 15).

### Output noise rose from 22 to 31 nV/rtHz with that fix
Because the servo no longer holds ctr at 1 MHz, the noise of the span amplifier, its ladder
and the string reaches code 16 through the string's midpoint. The noise bench gives 31.3
nV/rtHz at tt (22.4 before) and 38.7 at ss_hot, against the specification's 50. The largest
contributors at tt are the trim ladder (13.2 nV/rtHz, all its resistors), the string (12.3),
A_ctr's input pair (9.0 and 8.7) and A_top (8.9). We kept the fix, because settling was the
tighter figure. If noise must come down later, a capacitive divider across the ladder, as
done for ctr, filters the ladder's thermal noise above a few hundred kHz.

### Bench faults found while assembling
- A `meas` on a noise analysis is refused by ngspice. The noise bench now writes a
  one-point ASCII rawfile, and Python takes the total and the per-device contributors from
  it. It also refuses a run whose contributors do not add up to the total.
- ngspice computes a transient's initial operating point from a source's DC value, not
  from its PWL value at time zero. With both given, the supply started at 1.8 V and then
  dropped to zero. Every deck now sets `vstart`: 0 for a ramp from zero (startup, power),
  vdd to start from the operating point at full supply (settle, function, linearity, noise).
- With a 100 ps step limit the function bench took 7 minutes at tt. At 1 ns it takes 41 s
  and gives the same worst error within 0.001 LSB.
- The power bench first averaged the supply current 5 to 7 us after a 1 us supply ramp.
  A check that the output sits at its code-16 level showed it was still 58 mV high there:
  the centre servo's slow sense path (about 3 us) had not finished. The bench now averages
  from 17 to 19 us after the ramp (0.831 mW at tt, against 0.834 in the early window). The
  noise and power benches now give no figure, and the start-up post-processor refuses the
  run, unless the output reaches its code-16 level, so a bias stuck off cannot pass as quiet
  or frugal.
- A settle run whose output never moved would have read 0 ns. The settling post-processor
  now refuses a step that differs from the nominal span by more than 10 %.

## Output buffer

- The first sizing (pair 40/0.25, Cc 1 pF, nulling resistor about 0.8 kOhm) gave 53.8
  degrees at ff_cold and ff_hot (outbuf_loop_tb). The nulling resistor was raised to about
  1.7 kOhm, which gives 64.6 to 79.2 degrees over the five corners.
- At ss_cold and the 0.665 V floor the tail had only 88 mV and lost 11 % of its current. The
  LVT pair needs 0.55 to 0.59 V of VGS at useful current there, not the 0.47 to 0.5 V the
  plan assumed. A wider pair (60/0.35) raised the tail's headroom to 110 mV (6 % current
  loss). The plan's 150 mV is not reached.
- A 10/2 mirror load, tried for noise, put a pole near fu (53.7 degrees at ff_cold) and left
  saturation during the falling slew. The load went back to 12/1.
- The falling edge was slower than the rising one. The 400/1 sink's gate-drain capacitance
  couples the output swing into the shared bias node, so tail and sink currents dropped
  during the fall. A 2 pF MIM on the bias node cut the fall at ss_cold from 38 to 28 ns
  (outbuf_tb).
- Noise was 15.0 nV/rtHz at ss_hot. The tail went from 30 to 40 uA and Cc from 1 to 1.33 pF
  (same fu and slew rate): 13.0 nV/rtHz.

## Reference buffer

- Loop gain was only 48 dB and rt and rb were off by 1.4 and 2.0 mV (1 % of span). The pair
  went to L 1.5 um and the mirror and second stage to L 2 um.
- A_top had 23 to 26 degrees of phase margin. The fifteen on selector gates hang about
  600 fF on the tap node, which has about 24 kOhm behind it, a pole near 10 MHz. The gates
  were shrunk to n 1/0.15 and p 4/0.35, and a 0.8 pF MIM from rt to the selected tap
  makes the divider capacitive at high frequency. The selector's phase lag at A_top's
  unity-gain frequency is now 5.7 degrees or less at every corner (refbuf_loop_tb).
- With one refamp sizing, A_top's output stage carried 83 uA and A_ctr's 47 uA (the string
  current is sourced by one and sunk by the other), so one of them always had about 1 mV of
  systematic offset. The refamp's own sink was cut to 40 uA and a 30 uA sink on rb was added
  in refbuf, so both carry about 60 uA (rb error 0.34 mV at tt).
- A nulling resistor of 2.6 kOhm left 33 to 47 degrees, because the reservoir pole sits
  near 10 MHz. At about 7.2 kOhm its zero lands on that pole.
- The kick from the tree was 11.3 mV with 5.6 pF reservoirs. They are now 58 x 58 um (6.8 pF
  at tt), and the kick is 8.3 mV on rb and 10.2 mV on rt (refbuf_tb, tt).
- A `.param` named `ln` collides with ngspice's ln() function. It was renamed.

## Tap tree, string and bias

- The first tree (all levels 7/17.5 um) settled in 22 ns at ss_cold in the core step
  (core_tb). The upper tree nodes swing most, and their charge sags the string. A smaller
  tree, tapered only gently toward dacin, gives 16.4 ns. A wider dacin level made it slower
  (20 ns). Sizes tuned at ss_cold gave 20.3 ns at ss_hot, and the tree was retuned there
  (18.75 ns).
- The bias start-up first used a weak pull-up (pfet gate to vss, W 0.42 L 20). It drew
  0.5 uA and injected 1.4 uA into the core, tripling the bias current. pfet_01v8 at W 0.42
  L 20 also has no valid model bin at ss (BSIM4 fatal, Pclm < 0). The pull-up is now a tiny
  mirror copy (L 15) with a MIM from the start-up node to vdd for the ramp.

## On-resistance sweeps at ss_cold (1.62 V, -20 C)

Whole tap-tree path, five gates, final sizes (ron_tb, code 16; codes 0, 15 and 31 agree
within a few ohm):

| tap voltage (V) | 0.60 | 0.70 | 0.80 | 0.85 | 0.90 | 1.00 | 1.10 | 1.20 |
|---|---|---|---|---|---|---|---|---|
| path resistance (kOhm) | 2.26 | 3.83 | 8.01 | 9.53 | 8.57 | 5.62 | 4.06 | 3.20 |

The worst is 9.53 kOhm at 0.85 V, against the plan's 10 kOhm.

One trim-selector gate, n 1/0.15 and p 4/0.35 (refbuf_ron_tb):

| voltage (V) | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 |
|---|---|---|---|---|---|---|---|
| on-resistance (kOhm) | 2.61 | 4.80 | 8.16 | 5.67 | 3.60 | 2.60 | 2.05 |

The selected path always sits at VREF, where four gates give about 23 kOhm.
