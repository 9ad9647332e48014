# Rigtap

Rigtap is a 5-bit resistor-string DAC with a 4-bit span trim, built as a SKY130 hard macro
for a time-of-flight image sensor. It drives the secondary control input of the sensor's
demodulation-clock VCO. The PLL around that VCO is type I, so it cancels each DAC step on
its main control input, and the step becomes a phase step of the clock,
dt = dV (K'vco/Kvco) t1 / VDD (Wang and Razavi, "A 28-GHz 7.3-mW/Element Beamforming
Receiver with On-Chip LO Synthesis", section IV). K'vco/Kvco spreads from die to die, so
each die's span is trimmed once on the tester, and the 31 steps then cover one modulation
period. The output has to settle to half an LSB within 100 ns of a full-scale step, so that
the phase can move between sub-frames.

## How it works

    Vout(k) = VREF + (k - 15.5) S/31      k = code[4:0], VREF = 0.9 V
    S(t)    = 330 mV + t 140/15 mV        t = trim[3:0]

                    trim[3:0]
                        |
    vref --+--> A_top --+-- rt ------------------+
           |    ^  trim ladder and selector      |  string: 64 res_high_po units,
           |    +-- (only A_top's gate sees a    |  32 segments, ctr at the middle
           |         trim switch)                |
           +--> A_ctr -- rb ---------------------+
                ^  senses ctr below ~60 kHz, a   |
                   capacitive copy of the string |
                   (rt and rb) above             |
    code[4:0] --> bit drivers --> 5-level LVT transmission-gate tree --> dacin
                                                                          |
                     outbuf: two-stage Miller follower, LVT pair  <-------+
                                                                          |
                                      out --+-- 2 pF cap_mim_m3_1 (in the IP)
                                            +-- VCO port, 0.5 pF
    bias: weak-inversion beta multiplier with start-up, 10 uA to each amplifier

The span is set inside the reference buffer. A_top is a non-inverting amplifier whose
feedback fraction is picked from a 16-tap ladder by the trim code, so the string top sits
at VREF/f(t) and no string or ladder current flows through a trim switch. A_ctr holds the
string's centre tap at VREF by driving its bottom. The span is VREF times resistor ratios,
so it does not move with process or temperature, and the trim takes out the ratio error
together with the die's own K'vco/Kvco. A full-scale code step dumps the tap tree's charge
on the string. We keep it from moving rb by letting A_ctr sense, above about 60 kHz, a
capacitive copy of the string (31/64 of rt and 33/64 of rb, the centre tap's own share)
instead of the centre tap itself, so that the tree's charge stays outside the fast loop
while a trim write or power-up still settles inside it (see the design notes).

## Results

All figures below come from one run of `signoff run signoff/rigtap.toml` on the
schematic (every block as transistors, the core with wire estimates, no layout yet). Rows
with mismatch ran 10 fixed-seed samples; ranges cover trim codes 0 and 15 and all samples.

| row (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| full-scale rise to 5 mV (<= 100 ns; stretch 60) | 17.7..20.8 ns | 24.3..29.0 | 22.9..26.4 | 13.3..16.1 | 12.4..14.6 |
| full-scale fall to 5 mV (<= 100 ns; stretch 60) | 20.7..27.4 ns | 29.0..38.9 | 24.8..31.9 | 17.1..23.0 | 16.4..21.5 |
| DNL (+-0.3 LSB) | -0.049..0.051 | -0.050..0.051 | -0.049..0.050 | -0.050..0.052 | -0.049..0.051 |
| INL (+-0.5 LSB; stretch +-0.25) | -0.072..0.114 | -0.074..0.112 | -0.074..0.110 | -0.072..0.116 | -0.073..0.112 |
| span error after trim, 360 mV (+-2 %) | -1.22..1.17 % | -1.36..1.31 | -1.19..1.30 | -1.20..1.14 | -1.22..1.03 |
| span error after trim, 400 mV (+-2 %) | -1.13..0.42 % | -0.65..1.13 | -0.67..1.01 | -0.97..0.66 | -1.21..0.36 |
| span error after trim, 440 mV (+-2 %) | -0.95..0.82 % | -0.87..0.75 | -1.19..0.50 | -0.82..0.77 | -1.24..0.28 |
| output noise at 1 MHz, code 16 (<= 50 nV/rtHz) | 31.3 | 32.3 | 38.7 | 25.6 | 31.4 |
| output buffer phase margin (>= 55 deg) | 73.5 | 78.1 | 77.2 | 70.3 | 69.4 |
| span loop phase margin (>= 45 deg) | 61.8 | 71.4 | 66.8 | 56.3 | 53.7 |
| centre loop phase margin (>= 45 deg) | 64.5 | 68.6 | 68.6 | 60.0 | 60.7 |
| start-up after the supply ramp (<= 20 us) | 8.8 us | 12.9 | 12.9 | 5.3 | 5.2 |
| supply power, code 16 (<= 1.5 mW, tt only) | 0.83 mW | | | | |
| worst code error, all 32 codes, trim 8 (<= 1 LSB) | 0.32 LSB | 0.28 | 0.33 | 0.33 | 0.51 |

The span error before trim (trim code 8 against each target) is printed too: 10.9..14.3 %
for 360 mV, -0.16..2.91 % for 400 mV and -9.24..-6.45 % for 440 mV over all corners and
samples. The model rows (model against transistors within 15 %) are not measured, because
the Verilog-A model is not built yet. `signoff/pending` lists every open item.

## Running

The main job, the whole circuit stepped through all 32 codes at typical (about a minute):

    make run

The tests of the measurement and trim code:

    make test

`make blocks CORNER=ss_cold` runs the block benches at one corner, and `make signoff` runs
the whole sign-off (about 10 minutes on 8 cores). CI runs `bash .ci/run`.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which runs
the benches over corners and mismatch and holds each figure to the locked limits. Only a
run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list. It also needs ngspice (45 here; CI installs Debian's
if none is present), the SKY130 kit under `$PDK_ROOT`, and Python 3 with NumPy and pytest.

## Pins

| pin | direction | level | description |
|---|---|---|---|
| vdd, vss | supply | 1.62..1.98 V | supply and ground |
| vref | input | 0.9 V | reference; the benches drive it through 1 kOhm |
| code0..code4 | input | CMOS | DAC code, code0 is the LSB, static between steps |
| trim0..trim3 | input | CMOS | span trim, trim0 is the LSB, static after the tester's trim |
| out | output | 0.665..1.135 V | to the VCO's secondary control, 0.5 pF |

## What is where

| path | content |
|---|---|
| netlist/ | one SPICE subcircuit a block: bias, refamp, trimsel, refbuf, string, taptree, core, outbuf and the top, rigtap |
| bench/ | whole-circuit benches of the sign-off (plain ngspice decks); bench/blocks/ the block benches |
| rigtap/ | measurement code: settling, DNL and INL, loop gain, noise, the trim picker and the span command bench |
| tests/ | tests of that code; tests/cases/ holds the trim cases |
| signoff/ | rigtap.toml, the locked limits and the pending list |
| docs/ | design notes (failures, fixes, on-resistance sweeps) and the review table |
