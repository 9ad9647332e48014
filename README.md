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

Rigtap has no clocked logic. The code and trim pins are static levels that steer
transmission gates, so the project has no Icarus reset test and no OpenROAD run.

## Results

Two runs stand behind the table, one on the schematic and one on the extracted core, at
commits whose circuits and benches are the same (9fe668d adds only design notes to 5a555ba):

- schematic: `signoff sim signoff/rigtap.toml` with every bench and `--schematic` at commit
  5a555ba (every block as its transistor schematic, the core without wire loads inside it);
- extracted: `bash .ci/run` on a clean clone at commit 9fe668d with an empty HOME, whose
  `signoff run signoff/rigtap.toml` simulates the core (string, tap tree and bit drivers) as
  its extracted layout (capacitance only, fingers merged by `make extract`) and the other
  blocks as their schematics with the wire estimates between blocks. It exited 0 after
  2731 s on 8 cores, with rigtap.toml SIGNOFF OPEN (only the pending rows fail) and
  rigtap_core.toml SIGNOFF PASS. A clone with nothing beside it has no lock to compare
  (lock N/A there); `signoff lock` in the work tree passes.

Each cell reads "schematic / extracted", the range over trim codes 0 and 15 where a row
asks for both and over ten fixed-seed mismatch samples where a row asks for them (DNL, INL,
span and the output buffer's headroom). A dash is a corner that a row does not run at. The
table is printed by `python3 -m rigtap.table` from the two runs' `spec/values.csv`.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| settle_rise: code 0 to 31, settled within 5 mV | <= 100 ns (stretch <= 60 ns) | 18.1..21.6 / 18.4..21.9 | 24.7..29.8 / 25.0..30.1 | 23.0..26.9 / 23.4..27.2 | 13.8..17.0 / 14.1..17.2 | 12.7..15.4 / 13.0..15.6 |
| settle_fall: code 31 to 0, settled within 5 mV | <= 100 ns (stretch <= 60 ns) | 21.3..27.8 / 21.8..28.2 | 30.3..39.9 / 30.8..40.5 | 26.0..32.8 / 26.5..33.3 | 17.4..23.2 / 17.7..23.6 | 15.2..19.6 / 15.5..20.0 |
| dnl_max: largest DNL over codes 1..31 | <= 0.3 LSB | 0.0287..0.0507 / 0.0214..0.0449 | 0.0285..0.0510 / 0.0214..0.0451 | 0.0282..0.0500 / 0.0210..0.0439 | 0.0291..0.0516 / 0.0217..0.0461 | 0.0288..0.0505 / 0.0215..0.0448 |
| dnl_min: smallest DNL over codes 1..31 | >= -0.3 LSB | -0.0489..-0.0248 / -0.0455..-0.0194 | -0.0491..-0.0249 / -0.0456..-0.0192 | -0.0479..-0.0240 / -0.0445..-0.0187 | -0.0500..-0.0256 / -0.0465..-0.0198 | -0.0488..-0.0247 / -0.0454..-0.0194 |
| inl_max: largest INL against the endpoint line | <= 0.5 LSB (stretch <= 0.25 LSB) | 0.00301..0.119 / 0.0174..0.104 | 0.00327..0.122 / 0.0180..0.107 | 0.00265..0.118 / 0.0178..0.104 | 0.00343..0.120 / 0.0171..0.106 | 0.00287..0.118 / 0.0171..0.103 |
| inl_min: smallest INL against the endpoint line | >= -0.5 LSB (stretch >= -0.25 LSB) | -0.0808..-0.000685 / -0.0720..-0.00349 | -0.0797..-0.000343 / -0.0711..-0.00316 | -0.0797..-0.000390 / -0.0698..-0.00270 | -0.0816..-0.000788 / -0.0741..-0.00427 | -0.0813..-0.000812 / -0.0725..-0.00351 |
| span_360: span error, trimmed once at 1.8 V 27 C, read at the corner; target 360 mV | -2..2 % | -0.803..1.03 / -0.944..1.12 | -0.942..0.946 / -1.22..1.03 | -0.787..0.995 / -0.969..1.10 | -0.806..1.08 / -0.909..1.16 | -0.676..1.14 / -0.706..1.21 |
| span_400: span error, trimmed once at 1.8 V 27 C, read at the corner; target 400 mV | -2..2 % | -1.07..1.14 / -0.834..1.09 | -0.984..0.898 / -0.922..0.756 | -1.19..0.877 / -1.00..0.781 | -0.996..1.25 / -0.878..0.819 | -1.03..0.995 / -0.884..0.748 |
| span_440: span error, trimmed once at 1.8 V 27 C, read at the corner; target 440 mV | -2..2 % | -0.944..0.527 / -1.07..0.726 | -0.800..0.954 / -0.935..1.12 | -1.11..0.661 / -1.18..0.768 | -0.529..0.986 / -0.735..1.13 | -0.842..0.703 / -1.08..0.755 |
| span_360_untrimmed: printed: span error before trim (trim code 8), target 360 mV | printed % | 9.92..15.1 / 9.81..16.0 | 9.54..15.3 / 9.43..16.2 | 9.61..15.0 / 9.51..15.8 | 10.3..15.3 / 10.1..16.2 | 10.2..14.9 / 10.1..15.8 |
| span_400_untrimmed: printed: span error before trim (trim code 8), target 400 mV | printed % | -1.07..3.58 / -1.17..4.37 | -1.41..3.77 / -1.51..4.56 | -1.35..3.47 / -1.44..4.23 | -0.768..3.74 / -0.878..4.54 | -0.787..3.43 / -0.884..4.20 |
| span_440_untrimmed: printed: span error before trim (trim code 8), target 440 mV | printed % | -10.1..-5.83 / -10.2..-5.12 | -10.4..-5.66 / -10.5..-4.94 | -10.3..-5.94 / -10.4..-5.24 | -9.79..-5.69 / -9.89..-4.96 | -9.81..-5.98 / -9.89..-5.27 |
| noise_1mhz: output noise at 1 MHz, code 16 | <= 50 nV/rtHz | 25.9 / 25.9 | 26.7 / 26.7 | 31.3 / 31.3 | 21.7 / 21.7 | 26.4 / 26.4 |
| outbuf_pm: output buffer phase margin with 2 pF MIM plus 0.5 pF, worst output level | >= 55 deg | 78.7 / 78.8 | 83.6 / 83.7 | 81.8 / 81.9 | 76.3 / 76.3 | 73.7 / 73.7 |
| refbuf_top_pm: phase margin of the span amplifier loop (string top) | >= 45 deg | 86.4 / 86.3 | 93.8 / 93.8 | 90.2 / 90.1 | 82.6 / 82.5 | 80.7 / 80.6 |
| refbuf_ctr_pm: phase margin of the centre servo loop (string bottom) | >= 45 deg | 98.9 / 98.8 | 101 / 101 | 102 / 102 | 95.8 / 95.7 | 96.4 / 96.2 |
| startup: from the supply reaching its value to the output settled within 5 mV | <= 20 us | 6.40 / 6.42 | 7.70 / 7.73 | 8.08 / 8.11 | 4.89 / 4.90 | 5.12 / 5.13 |
| power: supply power at code 16, from a transient | <= 1.5 mW | 0.831 / 0.831 | - / - | - / - | - / - | - / - |
| function_tt, function: worst \|output - ideal\| over all 32 codes | <= 1 LSB | 0.0610 / 0.0621 | 0.0491 / 0.0490 | 0.0633 / 0.0637 | 0.0592 / 0.0610 | 0.106 / 0.107 |
| model_rise: model against transistors: settling within 5 mV (the settle rows' half-LSB band), code 0 to 31, trim 15 | -15..15 % | -0.496 / -0.982 | 6.57 / 6.71 | 2.06 / 1.72 | -1.98 / -2.54 | -9.30 / -9.76 |
| model_fall: model against transistors: settling within 5 mV (the settle rows' half-LSB band), code 31 to 0, trim 15 | -15..15 % | -3.73 / -4.58 | -0.908 / -1.41 | -1.59 / -2.40 | -5.80 / -6.84 | -8.31 / -9.51 |
| model_worst: printed: model's worst settling within 5 mV over all 992 code transitions | <= 100 ns | 26.8 / 27.0 | 39.6 / 39.9 | 32.2 / 32.6 | 21.9 / 22.1 | 17.9 / 18.1 |
| settle6_rise: 6-bit: code 0 to 63, settled within 2.5 mV | <= 100 ns (stretch <= 60 ns) | - / - | - / - | - / - | - / - | - / - |
| settle6_fall: 6-bit: code 63 to 0, settled within 2.5 mV | <= 100 ns (stretch <= 60 ns) | - / - | - / - | - / - | - / - | - / - |
| dnl6_max: 6-bit: largest DNL over codes 1..63 | <= 0.3 LSB6 | - / - | - / - | - / - | - / - | - / - |
| dnl6_min: 6-bit: smallest DNL over codes 1..63 | >= -0.3 LSB6 | - / - | - / - | - / - | - / - | - / - |
| inl6_max: 6-bit: largest INL against the endpoint line | <= 0.5 LSB6 | - / - | - / - | - / - | - / - | - / - |
| inl6_min: 6-bit: smallest INL against the endpoint line | >= -0.5 LSB6 | - / - | - / - | - / - | - / - | - / - |
| function6_tt, function6: 6-bit: worst \|output - ideal\| over all 64 codes | <= 1 LSB6 | - / - | - / - | - / - | - / - | - / - |
| model6_rise: model against transistors: settling within 2.5 mV, 6-bit code 0 to 63, trim 15 | -15..15 % | - / - | - / - | - / - | - / - | - / - |
| model6_fall: model against transistors: settling within 2.5 mV, 6-bit code 63 to 0, trim 15 | -15..15 % | - / - | - / - | - / - | - / - | - / - |
| model6_worst: printed: model's worst settling within 2.5 mV over all 4032 6-bit code transitions | <= 100 ns | - / - | - / - | - / - | - / - | - / - |
| phase_function_tt, phase_function: worst \|measured phase step - k T/31\| over the bench's codes | <= 1 steps | - / - | - / - | - / - | - / - | - / - |
| phase_settle: printed: code edge to the clock phase within a quarter step of its final value, code 0 to 31 | printed ns | - / - | - / - | - / - | - / - | - / - |
| outbuf_tail_headroom: output buffer tail VDS over vdsat at code 0, trim 15 | >= 0 mV | - / - | 52.4..68.9 / 49.4..69.8 | - / - | - / - | - / - |
| outbuf_pair_headroom: output buffer input pair VDS over vdsat at code 0, trim 15, worse device | >= 0 mV | - / - | 744..768 / 743..772 | - / - | - / - | - / - |
| outbuf_tail_current: printed: output buffer tail current at code 0 over its code-16 value, trim 15 | printed | - / - | 0.937..0.947 / 0.935..0.947 | - / - | - / - | - / - |
| outbuf_tail_code16: printed: output buffer tail current at code 16, trim 15, from the real bias cell (sized for 40 uA) | printed uA | - / - | 27.0..31.6 / 27.0..31.6 | - / - | - / - | - / - |
| settle_rise_hump: code 0 to 31: largest excursion from the final value after the output first enters the 5 mV band | <= 2.5 mV | 0.752..1.11 / 0.829..1.11 | 0.667..1.01 / 0.706..1.01 | 0.674..0.960 / 0.712..0.977 | 0.871..1.31 / 0.910..1.32 | 0.854..1.17 / 0.988..1.31 |
| settle_fall_hump: code 31 to 0: largest excursion from the final value after the output first enters the 5 mV band | <= 2.5 mV | 1.12..1.71 / 1.16..1.72 | 0.887..1.39 / 0.889..1.39 | 1.03..1.51 / 1.04..1.52 | 1.23..1.94 / 1.27..1.96 | 1.44..2.19 / 1.52..2.24 |
| trim_write_settle: printed: V31 - V0 within 0.47 mV of its settled value, worst of the writes 0 -> 15, 15 -> 0, 7 -> 8 | <= 2 us | 0.439 / 0.440 | 0.574 / 0.575 | - / - | 0.323 / 0.323 | - / - |
| trim_sweep_error: printed: V31 - V0 read 2 us after each write of a trim sweep 0..15, against the settled span | -0.47..0.47 mV | 0.00989 / 0.00961 | -0.00991 / -0.00885 | - / - | 0.0100 / 0.00982 | - / - |
| trim_sweep_code: printed: trim code picked from the 2 us readings against the settled ones, targets 360, 400, 440 mV | <= 0 codes | 0 / 0 | 0 / 0 | - / - | 0 / 0 | - / - |

Not printed by these runs: settle6_rise, settle6_fall, dnl6_max, dnl6_min, inl6_max, inl6_min, function6_tt, function6, model6_rise, model6_fall, model6_worst, phase_function_tt, phase_function, phase_settle.

Since those runs, the span bench reads at the corner only the trim codes its rows read, and
settle and core_step take a coarser largest time step. `bash .ci/run` on a clean clone at
commit f43353a, and again at 509046e with the same values, gives the span figures digit for
digit and every other figure of these rows within a tenth of its margin of the table (design notes, "CI's CPU"); the core_settle figures
below are 14.2, 19.1, 16.3, 11.8 and 10.3 ns there.

Every row of the 5-bit specification is met at every corner on both runs, the model rows
included: the Verilog-A model's full-scale settling agrees with the transistors' within
10 % (limit 15 %; the model rows come from the model bench, which simulates the model and
the transistors at the same corner). The rows of the 6-bit mode and of the phase steps
through a behavioural PLL are not built yet. They are listed under the table as not printed
and stand in `signoff/pending`, together with the drawn top level and leaf blocks, which is
why the whole circuit's sign-off ends SIGNOFF OPEN rather than PASS. Its four planted faults
are caught: the bias start-up device left out (startup), the MSB bit driver's outputs
crossed (function_tt), the output buffer's sink mirror written 1:1 (function_tt) and the
same mirror at a quarter of its ratio (settle_fall_hump), the last one with the model bench
still running, so that it moves the model's figures (design notes). The datasheet gives the
same figures as min, typical and max.

### Drawn core

The core is 105.67 x 94.05 um (9938 um2), drawn by `layout/core.py` from unit devices that
the kit's Magic generators write. `signoff run signoff/rigtap_core.toml` in the CI run at
commit 9fe668d: SIGNOFF PASS, with zero DRC errors (KLayout deck and Magic), LVS matched, the
core's own settling row core_settle met on the extracted netlist (dacin within 1 mV after a
full-scale code step, worse direction, loaded by the real output buffer, which the real bias
cell feeds; at most 20 ns):

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| core_settle (ns, extracted) | 14.1 | 19.0 | 16.3 | 11.8 | 10.3 |

and the planted fault (two adjacent string taps swapped in the layout script) caught by LVS.
dacin carries about 118.1 fF against the plan's 120 fF budget, buffer input included (the
design notes say how each part was found); its extracted wiring is 15.2 fF and the whole
core's 1181 fF, as `make extract` prints them. The top level is not drawn.

![the drawn core](doc/layout.png)

`doc/layout.png` is made by `make layout-picture` from build/layout/core.gds.

## Running

The main job, the whole circuit with the drawn core extracted, stepped through all 32 codes
at typical (it draws and extracts the core first; about two minutes):

    make run

It runs the function bench through `python3 -m rigtap.job` with nominal devices and prints
what it measured, the worst |output - ideal| over the 32 codes and the code where it occurs:

    function tt: err_lsb = 0.0620697, worst_code = 3

It judges nothing and exits 0, or 1 when ngspice or the measurement fails or prints no
figure. Judging the rows is the sign-off's (`make signoff`). The run's deck, log and
waveform are in build/run/spec/function/tt.

The tests of the measurement, trim and layout-merging code:

    make test

The tester's trim tool (the datasheet gives the procedure and the waits):

    python3 -m rigtap.trim READINGS.csv --target 0.400

Other targets: `make layout` draws the core into build/layout/core.gds; `make extract`
extracts it and merges its fingers for the whole-circuit benches; `make blocks
CORNER=ss_cold` runs the block benches at one corner; `make crossed` runs each block's
shortest bench at the crossed corners (outside CI); `make signoff` runs the whole-circuit
sign-off; `make datasheet` reruns the benches behind the datasheet's curves through
`rigtap.job` with nominal devices, including the span at all 16 trim codes at every corner
(span_sweep, which the sign-off no longer runs), and redraws doc/*.png (about 10 minutes on
three cores; CI does not run it). CI runs `bash .ci/run`: it installs what is missing, builds
the layout and its extraction, runs `make test`, runs `signoff run` on both configurations
side by side (the core's on one core, the whole circuit's on the others) and prints
`signoff/pending`. On a clean clone at commit 509046e it took 1761 s on 8 cores, within the
30 minutes that CI aims at (2731 s at 9fe668d), and about 11,600 core-seconds; at f43353a,
with the same figures, 1557 s and about 10,200. The design notes give the CPU of each bench
("CI's CPU").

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
| out | output | 0.665..1.135 V | to the VCO's secondary control, 0.5 pF |

## What is where

| path | content |
|---|---|
| netlist/ | one SPICE subcircuit a block: bias, refamp, trimsel, refbuf, string, taptree, core, outbuf and the top, rigtap (with rigtap_open, whose loops the loop benches break) |
| bench/ | whole-circuit benches of the sign-off (plain ngspice decks) and core_step, the core's own bench; bench/blocks/ the block benches |
| model/ | rigtap.va, the Verilog-A model for OpenVAF (`make build` compiles it into build/model/) |
| layout/ | the drawn core: devices.tcl (unit devices from the kit's Magic generators), core.py (placement and wiring, klayout.db), picture.py (doc/layout.png) |
| rigtap/ | measurement code: settling, DNL and INL, loop gain, noise, the trim picker and the tester's trim tool (trim.py), the span, trim_step and model command benches (model.py, with its fits in modelfit.py), the runs of the main job and the datasheet outside the sign-off (job.py), the crossed corners' models, the finger merging of the extracted core (fingers.py), its wiring capacitance (wiring.py), the results table (table.py) and the datasheet's curves (plots.py) |
| tests/ | tests of that code; tests/cases/ holds the trim cases and the trim tool's readings files, tests/faults/ the planted faults' patches |
| signoff/ | rigtap.toml (whole circuit) and rigtap_core.toml (drawn core), their locked limits and the pending list |
| doc/ | the datasheet and its curves (made by `make datasheet`), design notes (failures, fixes, on-resistance sweeps, crossed corners), the design review table (design_review.rst) and the layout picture |
