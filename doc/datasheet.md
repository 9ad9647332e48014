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
the output and its 2 pF capacitor. A beta-multiplier bias with start-up feeds every
amplifier.

## Pins

| pin | direction | level | description |
|---|---|---|---|
| vdd, vss | supply | 1.62..1.98 V | supply and ground |
| vref | input | 0.9 V | reference; characterised through 1 kOhm |
| code0..code4 | input | CMOS | DAC code, code0 is the LSB |
| trim0..trim3 | input | CMOS | span trim, trim0 is the LSB, static after the tester's trim |
| out | output | 0.665..1.135 V | to the VCO's secondary control; 2 pF inside the macro, characterised with a 0.5 pF port |

## Transfer function

    Vout(k) = VREF + (k - 15.5) S/31 + Voff      k = code[4:0] = 0..31
    S(t)    = 330 mV + t 140/15 mV                t = trim[3:0] = 0..15 (design values)

VREF = 0.9 V, so the output spans 0.735..1.065 V at trim 0 and 0.665..1.135 V at trim 15.
The span is VREF times resistor ratios, so process and temperature move it little; what
moves it is mismatch in the ladder, the string and the amplifiers. At trim code 8, before
trim (design value 404.7 mV), it lay -1.5..4.6 % about a 400 mV target over corners and ten
mismatch samples (rows span_*_untrimmed below), within about 3 % of the design value. The
tester's trim takes that out together with the die's own K'vco/Kvco, and the trimmed span
stays within 1.3 % of its target at every corner.

![levels and DNL/INL](levels.png)

## Characteristics

Over the specification's corners: tt (1.8 V, 27 C); ss at 1.62 V, -20 C and 85 C with high
resistors and capacitors; ff at 1.98 V, -20 C and 85 C with low ones. Min and max take
every corner, trim codes 0 and 15 where a row names them, and ten fixed-seed mismatch
samples where a row has them (DNL, INL, span, headroom); typ is the median at tt. Two runs,
side by side:

- schematic: `signoff sim signoff/rigtap.toml` with every bench and `--schematic` at commit
  5a555ba: every block as its transistor schematic, the core without wire loads inside it;
- extracted: `bash .ci/run` on a clean clone at commit 9fe668d (the same circuit and benches;
  it adds only design notes), whose `signoff run signoff/rigtap.toml` is the sign-off: the
  core as its extracted layout (capacitance only), the other blocks as schematics with wire
  estimates between blocks.

The rows of the 6-bit mode and of the phase steps are not built yet, so they have no
figure and are listed under the table.

A limit in brackets is a stretch goal, printed and not required; "printed" rows have no
limit. A dash is a run that does not measure that row. The table is printed by
`python3 -m rigtap.table SCHEMATIC EXTRACTED --datasheet` from the two runs' values files.

