# Rigtap datasheet

5-bit resistor-string DAC with 4-bit span trim, SKY130 hard macro, 1.62..1.98 V, -20..85 C.

## What it is

Rigtap drives the secondary control input of the demodulation-clock VCO in a time-of-flight
image sensor. The VCO sits in a type-I PLL, which cancels each DAC step on its main control
input, so the step becomes a step of the clock's phase, dt = dV (K'vco/Kvco) t1 / VDD (Wang
and Razavi, "A 28-GHz 7.3-mW/Element Beamforming Receiver with On-Chip LO Synthesis",
section IV: phase control through a second VCO control input inside the loop). The 31 steps
of the 5-bit code cover one modulation period once each die's span is trimmed on the tester
to its own K'vco/Kvco, and the output settles to half an LSB within 100 ns of a full-scale
step, so that the phase can move between sub-frames.

Inside, a reference buffer holds a 64-unit res_high_po string between rt and rb: A_top sets
the string top at VREF/f(t), with the feedback fraction f picked from a 16-tap ladder by the
trim code (no string current flows through a trim switch), and A_ctr holds the string's
centre tap at VREF by driving its bottom, sensing a capacitive copy of the string above
about 60 kHz so that the tap tree's charge at a code step stays out of its fast loop. A
five-level LVT transmission-gate tree picks the tap, and a two-stage Miller follower drives
the output and its 2 pF capacitor. Both reference amplifiers are two-stage with cascode
compensation, so that their second stages follow the supply above their dominant poles,
and the trim selector's switch drivers sit on a local filtered supply. A beta-multiplier
bias with start-up feeds every amplifier.

## Pins

| pin | direction | level | description |
|---|---|---|---|
| vdd, vss | supply | 1.62..1.98 V | supply and ground |
| vref | input | 0.9 V | reference; characterised through 1 kOhm |
| code0..code4 | input | CMOS | DAC code, code0 is the LSB |
| trim0..trim3 | input | CMOS | span trim, trim0 is the LSB, static after the tester's trim |
| out | output | 0.665..1.135 V | to the VCO's secondary control; 2 pF inside the macro, characterised with a 0.5 pF port; the rows hold up to 0.7 pF |

## Transfer function

    Vout(k) = VREF + (k - 15.5) S/31 + Voff      k = code[4:0] = 0..31
    S(t)    = 330 mV + t 140/15 mV                t = trim[3:0] = 0..15 (design values)

VREF = 0.9 V, so the output spans 0.735..1.065 V at trim 0 and 0.665..1.135 V at trim 15.
The span is VREF times resistor ratios, so process and temperature move it little; what
moves it is mismatch in the ladder, the string and the amplifiers. At trim code 8, before
trim (design value 404.7 mV), it lay -0.9..3.2 % about a 400 mV target over corners and ten
mismatch samples (rows span_*_untrimmed below), within about 2 % of the design value. The
tester's trim takes that out together with the die's own K'vco/Kvco, and the trimmed span
stays within 1.31 % of its target at every corner (1.30 % at worst: span_440 at ss_hot,
sample 6, in the CI run that the Characteristics table comes from).

![levels and DNL/INL](levels.png)

## Characteristics

Over the specification's corners: tt (1.8 V, 27 C); ss at 1.62 V, -20 C and 85 C with high
resistors and capacitors; ff at 1.98 V, -20 C and 85 C with low ones. Min and max take
every corner, trim codes 0 and 15 where a row names them, and ten fixed-seed mismatch
samples where a row has them (DNL, INL, span, headroom); typ is the median at tt. The
figures come from `bash .ci/run` on a clean clone at commit eb0a202, whose `signoff run
signoff/rigtap.toml` is the sign-off: the core as its extracted layout (capacitance only),
the other blocks as schematics with wire estimates between blocks. Every figure but the
glitch rows' is the one that the CI run at commit a2f0ff1, the same circuit, gave.

The rows of the 6-bit mode and of the phase steps are not built yet, so they have no
figure and are listed under the table.

A limit in brackets is a stretch goal, printed and not required; "printed" rows have no
limit. A dash is a run that does not measure that row. The table is printed by
`python3 -m rigtap.table VALUES --datasheet --names extracted` from the run's values file.
Supply rejection at 1 MHz misses the project's 30 dB row (see "Dynamic behaviour").

