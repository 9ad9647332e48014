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
while a trim write or power-up still settles inside it (design notes, "Full-scale fall took
78 ns at typical" and "Trim writes settled through the slow sense path (R12)").

Both reference amplifiers are two-stage with cascode (Ahuja) compensation: the Miller
current returns through a common-gate device into the input pair's drain, so that above the
dominant pole the second stage's gate rides on its mirror, on vdd, and the supply finds no
path through the Miller capacitor. A series RC on that gate damps the inner loop after the
tree's kick. Their input pairs are large (192/1.5 um) for low noise at the end codes, where
A_ctr's noise reaches the output about twice. The trim selector's drivers and wells sit on
a local RC supply, so that the supply does not reach A_top's input through their gates.

Rigtap has no clocked logic. The code and trim pins are static levels that steer
transmission gates, so the project has no Icarus reset test and no OpenROAD run.

## Results

The table comes from `bash .ci/run` on a clean clone at commit eb0a202 with an empty HOME
and a read-only copy of the project's shared documents and lock beside it. Its `signoff run
signoff/rigtap.toml` simulates the core (string, tap tree and bit drivers) as its extracted
layout (capacitance only, fingers merged by `make extract`) and the other blocks as their
schematics with the wire estimates between blocks. It exited 0 after 2957 s on 8 cores,
with rigtap.toml SIGNOFF OPEN (only the pending rows fail), rigtap_core.toml SIGNOFF PASS,
and the lock compared and passed in both. Every figure of every row, at every corner, trim
code and sample, is the one that the CI run at commit a2f0ff1 gave (doc/runs/values-a2f0ff1.csv
and values-eb0a202.csv differ only by the glitch rows, which are new); the circuit is the
same, and the benches were reworked in between (design notes, "Benches ready for two modes").

Each cell is the range over trim codes 0 and 15 where a row asks for both, over codes 0, 16
and 31 where a bench takes the worst of them (the loops, supply rejection), and over ten
fixed-seed mismatch samples where a row asks for them (DNL, INL, span and headroom). A dash
is a corner that a row does not run at. The table is printed by `python3 -m rigtap.table`
from the run's `spec/values.csv`.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| settle_rise: code 0 to 31, settled within 5 mV | <= 100 ns (stretch <= 60 ns) | 18.3..21.9 | 25.1..30.3 | 23.3..27.2 | 14.1..17.2 | 12.8..15.4 |
| settle_fall: code 31 to 0, settled within 5 mV | <= 100 ns (stretch <= 60 ns) | 21.8..28.5 | 31.0..41.0 | 26.6..33.7 | 17.8..23.8 | 15.5..20.1 |
| dnl_max: largest DNL over codes 1..31 | <= 0.3 LSB | 0.0236..0.0464 | 0.0239..0.0467 | 0.0232..0.0456 | 0.0241..0.0474 | 0.0235..0.0462 |
| dnl_min: smallest DNL over codes 1..31 | >= -0.3 LSB | -0.0402..-0.0257 | -0.0403..-0.0258 | -0.0396..-0.0253 | -0.0408..-0.0261 | -0.0402..-0.0256 |
| inl_max: largest INL against the endpoint line | <= 0.5 LSB (stretch <= 0.25 LSB) | 0.00940..0.0778 | 0.00984..0.0799 | 0.00892..0.0774 | 0.00997..0.0791 | 0.00916..0.0769 |
| inl_min: smallest INL against the endpoint line | >= -0.5 LSB (stretch >= -0.25 LSB) | -0.0852..-0.00486 | -0.0845..-0.00429 | -0.0829..-0.00430 | -0.0879..-0.00509 | -0.0855..-0.00507 |
| span_360: span error, trimmed once at 1.8 V 27 C, read at the corner; target 360 mV | -2..2 % | -1.18..1.29 | -1.29..0.947 | -1.27..0.798 | -1.13..1.27 | -1.09..1.15 |
| span_400: span error, trimmed once at 1.8 V 27 C, read at the corner; target 400 mV | -2..2 % | -0.637..1.05 | -0.888..1.01 | -0.925..0.801 | -1.05..0.837 | -1.24..0.499 |
| span_440: span error, trimmed once at 1.8 V 27 C, read at the corner; target 440 mV | -2..2 % | -1.06..1.07 | -0.899..1.16 | -1.30..0.806 | -0.861..0.893 | -1.21..0.448 |
| span_360_untrimmed: printed: span error before trim (trim code 8), target 360 mV | printed % | 10.4..14.4 | 10.1..14.6 | 10.1..14.2 | 10.7..14.7 | 10.6..14.2 |
| span_400_untrimmed: printed: span error before trim (trim code 8), target 400 mV | printed % | -0.637..2.98 | -0.888..3.18 | -0.925..2.81 | -0.335..3.19 | -0.445..2.80 |
| span_440_untrimmed: printed: span error before trim (trim code 8), target 440 mV | printed % | -9.67..-6.38 | -9.90..-6.20 | -9.93..-6.54 | -9.40..-6.19 | -9.50..-6.54 |
| noise_1mhz: output noise at 1 MHz, code 16 | <= 50 nV/rtHz | 22.6 | 23.4 | 27.4 | 19.2 | 23.2 |
| outbuf_pm: output buffer phase margin with 2 pF MIM plus 0.5 pF, worst output level | >= 55 deg | 78.8 | 83.7 | 81.9 | 76.3 | 73.7 |
| refbuf_top_pm: phase margin of the span amplifier loop (string top) | >= 45 deg | 57.0 | 59.4 | 59.4 | 54.3 | 54.6 |
| refbuf_ctr_pm: phase margin of the centre servo loop (string bottom) | >= 45 deg | 62.2 | 62.7 | 64.0 | 60.4 | 61.3 |
| startup: from the supply reaching its value to the output settled within 5 mV | <= 20 us | 9.55 | 10.8 | 11.9 | 7.34 | 7.97 |
| power: supply power at code 16, from a transient | <= 1.5 mW | 1.01 | - | - | - | - |
| function_tt, function: worst \|output - ideal\| over all 32 codes | <= 1 LSB | 0.0530 | 0.0380 | 0.0628 | 0.0530 | 0.105 |
| model_rise: model against transistors: settling within 5 mV (the settle rows' half-LSB band), code 0 to 31, trim 15 | -15..15 % | -0.875 | 6.05 | 1.70 | -2.59 | -8.80 |
| model_fall: model against transistors: settling within 5 mV (the settle rows' half-LSB band), code 31 to 0, trim 15 | -15..15 % | -5.44 | -2.57 | -3.47 | -7.49 | -9.92 |
| model_worst: printed: model's worst settling within 5 mV over all 992 code transitions | <= 100 ns | 27.0 | 40.0 | 32.6 | 22.1 | 18.1 |
| settle6_rise: 6-bit: code 0 to 63, settled within 2.5 mV | <= 100 ns (stretch <= 60 ns) | - | - | - | - | - |
| settle6_fall: 6-bit: code 63 to 0, settled within 2.5 mV | <= 100 ns (stretch <= 60 ns) | - | - | - | - | - |
| dnl6_max: 6-bit: largest DNL over codes 1..63 | <= 0.3 LSB6 | - | - | - | - | - |
| dnl6_min: 6-bit: smallest DNL over codes 1..63 | >= -0.3 LSB6 | - | - | - | - | - |
| inl6_max: 6-bit: largest INL against the endpoint line | <= 0.5 LSB6 | - | - | - | - | - |
| inl6_min: 6-bit: smallest INL against the endpoint line | >= -0.5 LSB6 | - | - | - | - | - |
| function6_tt, function6: 6-bit: worst \|output - ideal\| over all 64 codes | <= 1 LSB6 | - | - | - | - | - |
| model6_rise: model against transistors: settling within 2.5 mV, 6-bit code 0 to 63, trim 15 | -15..15 % | - | - | - | - | - |
| model6_fall: model against transistors: settling within 2.5 mV, 6-bit code 63 to 0, trim 15 | -15..15 % | - | - | - | - | - |
| model6_worst: printed: model's worst settling within 2.5 mV over all 4032 6-bit code transitions | <= 100 ns | - | - | - | - | - |
| phase_function_tt, phase_function: worst \|measured phase step - k T/31\| over the bench's codes | <= 1 steps | - | - | - | - | - |
| phase_settle: printed: code edge to the clock phase within a quarter step of its final value, code 0 to 31 | printed ns | - | - | - | - | - |
| outbuf_tail_headroom: output buffer tail VDS over vdsat at code 0, trim 15 | >= 0 mV | - | 54.3..66.5 | - | - | - |
| outbuf_pair_headroom: output buffer input pair VDS over vdsat at code 0, trim 15, worse device | >= 0 mV | - | 752..765 | - | - | - |
| outbuf_tail_current: printed: output buffer tail current at code 0 over its code-16 value, trim 15 | printed | - | 0.938..0.946 | - | - | - |
| outbuf_tail_code16: printed: output buffer tail current at code 16, trim 15, from the real bias cell (sized for 40 uA) | printed uA | - | 27.5..31.2 | - | - | - |
| outbuf_pair_headroom_range: output buffer input pair VDS over vdsat, worst of codes 0 and 31, trim 15 | >= 0 mV | - | 330..338 | - | - | - |
| refamp_tail_headroom: reference amplifiers' tails VDS over vdsat, worst of both amplifiers and codes 0 and 31, trim 15 | >= 0 mV | - | 206..219 | - | - | - |
| refamp_pair_headroom: reference amplifiers' input pairs VDS over vdsat, worst of both amplifiers and codes 0 and 31, trim 15 | >= 0 mV | - | 143..162 | - | - | - |
| refamp_cascode_headroom: reference amplifiers' cascodes VDS over vdsat, worst of both amplifiers and codes 0 and 31, trim 15 | >= 0 mV | - | 243..264 | - | - | - |
| settle_rise_hump: code 0 to 31: largest excursion from the final value once the output, inside the 5 mV band, first turns back away from it | <= 2.5 mV (stretch <= 1.25 mV) | 0.503..0.719 | 0.478..0.675 | 0.494..0.674 | 0.535..0.805 | 0.532..0.798 |
| settle_fall_hump: code 31 to 0: largest excursion from the final value once the output, inside the 5 mV band, first turns back away from it | <= 2.5 mV (stretch <= 1.25 mV) | 0.669..0.961 | 0.532..0.765 | 0.509..0.738 | 0.869..1.22 | 0.794..1.14 |
| psrr_100khz: supply rejection at 100 kHz, worst of codes 0, 16, 31 and trims 0, 15 | >= 40 dB | 44.2 | 42.1 | 41.9 | 46.7 | 46.3 |
| psrr_1mhz: supply rejection at 1 MHz, worst of codes 0, 16, 31 and trims 0, 15 | >= 30 dB | 22.9 | 21.3 | 20.9 | 24.7 | 24.4 |
| psrr_10khz: printed: supply rejection at 10 kHz, worst of codes 0, 16, 31 and trims 0, 15 | printed dB | 55.4 | 52.8 | 53.0 | 56.7 | 54.8 |
| psrr_10mhz: printed: supply rejection at 10 MHz, worst of codes 0, 16, 31 and trims 0, 15 | printed dB | 6.70 | 5.64 | 5.89 | 7.66 | 7.44 |
| noise_1mhz_code0: output noise at 1 MHz, code 0, worst of trims 0 and 15 | <= 50 nV/rtHz (stretch <= 40 nV/rtHz) | 40.3 | 37.4 | 45.5 | 35.2 | 42.6 |
| noise_1mhz_code31: output noise at 1 MHz, code 31, worst of trims 0 and 15 | <= 50 nV/rtHz (stretch <= 40 nV/rtHz) | 29.6 | 26.6 | 32.8 | 25.3 | 30.9 |
| trim_write_settle: printed: V31 - V0 within 0.47 mV of its settled value, worst of the writes 0 -> 15, 15 -> 0, 7 -> 8 | <= 2 us | 0.726 | 1.02 | - | 0.535 | - |
| trim_sweep_error: printed: V31 - V0 read 2 us after each write of a trim sweep 0..15, against the settled span | -0.47..0.47 mV | -0.0523 | -0.0545 | - | -0.0510 | - |
| trim_sweep_code: printed: trim code picked from the 2 us readings against the settled ones, targets 360, 400, 440 mV | <= 0 codes | 0 | 0 | - | 0 | - |
| glitch_peak: printed: largest overshoot past the final level, worst of 15 <-> 16 and 7 <-> 8, bits on one edge or the lower bits 0.5 ns late | printed mV | 55.4 | 61.0 | 63.1 | 56.4 | 65.9 |
| glitch_impulse: printed: area of out beyond the band between the initial and final levels, worst of 15 <-> 16 and 7 <-> 8, bits on one edge or the lower bits 0.5 ns late | printed mV ns | 850 | 1093 | 1006 | 688 | 756 |
| glitch_settle: printed: time from the first bit edge until out stays within 5 mV of the final level, worst of 15 <-> 16 and 7 <-> 8, bits on one edge or the lower bits 0.5 ns late | printed ns | 40.0 | 43.7 | 47.5 | 32.6 | 34.2 |
| glitch_c16_edge_peak: printed: largest overshoot past the final level, worse direction of 15 <-> 16, every bit on one edge | printed mV | 41.7 | 49.4 | 50.7 | 41.2 | 48.1 |
| glitch_c16_late_peak: printed: largest overshoot past the final level, worse direction of 15 <-> 16, the lower bits 0.5 ns late | printed mV | 55.4 | 61.0 | 63.1 | 56.4 | 65.9 |
| glitch_c16_edge_impulse: printed: area of out beyond the band between the initial and final levels, worse direction of 15 <-> 16, every bit on one edge | printed mV ns | 585 | 878 | 782 | 490 | 467 |
| glitch_c16_late_impulse: printed: area of out beyond the band between the initial and final levels, worse direction of 15 <-> 16, the lower bits 0.5 ns late | printed mV ns | 850 | 1093 | 1006 | 688 | 756 |
| glitch_c16_edge_settle: printed: time from the first bit edge until out stays within 5 mV of the final level, worse direction of 15 <-> 16, every bit on one edge | printed ns | 31.3 | 39.6 | 37.9 | 26.5 | 23.8 |
| glitch_c16_late_settle: printed: time from the first bit edge until out stays within 5 mV of the final level, worse direction of 15 <-> 16, the lower bits 0.5 ns late | printed ns | 40.0 | 43.7 | 47.5 | 32.6 | 34.2 |
| glitch_c8_edge_peak: printed: largest overshoot past the final level, worse direction of 7 <-> 8, every bit on one edge | printed mV | 20.9 | 20.8 | 22.4 | 21.9 | 31.3 |
| glitch_c8_late_peak: printed: largest overshoot past the final level, worse direction of 7 <-> 8, the lower bits 0.5 ns late | printed mV | 32.2 | 28.7 | 31.9 | 32.0 | 41.6 |
| glitch_c8_edge_impulse: printed: area of out beyond the band between the initial and final levels, worse direction of 7 <-> 8, every bit on one edge | printed mV ns | 245 | 307 | 271 | 221 | 232 |
| glitch_c8_late_impulse: printed: area of out beyond the band between the initial and final levels, worse direction of 7 <-> 8, the lower bits 0.5 ns late | printed mV ns | 336 | 404 | 371 | 282 | 287 |
| glitch_c8_edge_settle: printed: time from the first bit edge until out stays within 5 mV of the final level, worse direction of 7 <-> 8, every bit on one edge | printed ns | 16.5 | 21.5 | 18.4 | 14.3 | 12.4 |
| glitch_c8_late_settle: printed: time from the first bit edge until out stays within 5 mV of the final level, worse direction of 7 <-> 8, the lower bits 0.5 ns late | printed ns | 22.1 | 24.3 | 24.8 | 17.0 | 19.2 |

Not printed by these runs: settle6_rise, settle6_fall, dnl6_max, dnl6_min, inl6_max, inl6_min, function6_tt, function6, model6_rise, model6_fall, model6_worst, phase_function_tt, phase_function, phase_settle.

Every row of the 5-bit specification is met at every corner, the model rows included: the
Verilog-A model's full-scale settling agrees with the transistors' within 10 % (limit 15 %;
the model bench simulates the model and the transistors at the same corner). Of the
project's own rows, supply rejection at 1 MHz is not met (20.9 dB at ss_hot against 30 dB):
the core's one supply pin carries its bit drivers' rail onto the tree's gates and its PMOS
wells, and a filtered supply for it moved the settling hump past its row (design notes, "The
switches' supply coupling"). The row stands in `signoff/pending` with its three attempts,
beside the rows of the 6-bit mode and of the phase steps through a behavioural PLL, which
are not built yet, and the drawn top level and leaf blocks, which is why the whole
circuit's sign-off ends SIGNOFF OPEN rather than PASS. The aim of 40 nV/rtHz at code 0, a
printed row, is missed at tt and the hot corners and is listed there too. Its four planted
faults are caught: the bias start-up device left out (startup), the MSB bit driver's
outputs crossed (function_tt), the output buffer's sink mirror written 1:1 (function_tt)
and the same mirror at a quarter of its ratio (settle_fall_hump), the last one with the
model bench still running, so that it moves the model's figures (design notes, "Model"). The
datasheet gives the same figures as min, typical and max.

### Drawn core

The core is 105.67 x 94.05 um (9938 um2), drawn by `layout/core.py` from unit devices that
the kit's Magic generators write. `signoff run signoff/rigtap_core.toml` in the CI run at
commit eb0a202 (the same figures as at a2f0ff1): SIGNOFF PASS, with zero DRC errors (KLayout deck and Magic), LVS matched, the
core's own settling row core_settle met on the extracted netlist (dacin within 1 mV after a
full-scale code step, worse direction, loaded by the real output buffer, which the real bias
cell feeds; at most 20 ns):

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| core_settle (ns, extracted) | 14.2 | 19.1 | 16.3 | 11.8 | 10.3 |

and the planted fault (two adjacent string taps swapped in the layout script) caught by LVS.
dacin carries about 118.1 fF against the plan's 120 fF budget, buffer input included (design
notes, "core_settle failed with the real buffer on dacin (R13)", give each part); its
extracted wiring is 15.2 fF and the whole core's 1181 fF, as `make extract` prints them.
The top level is not drawn.

![the drawn core](doc/layout.png)

`doc/layout.png` is made by `make layout-picture` from build/layout/core.gds.

## Running

The main job, the whole circuit with the drawn core extracted, stepped through all 32 codes
at typical (it draws and extracts the core first; about two minutes):

    make run

It runs the function bench through `python3 -m rigtap.job` with nominal devices and prints
what it measured, the worst |output - ideal| over the 32 codes and the code where it occurs
(here on the clean clone of the CI run at eb0a202, with an empty HOME):

    function tt: err_lsb = 0.0529774, worst_code = 3

It judges nothing and exits 0, or 1 when ngspice or the measurement fails or prints no
figure. Judging the rows is the sign-off's (`make signoff`). The run's deck, log and
waveform are in build/run/spec/function/tt.

The tests of the measurement, trim and layout-merging code:

    make test

The tester's trim tool (the datasheet gives the procedure, the waits and its exit statuses;
it reads trim,v0,v31 or 6-bit trim,v0,v63 readings and flags a die whose spans do not rise
with the trim code):

    python3 -m rigtap.trim READINGS.csv --target 0.400

Other targets: `make layout` draws the core into build/layout/core.gds; `make extract`
extracts it and merges its fingers for the whole-circuit benches; `make blocks
CORNER=ss_cold` runs the block benches at one corner; `make crossed` runs each block's
shortest bench at the crossed corners (outside CI); `make signoff` runs the whole-circuit
sign-off; `make datasheet` reruns the benches behind the datasheet's curves through
`rigtap.job` with nominal devices, including the span at all 16 trim codes at every corner
(span_sweep, which the sign-off no longer runs), supply rejection at every corner and the noise at every code (noise_codes), and redraws doc/*.png (about 25 minutes with four runs side by side;
CI does not run it). CI runs `bash .ci/run`: it installs what is missing, builds
the layout and its extraction, runs `make test`, runs `signoff run` on both configurations
side by side (the core's on one core, the whole circuit's on the others) and prints
`signoff/pending`. On a clean clone at commit eb0a202 it took 2957 s on 8 cores and 19,424
core-seconds, over the 30 minutes that CI aims at: the second cut of the reference
amplifiers made every whole-circuit DC point about 1.7 times as costly (linearity 8527
core-seconds, against 4546 at 509046e, where CI took 1761 s). The span bench's hot corners
now take their cold twins' tester readings (span 4534 core-seconds, 5654 at aece1e5), and
the glitch bench adds 351. The design notes give the CPU of each bench ("CI's CPU", with
"CI after the benches' rework").

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which runs
DRC, LVS, extraction and the benches over corners and mismatch, and holds each figure to
the locked limits. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list. It also needs ngspice (45
here; CI installs Debian's if none is present), Magic, netgen and KLayout (CI installs
Debian's if missing), OpenVAF for the model (neither Debian nor PyPI packages it, so CI stops
without it), the SKY130 kit under `$PDK_ROOT`, and Python 3 with NumPy and pytest (`make test` and `make run` install them
from PyPI when they are missing; `make datasheet` installs matplotlib),
plus a Python with KLayout's module for the layout script (`$PYTHON_EXE` here; CI installs
PyPI's klayout otherwise).

## Pins

| pin | direction | level | description |
|---|---|---|---|
| vdd, vss | supply | 1.62..1.98 V | supply and ground |
| vref | input | 0.9 V | reference; the benches drive it through 1 kOhm |
| code0..code4 | input | CMOS | DAC code, code0 is the LSB, static between steps |
| trim0..trim3 | input | CMOS | span trim, trim0 is the LSB, static after the tester's trim |
| out | output | 0.665..1.135 V | to the VCO's secondary control, 0.5 pF (the rows hold up to 0.7 pF) |

## What is where

| path | content |
|---|---|
| netlist/ | one SPICE subcircuit a block: bias, refamp, trimsel, refbuf, string, taptree, core, outbuf and the top, rigtap (with rigtap_open, whose loops the loop benches break) |
| bench/ | whole-circuit benches of the sign-off (plain ngspice decks, glitch among them) and core_step, the core's own bench; transfer.spice (the pins' impedance and edges, the integer-to-bit decoding and the ideal transfer function), pins.spice (the pins, which dut.spice and loops.spice include) and code_sel.spice (the code pins from an integer); the command benches' decks (span.sp, trim_step.sp, model_*.sp), which rigtap fills with .params; bench/blocks/ the block benches, each named for its block |
| model/ | rigtap.va, the Verilog-A model for OpenVAF (`make build` compiles it into build/model/) |
| layout/ | the drawn core: devices.tcl (unit devices from the kit's Magic generators), core.py (placement and wiring, klayout.db), picture.py (doc/layout.png) |
| rigtap/ | measurement code: settling, DNL and INL, loop gain, noise, supply rejection, headroom, the code-carry glitch (glitch.py), the trim picker and the tester's trim tool (trim.py), the ideal transfer function and decoding read from bench/transfer.spice (transfer.py), the span, trim_step and model command benches (model.py, with its fits in modelfit.py), the one place that runs ngspice for them and checks its log (ngspice.py), the runs of the main job and the datasheet outside the sign-off (job.py), the corners read from the locked limits file and the crossed corners' models (models.py), the finger merging of the extracted core (fingers.py), its wiring capacitance (wiring.py), the results table (table.py) and the datasheet's curves (plots.py) |
| tests/ | tests of that code; tests/cases/ holds the trim cases and the trim tool's readings files, tests/faults/ the planted faults' patches |
| signoff/ | rigtap.toml (whole circuit) and rigtap_core.toml (drawn core), their locked limits and the pending list |
| doc/ | the datasheet and its curves (made by `make datasheet`), design notes (each failure with its cause and fix, by block; on-resistance sweeps, CI's CPU, crossed corners), the design review table (design_review.rst) and the layout picture |