| row | limit | schematic min | schematic typ | schematic max | extracted min | extracted typ | extracted max |
|---|---|---|---|---|---|---|---|
| settle_rise: code 0 to 31, settled within 5 mV | <= 100 ns (stretch <= 60 ns) | 12.7 | 19.8 | 29.8 | 13.0 | 20.1 | 30.1 |
| settle_fall: code 31 to 0, settled within 5 mV | <= 100 ns (stretch <= 60 ns) | 15.2 | 24.6 | 39.9 | 15.5 | 25.0 | 40.5 |
| dnl_max: largest DNL over codes 1..31 | <= 0.3 LSB | 0.0282 | 0.0362 | 0.0516 | 0.0210 | 0.0295 | 0.0461 |
| dnl_min: smallest DNL over codes 1..31 | >= -0.3 LSB | -0.0500 | -0.0373 | -0.0240 | -0.0465 | -0.0367 | -0.0187 |
| inl_max: largest INL against the endpoint line | <= 0.5 LSB (stretch <= 0.25 LSB) | 0.00265 | 0.0470 | 0.122 | 0.0171 | 0.0429 | 0.107 |
| inl_min: smallest INL against the endpoint line | >= -0.5 LSB (stretch >= -0.25 LSB) | -0.0816 | -0.0378 | -0.000343 | -0.0741 | -0.0331 | -0.00270 |
| span_360: span error, trimmed once at 1.8 V 27 C, read at the corner; target 360 mV | -2..2 % | -0.942 | 0.175 | 1.14 | -1.22 | 0.184 | 1.21 |
| span_400: span error, trimmed once at 1.8 V 27 C, read at the corner; target 400 mV | -2..2 % | -1.19 | 0.148 | 1.25 | -1.00 | -0.156 | 1.09 |
| span_440: span error, trimmed once at 1.8 V 27 C, read at the corner; target 440 mV | -2..2 % | -1.11 | -0.514 | 0.986 | -1.18 | -0.717 | 1.13 |
| span_360_untrimmed: printed: span error before trim (trim code 8), target 360 mV | printed % | 9.54 | 11.7 | 15.3 | 9.43 | 11.6 | 16.2 |
| span_400_untrimmed: printed: span error before trim (trim code 8), target 400 mV | printed % | -1.41 | 0.569 | 3.77 | -1.51 | 0.440 | 4.56 |
| span_440_untrimmed: printed: span error before trim (trim code 8), target 440 mV | printed % | -10.4 | -8.57 | -5.66 | -10.5 | -8.69 | -4.94 |
| noise_1mhz: output noise at 1 MHz, code 16 | <= 50 nV/rtHz | 21.7 | 25.9 | 31.3 | 21.7 | 25.9 | 31.3 |
| outbuf_pm: output buffer phase margin with 2 pF MIM plus 0.5 pF, worst output level | >= 55 deg | 73.7 | 78.7 | 83.6 | 73.7 | 78.8 | 83.7 |
| refbuf_top_pm: phase margin of the span amplifier loop (string top) | >= 45 deg | 80.7 | 86.4 | 93.8 | 80.6 | 86.3 | 93.8 |
| refbuf_ctr_pm: phase margin of the centre servo loop (string bottom) | >= 45 deg | 95.8 | 98.9 | 102 | 95.7 | 98.8 | 102 |
| startup: from the supply reaching its value to the output settled within 5 mV | <= 20 us | 4.89 | 6.40 | 8.08 | 4.90 | 6.42 | 8.11 |
| power: supply power at code 16, from a transient | <= 1.5 mW | 0.831 | 0.831 | 0.831 | 0.831 | 0.831 | 0.831 |
| function_tt, function: worst \|output - ideal\| over all 32 codes | <= 1 LSB | 0.0491 | 0.0610 | 0.106 | 0.0490 | 0.0621 | 0.107 |
| model_rise: model against transistors: settling within 5 mV (the settle rows' half-LSB band), code 0 to 31, trim 15 | -15..15 % | -9.30 | -0.496 | 6.57 | -9.76 | -0.982 | 6.71 |
| model_fall: model against transistors: settling within 5 mV (the settle rows' half-LSB band), code 31 to 0, trim 15 | -15..15 % | -8.31 | -3.73 | -0.908 | -9.51 | -4.58 | -1.41 |
| model_worst: printed: model's worst settling within 5 mV over all 992 code transitions | <= 100 ns | 17.9 | 26.8 | 39.6 | 18.1 | 27.0 | 39.9 |
| settle6_rise: 6-bit: code 0 to 63, settled within 2.5 mV | <= 100 ns (stretch <= 60 ns) | - | - | - | - | - | - |
| settle6_fall: 6-bit: code 63 to 0, settled within 2.5 mV | <= 100 ns (stretch <= 60 ns) | - | - | - | - | - | - |
| dnl6_max: 6-bit: largest DNL over codes 1..63 | <= 0.3 LSB6 | - | - | - | - | - | - |
| dnl6_min: 6-bit: smallest DNL over codes 1..63 | >= -0.3 LSB6 | - | - | - | - | - | - |
| inl6_max: 6-bit: largest INL against the endpoint line | <= 0.5 LSB6 | - | - | - | - | - | - |
| inl6_min: 6-bit: smallest INL against the endpoint line | >= -0.5 LSB6 | - | - | - | - | - | - |
| function6_tt, function6: 6-bit: worst \|output - ideal\| over all 64 codes | <= 1 LSB6 | - | - | - | - | - | - |
| model6_rise: model against transistors: settling within 2.5 mV, 6-bit code 0 to 63, trim 15 | -15..15 % | - | - | - | - | - | - |
| model6_fall: model against transistors: settling within 2.5 mV, 6-bit code 63 to 0, trim 15 | -15..15 % | - | - | - | - | - | - |
| model6_worst: printed: model's worst settling within 2.5 mV over all 4032 6-bit code transitions | <= 100 ns | - | - | - | - | - | - |
| phase_function_tt, phase_function: worst \|measured phase step - k T/31\| over the bench's codes | <= 1 steps | - | - | - | - | - | - |
| phase_settle: printed: code edge to the clock phase within a quarter step of its final value, code 0 to 31 | printed ns | - | - | - | - | - | - |
| outbuf_tail_headroom: output buffer tail VDS over vdsat at code 0, trim 15 | >= 0 mV | 52.4 | - | 68.9 | 49.4 | - | 69.8 |
| outbuf_pair_headroom: output buffer input pair VDS over vdsat at code 0, trim 15, worse device | >= 0 mV | 744 | - | 768 | 743 | - | 772 |
| outbuf_tail_current: printed: output buffer tail current at code 0 over its code-16 value, trim 15 | printed | 0.937 | - | 0.947 | 0.935 | - | 0.947 |
| outbuf_tail_code16: printed: output buffer tail current at code 16, trim 15, from the real bias cell (sized for 40 uA) | printed uA | 27.0 | - | 31.6 | 27.0 | - | 31.6 |
| settle_rise_hump: code 0 to 31: largest excursion from the final value after the output first enters the 5 mV band | <= 2.5 mV | 0.667 | 0.930 | 1.31 | 0.706 | 0.970 | 1.32 |
| settle_fall_hump: code 31 to 0: largest excursion from the final value after the output first enters the 5 mV band | <= 2.5 mV | 0.887 | 1.42 | 2.19 | 0.889 | 1.44 | 2.24 |
| trim_write_settle: printed: V31 - V0 within 0.47 mV of its settled value, worst of the writes 0 -> 15, 15 -> 0, 7 -> 8 | <= 2 us | 0.323 | 0.439 | 0.574 | 0.323 | 0.440 | 0.575 |
| trim_sweep_error: printed: V31 - V0 read 2 us after each write of a trim sweep 0..15, against the settled span | -0.47..0.47 mV | -0.00991 | 0.00989 | 0.0100 | -0.00885 | 0.00961 | 0.00982 |
| trim_sweep_code: printed: trim code picked from the 2 us readings against the settled ones, targets 360, 400, 440 mV | <= 0 codes | 0 | 0 | 0 | 0 | 0 | 0 |

Not printed by these runs: settle6_rise, settle6_fall, dnl6_max, dnl6_min, inl6_max, inl6_min, function6_tt, function6, model6_rise, model6_fall, model6_worst, phase_function_tt, phase_function, phase_settle.

## Trim procedure

On the tester, at 1.8 V and 27 C:

1. Power up and wait at least 20 us before the first reading.
2. For each trim code 0..15: write the trim code, wait at least 2 us, read the
   output at code 0 (V0) and at code 31 (V31).
3. Run the trim tool on the readings (a header line, then trim,v0,v31 rows in any order):

       python3 -m rigtap.trim READINGS.csv --target 0.400

   It prints the trim code whose span V31 - V0 lies nearest the target, with its span and
   error, and exits non-zero on a missing, duplicated or garbled reading, or when no code
   comes within 2 % of the target.
4. Program that trim code.

The waits come from the trim_step and startup benches (the extracted run of the table above; the schematic run gives the same times within
0.03 us). After a trim write,
V31 - V0 came within 0.47 mV (1/32 LSB at the largest span) of its settled value in 0.32 to
0.57 us, worst of the writes 0 -> 15, 15 -> 0 and 7 -> 8, at 1.8 V and 27 C with the tt, ss
and ff processes; readings taken 2 us after each write of a 0..15 sweep were within 0.01 mV
of the settled ones and picked the same trim codes for 360, 400 and 440 mV. Hence the
2 us wait. After power-up, with 1 us and 10 us supply ramps at codes 0 and 31, trim 15, the
output was within 5 mV of its level 4.9 to 8.1 us after the supply reached its value (ss_hot
slowest); the 20 us wait is the specification's start-up limit.

![span against trim code](span.png)

## Dynamic behaviour

The curves are drawn by `make datasheet` from `python3 -m rigtap.job` runs with nominal
devices and the core extracted; each names its run and commit in its footer (378e29f). Their
circuit is the table's. The settling curves use the settle bench's largest time step of
0.5 ns, which the table's runs did not yet use (0.2 ns). With it the settling times of the
sign-off moved by 0.034 ns at most (`bash .ci/run` at commit 509046e against `signoff sim
signoff/rigtap.toml settle` at 1a7d975, extracted core; design notes, "CI's CPU").

![full-scale steps at every corner](steps.png)

![rt and rb during the full-scale fall](reference_kick.png)

![output noise](noise.png)

![loop gains](loops.png)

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
trim 15. From the extracted run (the model bench of `signoff run signoff/rigtap.toml` in the CI
run at commit 9fe668d, the core extracted):

| corner | voff (mV) | s0 (mV) | s0 + 15 ds (mV) | tau (ns) | sr_rise (V/us) | sr_fall (V/us) | tdel (ns) | rise: transistors / model (ns) | fall: transistors / model (ns) | worst of 992 transitions (model) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.32 | 329.6 | 468.9 | 2.74 | 29.1 | 21.0 | 0.71 | 21.9 / 21.7 | 28.2 / 26.9 | 27.0 ns, 31 -> 0 |
| ss_cold | -0.18 | 329.1 | 468.9 | 4.12 | 20.2 | 14.5 | 1.48 | 30.1 / 32.1 | 40.5 / 39.9 | 39.9 ns, 31 -> 0 |
| ss_hot | 0.02 | 330.1 | 466.8 | 3.99 | 25.3 | 19.1 | 1.21 | 27.2 / 27.7 | 33.3 / 32.5 | 32.6 ns, 31 -> 0 |
| ff_cold | 0.58 | 329.1 | 471.1 | 1.83 | 35.1 | 24.3 | 0.50 | 17.2 / 16.8 | 23.6 / 22.0 | 22.1 ns, 31 -> 0 |
| ff_hot | 0.97 | 330.1 | 468.8 | 1.62 | 43.1 | 30.3 | 0.55 | 15.6 / 14.1 | 20.0 / 18.1 | 18.1 ns, 31 -> 0 |

The full-scale fall is the slowest of all 992 code transitions at every corner.

## Layout

The drawn core (string, tap tree and bit drivers) is 105.67 x 94.05 um, 9938 um2, with zero
DRC errors (KLayout's deck and Magic) and an LVS match in `signoff run
signoff/rigtap_core.toml` (the CI run at commit 9fe668d).

![the drawn core](layout.png)

## Not drawn, not characterised

- Only the core (string, tap tree and bit drivers) is drawn. The bias, the reference
  buffer, the trim selector, the output buffer with its 2 pF capacitor, and the top level
  are schematics; the wires between blocks are estimates (10 to 30 fF a net). There is no
  LEF or abstract, and the density and antenna rules were not run on the core.
- The core's extraction is capacitance only: wire resistance is not extracted.
- Mismatch (ten fixed-seed samples) covers DNL, INL, the span error and the output buffer's
  headroom. Settling, noise, the loops, start-up, power and the model are at nominal
  devices.
- Not characterised: supply rejection, the vref input's current and impedance, code-change
  glitch energy, temperatures outside -20..85 C, ESD and latch-up (no pads in the macro).
- dacin's total capacitance is about 118.1 fF at tt against the plan's 120 fF, from separate
  runs; no bench prints it (the design notes say why).
- The model covers levels, offset, the trim, the code delay, the slew limits and one pole.
  It leaves out the reference's recovery from the tree's kick and the output buffer's
  first wrong-way kick on a fall, so it settles up to about 10 % faster than the
  transistors (model rows above); it has no noise and no supply dependence.
- The crossed corners (slow at high supply, fast at low supply, passives against
  transistors, the mixed processes) were run on each block's shortest bench only, outside
  the sign-off; nothing failed there (design notes, "Crossed corners").