| row | limit | extracted min | extracted typ | extracted max |
|---|---|---|---|---|
| settle_rise: code 0 to 31, settled within 5 mV | <= 100 ns (stretch <= 60 ns) | 12.8 | 20.1 | 30.3 |
| settle_fall: code 31 to 0, settled within 5 mV | <= 100 ns (stretch <= 60 ns) | 15.5 | 25.2 | 41.0 |
| dnl_max: largest DNL over codes 1..31 | <= 0.3 LSB | 0.0232 | 0.0337 | 0.0474 |
| dnl_min: smallest DNL over codes 1..31 | >= -0.3 LSB | -0.0408 | -0.0317 | -0.0253 |
| inl_max: largest INL against the endpoint line | <= 0.5 LSB (stretch <= 0.25 LSB) | 0.00892 | 0.0496 | 0.0799 |
| inl_min: smallest INL against the endpoint line | >= -0.5 LSB (stretch >= -0.25 LSB) | -0.0879 | -0.0590 | -0.00429 |
| span_360: span error, trimmed once at 1.8 V 27 C, read at the corner; target 360 mV | -2..2 % | -1.29 | 0.109 | 1.29 |
| span_400: span error, trimmed once at 1.8 V 27 C, read at the corner; target 400 mV | -2..2 % | -1.24 | -0.222 | 1.05 |
| span_440: span error, trimmed once at 1.8 V 27 C, read at the corner; target 440 mV | -2..2 % | -1.30 | -0.105 | 1.16 |
| span_360_untrimmed: printed: span error before trim (trim code 8), target 360 mV | printed % | 10.1 | 13.1 | 14.7 |
| span_400_untrimmed: printed: span error before trim (trim code 8), target 400 mV | printed % | -0.925 | 1.81 | 3.19 |
| span_440_untrimmed: printed: span error before trim (trim code 8), target 440 mV | printed % | -9.93 | -7.44 | -6.19 |
| noise_1mhz: output noise at 1 MHz, code 16 | <= 50 nV/rtHz | 19.2 | 22.6 | 27.4 |
| outbuf_pm: output buffer phase margin with 2 pF MIM plus 0.5 pF, worst output level | >= 55 deg | 73.7 | 78.8 | 83.7 |
| refbuf_top_pm: phase margin of the span amplifier loop (string top) | >= 45 deg | 54.3 | 57.0 | 59.4 |
| refbuf_ctr_pm: phase margin of the centre servo loop (string bottom) | >= 45 deg | 60.4 | 62.2 | 64.0 |
| startup: from the supply reaching its value to the output settled within 5 mV | <= 20 us | 7.34 | 9.55 | 11.9 |
| power: supply power at code 16, from a transient | <= 1.5 mW | 1.01 | 1.01 | 1.01 |
| function_tt, function: worst \|output - ideal\| over all 32 codes | <= 1 LSB | 0.0380 | 0.0530 | 0.105 |
| model_rise: model against transistors: settling within 5 mV (the settle rows' half-LSB band), code 0 to 31, trim 15 | -15..15 % | -8.80 | -0.875 | 6.05 |
| model_fall: model against transistors: settling within 5 mV (the settle rows' half-LSB band), code 31 to 0, trim 15 | -15..15 % | -9.92 | -5.44 | -2.57 |
| model_worst: printed: model's worst settling within 5 mV over all 992 code transitions | <= 100 ns | 18.1 | 27.0 | 40.0 |
| settle6_rise: 6-bit: code 0 to 63, settled within 2.5 mV | <= 100 ns (stretch <= 60 ns) | - | - | - |
| settle6_fall: 6-bit: code 63 to 0, settled within 2.5 mV | <= 100 ns (stretch <= 60 ns) | - | - | - |
| dnl6_max: 6-bit: largest DNL over codes 1..63 | <= 0.3 LSB6 | - | - | - |
| dnl6_min: 6-bit: smallest DNL over codes 1..63 | >= -0.3 LSB6 | - | - | - |
| inl6_max: 6-bit: largest INL against the endpoint line | <= 0.5 LSB6 | - | - | - |
| inl6_min: 6-bit: smallest INL against the endpoint line | >= -0.5 LSB6 | - | - | - |
| function6_tt, function6: 6-bit: worst \|output - ideal\| over all 64 codes | <= 1 LSB6 | - | - | - |
| model6_rise: model against transistors: settling within 2.5 mV, 6-bit code 0 to 63, trim 15 | -15..15 % | - | - | - |
| model6_fall: model against transistors: settling within 2.5 mV, 6-bit code 63 to 0, trim 15 | -15..15 % | - | - | - |
| model6_worst: printed: model's worst settling within 2.5 mV over all 4032 6-bit code transitions | <= 100 ns | - | - | - |
| phase_function_tt, phase_function: worst \|measured phase step - k T/31\| over the bench's codes | <= 1 steps | - | - | - |
| phase_settle: printed: code edge to the clock phase within a quarter step of its final value, code 0 to 31 | printed ns | - | - | - |
| outbuf_tail_headroom: output buffer tail VDS over vdsat at code 0, trim 15 | >= 0 mV | 54.3 | - | 66.5 |
| outbuf_pair_headroom: output buffer input pair VDS over vdsat at code 0, trim 15, worse device | >= 0 mV | 752 | - | 765 |
| outbuf_tail_current: printed: output buffer tail current at code 0 over its code-16 value, trim 15 | printed | 0.938 | - | 0.946 |
| outbuf_tail_code16: printed: output buffer tail current at code 16, trim 15, from the real bias cell (sized for 40 uA) | printed uA | 27.5 | - | 31.2 |
| outbuf_pair_headroom_range: output buffer input pair VDS over vdsat, worst of codes 0 and 31, trim 15 | >= 0 mV | 330 | - | 338 |
| refamp_tail_headroom: reference amplifiers' tails VDS over vdsat, worst of both amplifiers and codes 0 and 31, trim 15 | >= 0 mV | 206 | - | 219 |
| refamp_pair_headroom: reference amplifiers' input pairs VDS over vdsat, worst of both amplifiers and codes 0 and 31, trim 15 | >= 0 mV | 143 | - | 162 |
| refamp_cascode_headroom: reference amplifiers' cascodes VDS over vdsat, worst of both amplifiers and codes 0 and 31, trim 15 | >= 0 mV | 243 | - | 264 |
| settle_rise_hump: code 0 to 31: largest excursion from the final value once the output, inside the 5 mV band, first turns back away from it | <= 2.5 mV (stretch <= 1.25 mV) | 0.478 | 0.611 | 0.805 |
| settle_fall_hump: code 31 to 0: largest excursion from the final value once the output, inside the 5 mV band, first turns back away from it | <= 2.5 mV (stretch <= 1.25 mV) | 0.509 | 0.815 | 1.22 |
| psrr_100khz: supply rejection at 100 kHz, worst of codes 0, 16, 31 and trims 0, 15 | >= 40 dB | 41.9 | 44.2 | 46.7 |
| psrr_1mhz: supply rejection at 1 MHz, worst of codes 0, 16, 31 and trims 0, 15 | >= 30 dB | 20.9 | 22.9 | 24.7 |
| psrr_10khz: printed: supply rejection at 10 kHz, worst of codes 0, 16, 31 and trims 0, 15 | printed dB | 52.8 | 55.4 | 56.7 |
| psrr_10mhz: printed: supply rejection at 10 MHz, worst of codes 0, 16, 31 and trims 0, 15 | printed dB | 5.64 | 6.70 | 7.66 |
| noise_1mhz_code0: output noise at 1 MHz, code 0, worst of trims 0 and 15 | <= 50 nV/rtHz (stretch <= 40 nV/rtHz) | 35.2 | 40.3 | 45.5 |
| noise_1mhz_code31: output noise at 1 MHz, code 31, worst of trims 0 and 15 | <= 50 nV/rtHz (stretch <= 40 nV/rtHz) | 25.3 | 29.6 | 32.8 |
| trim_write_settle: printed: V31 - V0 within 0.47 mV of its settled value, worst of the writes 0 -> 15, 15 -> 0, 7 -> 8 | <= 2 us | 0.535 | 0.726 | 1.02 |
| trim_sweep_error: printed: V31 - V0 read 2 us after each write of a trim sweep 0..15, against the settled span | -0.47..0.47 mV | -0.0545 | -0.0523 | -0.0510 |
| trim_sweep_code: printed: trim code picked from the 2 us readings against the settled ones, targets 360, 400, 440 mV | <= 0 codes | 0 | 0 | 0 |
| glitch_peak: printed: largest overshoot past the final level, worst of 15 <-> 16 and 7 <-> 8, bits on one edge or the lower bits 0.5 ns late | printed mV | 55.4 | 55.4 | 65.9 |
| glitch_impulse: printed: area of out beyond the band between the initial and final levels, worst of 15 <-> 16 and 7 <-> 8, bits on one edge or the lower bits 0.5 ns late | printed mV ns | 688 | 850 | 1093 |
| glitch_settle: printed: time from the first bit edge until out stays within 5 mV of the final level, worst of 15 <-> 16 and 7 <-> 8, bits on one edge or the lower bits 0.5 ns late | printed ns | 32.6 | 40.0 | 47.5 |
| glitch_c16_edge_peak: printed: largest overshoot past the final level, worse direction of 15 <-> 16, every bit on one edge | printed mV | 41.2 | 41.7 | 50.7 |
| glitch_c16_late_peak: printed: largest overshoot past the final level, worse direction of 15 <-> 16, the lower bits 0.5 ns late | printed mV | 55.4 | 55.4 | 65.9 |
| glitch_c16_edge_impulse: printed: area of out beyond the band between the initial and final levels, worse direction of 15 <-> 16, every bit on one edge | printed mV ns | 467 | 585 | 878 |
| glitch_c16_late_impulse: printed: area of out beyond the band between the initial and final levels, worse direction of 15 <-> 16, the lower bits 0.5 ns late | printed mV ns | 688 | 850 | 1093 |
| glitch_c16_edge_settle: printed: time from the first bit edge until out stays within 5 mV of the final level, worse direction of 15 <-> 16, every bit on one edge | printed ns | 23.8 | 31.3 | 39.6 |
| glitch_c16_late_settle: printed: time from the first bit edge until out stays within 5 mV of the final level, worse direction of 15 <-> 16, the lower bits 0.5 ns late | printed ns | 32.6 | 40.0 | 47.5 |
| glitch_c8_edge_peak: printed: largest overshoot past the final level, worse direction of 7 <-> 8, every bit on one edge | printed mV | 20.8 | 20.9 | 31.3 |
| glitch_c8_late_peak: printed: largest overshoot past the final level, worse direction of 7 <-> 8, the lower bits 0.5 ns late | printed mV | 28.7 | 32.2 | 41.6 |
| glitch_c8_edge_impulse: printed: area of out beyond the band between the initial and final levels, worse direction of 7 <-> 8, every bit on one edge | printed mV ns | 221 | 245 | 307 |
| glitch_c8_late_impulse: printed: area of out beyond the band between the initial and final levels, worse direction of 7 <-> 8, the lower bits 0.5 ns late | printed mV ns | 282 | 336 | 404 |
| glitch_c8_edge_settle: printed: time from the first bit edge until out stays within 5 mV of the final level, worse direction of 7 <-> 8, every bit on one edge | printed ns | 12.4 | 16.5 | 21.5 |
| glitch_c8_late_settle: printed: time from the first bit edge until out stays within 5 mV of the final level, worse direction of 7 <-> 8, the lower bits 0.5 ns late | printed ns | 17.0 | 22.1 | 24.8 |

Not printed by these runs: settle6_rise, settle6_fall, dnl6_max, dnl6_min, inl6_max, inl6_min, function6_tt, function6, model6_rise, model6_fall, model6_worst, phase_function_tt, phase_function, phase_settle.

## Trim procedure

On the tester, at 1.8 V and 27 C:

1. Power up with vref at 0.9 V and wait at least 20 us before the first reading.
2. For each trim code 0..15: write the trim code, wait at least 2 us, read the
   output at code 0 (V0) and at code 31 (V31).
3. Run the trim tool on the readings (a header line, then trim,v0,v31 rows in any order):

       python3 -m rigtap.trim READINGS.csv --target 0.400

   It prints the trim code whose span V31 - V0 lies nearest the target, with its span and
   error. Its exit status: 0, a code within 2 % of the target; 2, bad readings or a bad
   command line (a missing, duplicated or garbled reading, named by file and line); 3, the
   nearest code misses the 2 %; 4, the spans do not rise with the trim code.
4. Program that trim code.

A die can also be trimmed from readings taken in 6-bit mode: at each trim code, read the
output at code 0 (V0) and code 63 (V63), and write the readings under the header
`trim,v0,v63`. The 64 levels come from the same string, so V63 - V0 is 63/62 of the 5-bit
span S; the tool scales V63 - V0 by 62/63 and then picks as for 5-bit readings. The target
is still the 5-bit span S, and the printed line gives S with the V63 - V0 it came from.

The tool also checks that the span rises with the trim code, as it does on the design. A
die whose spans do not (a stuck or swapped trim bit, or a span that falls with the code) is
flagged: the tool still prints the nearest code, names the codes where the span fails to
rise, and exits with status 4, even where the nearest code is within 2 % of the target.
Where it also misses the 2 %, both notices are printed and the status stays 4.

The waits come from the trim_step and startup benches (the run of the table above). After a
trim write, V31 - V0 came within 0.47 mV (1/32 LSB at the largest span) of its settled value
in 0.53 to 1.02 us, worst of the writes 0 -> 15, 15 -> 0 and 7 -> 8, at 1.8 V and 27 C with
the tt, ss and ff processes; readings taken 2 us after each write of a 0..15 sweep were
within 0.055 mV of the settled ones and picked the same trim codes for 360, 400 and 440 mV.
Hence the 2 us wait. After power-up, with 1 us and 10 us supply ramps at codes 0 and 31,
trim 15, the output was within 5 mV of its level 7.3 to 11.9 us after the supply reached its
value, with vref held at 0.9 V from the start (ss_hot slowest); the 20 us wait is the
specification's start-up limit.

![span against trim code](span.png)

## Dynamic behaviour

The curves are drawn by `make datasheet` from `python3 -m rigtap.job` runs with nominal
devices and the core extracted; each names its run and commit in its footer (347f5af, whose
circuit is the table's). That make run stopped at the noise-against-code run, whose corners
make split at a comma; that run and the drawing were repeated by hand with the same
commands (design notes, "make datasheet split its noise_codes corners at a comma").

![full-scale steps at every corner](steps.png)

![rt and rb during the full-scale fall](reference_kick.png)

![output noise](noise.png)

The noise at 1 MHz is highest at code 0, where A_ctr's input noise reaches the output about
twice (through the capacitive copy of the string that A_ctr holds above 60 kHz), and lowest
near code 20. The specification's 50 nV/rtHz holds at every code; the end codes have rows
of their own (noise_1mhz_code0, noise_1mhz_code31).

![output noise at every code](noise_codes.png)

![loop gains](loops.png)

Supply rejection, from the supply to out, is 52 dB or more at 10 kHz and 41.9 dB or more at
100 kHz, falling about 20 dB a decade above 30 kHz to 20.9 dB at 1 MHz (ss_hot, worst of
codes 0, 16 and 31 and trims 0 and 15; the curve's run at commit 347f5af), under the
project's 30 dB row there. At 1 MHz the
core's own supply coupling (its bit drivers' rail on the tree's gates and its PMOS wells)
sets the figure: 10 mV of 1 MHz ripple on vdd gives about 0.9 mV at out. Keep the supply
quiet above 100 kHz, or filter it for the macro.

![supply rejection](psrr.png)

### Code carries

At a code carry the tap tree's levels do not switch together: the bit drivers are equal at
every level while level 0 drives about ten times the gate area of level 4, so the MSB level
switches first and the output heads for the far end before it turns back (the design
review, R20). The glitch bench steps the code 15 -> 16 -> 15 and 7 -> 8 -> 7 at trim 15,
once with every bit on one edge and once with the bits below the carry's bit 0.5 ns late,
one 300 ns slot a code, and prints for each carry and each timing the worse direction's:

- peak overshoot: the largest excursion of out past its final value, in the step's
  direction (mV);
- impulse: the area of out's distance from the band between its levels before and after
  the step, that is of max(0, out - max(Vi, Vf)) + max(0, min(Vi, Vf) - out), over the slot
  (mV ns): the part of |out - final| beyond the step's own ramp, so a clean step adds
  nothing;
- settling: from the middle of the first bit edge until out stays within 5 mV of its final
  value (ns).

The rows glitch_* in Characteristics give each figure's min, typ and max over the corners,
and the README's Results each corner's (the CI run at commit eb0a202, nominal devices, the
core extracted). At 15 -> 16 with every bit on one edge the output
overshoots by 41 to 51 mV, about 3 LSB, and is within 5 mV after 24 to 40 ns; with the lower
bits 0.5 ns late, by 55 to 66 mV, within 5 mV after 33 to 48 ns. The rising carry has the
larger peak at every corner; with the lower bits late, 16 -> 15 settles last at every
corner. The rows are printed, with no limit. A carry settles within 5 mV in 48 ns or
less, within the specification's 100 ns for a full-scale step, but for the first tens of
ns the output stands about 3 LSB past the new code's level.

The VCO port is characterised at 0.5 pF. With up to 0.7 pF every row holds: at 0.7 pF the
fall hump at trim 15 is 2.09 mV at ff_hot (row 2.5 mV) and the output buffer keeps 72.1 deg.
At 0.85 pF the fall hump is 3.09 mV, at 1 pF 4.23 mV and at 2 pF 14.1 mV, outside the
row (`python3 -m rigtap.job settle` and `outbuf_loop` on copies of commit fce9eae with the
port changed).

## Behavioural model

model/rigtap.va (Verilog-A for OpenVAF; `make build` compiles it) has the same pins:

    Vtarget = vref + voff + (k - 15.5) (s0 + t ds) / 31
    dv/dt   = min(max((Vtarget - v)/tau, -sr_fall), sr_rise),   out = v

with k and t from the pins, each code pin delayed by tdel through a first-order filter. The
model bench fits its parameters at each corner from block benches of the transistors (the
output buffer's slew and small-step settling envelope through the tree's resistance, the
core's delay, the whole circuit's DC levels) and compares its full-scale settling at trim 15
with the transistors'. The model rows compare settling at the settle rows' 5 mV band, which
lies under half an LSB at every trim. Half an LSB is S/62, 5.32 mV at trim 0 and 7.58 mV at
trim 15. From the model bench of `signoff run signoff/rigtap.toml` in the CI run at commit
a2f0ff1, the core extracted:

| corner | voff (mV) | s0 (mV) | s0 + 15 ds (mV) | tau (ns) | sr_rise (V/us) | sr_fall (V/us) | tdel (ns) | rise: transistors / model (ns) | fall: transistors / model (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.26 | 329.6 | 469.2 | 2.74 | 29.1 | 21.0 | 0.71 | 21.9 / 21.7 | 28.5 / 27.0 |
| ss_cold | -0.23 | 329.3 | 469.5 | 4.12 | 20.2 | 14.5 | 1.48 | 30.3 / 32.1 | 41.0 / 40.0 |
| ss_hot | 0.00 | 330.0 | 467.0 | 3.99 | 25.3 | 19.1 | 1.21 | 27.2 / 27.7 | 33.7 / 32.5 |
| ff_cold | 0.48 | 329.2 | 471.6 | 1.83 | 35.1 | 24.3 | 0.50 | 17.2 / 16.8 | 23.8 / 22.0 |
| ff_hot | 0.91 | 329.8 | 468.9 | 1.62 | 43.1 | 30.3 | 0.55 | 15.4 / 14.1 | 20.1 / 18.1 |

The full-scale fall, 31 -> 0, is the slowest of the model's 992 code transitions at every
corner; its settling time in that sweep is the row model_worst, in Characteristics above and
by corner in the README's Results. It reads 0.07 to 0.09 ns longer than the model's fall in
the table above (32.57 against 32.5 ns at ss_hot, 22.09 against 22.0 ns at ff_cold, in the
same run): the sweep takes a larger time step, 0.173 ns against 0.0873 ns, and the
difference was not traced further.

## Layout

The drawn core (string, tap tree and bit drivers) is 105.67 x 94.05 um, 9938 um2, with zero
DRC errors (KLayout's deck and Magic) and an LVS match in `signoff run
signoff/rigtap_core.toml` (the CI run at commit a2f0ff1).

![the drawn core](layout.png)

## Not drawn, not characterised

- Only the core (string, tap tree and bit drivers) is drawn. The bias, the reference
  buffer, the trim selector, the output buffer with its 2 pF capacitor, and the top level
  are schematics; the wires between blocks are estimates (10 to 30 fF a net). There is no
  LEF or abstract, and the density and antenna rules were not run on the core.
- The core's extraction is capacitance only: wire resistance is not extracted.
- Mismatch (ten fixed-seed samples) covers DNL, INL, the span error and the headroom of
  the output buffer and the reference amplifiers. Settling, noise, supply rejection, the
  loops, start-up, power and the model are at nominal devices.
- Not characterised: the vref input's current and impedance, code-change glitch energy,
  temperatures outside -20..85 C, ESD and latch-up (no pads in the macro).
- dacin's total capacitance is about 118.1 fF at tt against the plan's 120 fF, from separate
  runs; no bench prints it (design notes, "dacin's total capacitance has no bench of its
  own").
- The model covers levels, offset, the trim, the code delay, the slew limits and one pole.
  It leaves out the reference's recovery from the tree's kick and the output buffer's
  first wrong-way kick on a fall, so it settles up to about 10 % faster than the
  transistors (model rows above); it has no noise and no supply dependence.
- The crossed corners (slow at high supply, fast at low supply, passives against
  transistors, the mixed processes) were run on each block's shortest bench only, outside
  the sign-off; nothing failed there (design notes, "Crossed corners").
