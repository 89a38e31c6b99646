# Hued

Hued is a second-order, fully differential, discrete-time delta-sigma
modulator for the diagnostics block of an optical transceiver on SKY130. It
digitises laser bias, received power, supply and temperature. It samples at
20 MHz with an oversampling ratio of 128 for a 78 kHz band, runs from 1.62 to
1.98 V and from -40 to 105 C, and takes a full scale of +/-1 V differential
from a bench reference. Its 1.5-bit quantizer is built from two double-tail
latched comparators, which keep their speed at 1.62 V, slow and cold, where a
StrongARM latch's four-high stack does not. A SystemVerilog sinc3 decimator by
128 (`rtl/hued_sinc3.sv`) turns its codes into 23-bit words at 156.25 kHz.
The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1. Block diagram

The loop has a feed-forward branch from the input into the second integrator,
so the first integrator carries almost no signal.

```
 inp,inn ──┬─────────────────────────────┐  b2 = c2 = 1/2
           │ a1 = 1/2                    v
           └─> [integrator1] ─x1─ a2 ─> [integrator2] ─x2─> [quantizer] ─up,dn─┬─> [sinc3 decimator] ─> data, valid
                    ^                        ^                                  │
                    └──── three-level split-capacitor DAC <── [dac_logic] <─────┘
 clk ──> [clockgen] ──> p1 p1d p2 p2d latch           ibias ──> [bias] ──> ibias1 ibias2 vcmi
```

The quantizer, the clock generator (clockgen), the DAC decoder (dac_logic)
and the first integrator (its amplifier and its capacitor and switch network)
are drawn in Magic, and every bench that holds them simulates their extracted
netlists. The second integrator's switch unit is drawn too. The second
integrator's amplifier and capacitors and the bias are schematics.

The loop equations, with v = up - dn and all four coefficients 1/2, are

    x1[n+1] = x1[n] + a1 (u[n] - v[n])
    x2[n+1] = x2[n] + a2 x1[n] + b2 u[n] - c2 v[n]
    v[n]    = +1 if x2[n] > 0.25, -1 if x2[n] < -0.25, else 0

## 2. Results

The tables give each row with its figure at the corners tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 105 C, low R and C).
The column "from" says whether a figure is from the behavioural model, the
extracted layout, the schematic, RTL simulation or the routed flow. The
quantizer, the clock generator, the DAC decoder and the first integrator are
drawn, so every bench that holds them simulates their extracted netlists, and
the other blocks are schematics, except in
`signoff/integrator1_schematic.toml`, which holds the first integrator's
margins on its schematic. The tables are written by `make datasheet`
(`hued/datasheet.py`) from the values that `signoff run` leaves for
`signoff/hued.toml` (run hued), for the drawn blocks'
`signoff/quantizer.toml`, `signoff/clockgen.toml`, `signoff/dac_logic.toml`
and `signoff/integrator1.toml`, and for `signoff/integrator1_schematic.toml`,
and each names its run.

<!-- results: written by hued/datasheet.py -->
<!-- from build/signoff/hued/spec/values.csv and build/signoff/quantizer/spec/values.csv and build/signoff/clockgen/spec/values.csv and build/signoff/dac_logic/spec/values.csv and build/signoff/integrator1/spec/values.csv and build/signoff/integrator1_schematic/spec/values.csv; do not edit by hand -->

The table below holds the specification's rows of `signoff run signoff/hued.toml` (run hued) at commit b2e9b77, whose last line was SIGNOFF PASS.

| row | limit | from | tt | ss_cold | ff_hot | status |
| --- | --- | --- | --- | --- | --- | --- |
| model_agreement (FS) | at most 0.01 | model against the transistor modulator | 0.00391 | 0 | 0 | met |
| dc_mean_typical (FS) | at most 0.02 | extracted quantizer, clock generator, DAC decoder and first integrator, other blocks schematic | 0.00391 (worst of 2) |  |  | met |
| dc_mean (FS) | at most 0.02 | extracted quantizer, clock generator, DAC decoder and first integrator, other blocks schematic | 0.00391 | 0 | 0 | met |
| power (mW) | at most 5 | extracted quantizer, clock generator, DAC decoder and first integrator, other blocks schematic | 3.99 |  |  | met |
| startup | at most 20 | extracted quantizer, clock generator, DAC decoder and first integrator, other blocks schematic | 8 (worst of 2) | 10 (worst of 2) | 7 (worst of 2) | met |
| startup_late_bias | at most 20 | extracted quantizer, clock generator, DAC decoder and first integrator, other blocks schematic | 8 | 7 | 10 | met |
| input_common_mode | at most 20 | extracted quantizer, clock generator, DAC decoder and first integrator, other blocks schematic | 0 (worst of 2) | 2 (worst of 2) | 0 (worst of 2) | met |
| sndr (dB) | at least 78 | model | 84.5 | 84.8 | 84.5 | met |
| sndr_stretch (dB) | at least 84 (stretch) | model | 84.5 | 84.8 | 84.5 | stretch, met |
| decimator_bench | at most 0 | RTL simulation | 0 |  |  | met |
| decimator_reset | at most 0 | RTL simulation | 0 |  |  | met |
| decimator_setup_slack (ns) | at least 0 | routed flow | 13.4 |  |  | met |
| decimator_hold_slack (ns) | at least 0 | routed flow | 0.189 |  |  | met |
| decimator_route | at most 0 | routed flow | 0 |  |  | met |
| offset_sigma_upper (mV) | at most 8 | extracted | 5.60 (sigma of 30 samples) |  |  | met |
| offset_sigma_lower (mV) | at most 8 | extracted | 4.69 (sigma of 30 samples) |  |  | met |
| integrator1_phase_margin (deg) | at least 55 | extracted | 75.8 | 86.8 | 67.2 | met |
| integrator1_cm_phase_margin (deg) | at least 55 | extracted | 64.9 | 69.2 | 59.5 | met |
| integrator2_phase_margin (deg) | at least 55 | schematic | 81.5 | 87.3 | 78.4 | met |
| integrator2_cm_phase_margin (deg) | at least 55 | schematic | 65.6 | 67.5 | 63.7 | met |

- dc_mean_typical is judged at tt alone (the main function on transistors at the typical corner alone, at both signs of the input).
- power is judged at tt alone (the specification states power at 1.8 V and 27 C).
- decimator_bench and decimator_reset are judged at tt alone (logic bench, no analog corner bears on it).
- decimator_setup_slack and decimator_hold_slack are judged at tt alone (the flow times its own slow and fast corners with a 5% derate).
- decimator_route is judged at tt alone (the flow's routing checks are corner independent).
- offset_sigma_upper and offset_sigma_lower are the sigma of 30 mismatch samples at tt.

The table below holds the project's own rows of `signoff run signoff/hued.toml` (run hued) at commit b2e9b77, whose last line was SIGNOFF PASS.

| row | limit | from | tt | ss_cold | ff_hot | status |
| --- | --- | --- | --- | --- | --- | --- |
| ota1_offset_sigma (mV) | none (stretch) | extracted | 1.14 (sigma of 30 samples) |  |  | stretch, measured |
| ota1_offset_mean (mV) | none (stretch) | extracted | 0.346 (mean of 30 samples) |  |  | stretch, measured |
| switch_input_ron (ohm) | at most 2000 | extracted | 246 | 839 | 170 | met |
| switch_x1_ron (ohm) | at most 10000 | extracted | 1970 | 6715 | 1356 | met |
| switch_x2_ron (ohm) | at most 10000 | extracted | 1970 | 6715 | 1356 | met |
| loop_decisions | at most 0 | extracted quantizer, clock generator, DAC decoder and first integrator, other blocks schematic | 0 (worst of 2) | 0 (worst of 2) | 0 (worst of 2) | met |
| model_reading (ppm) | at most 50 | model against the transistor modulator | 14.7 (worst of 2) | 3.80 (worst of 2) | 14.4 (worst of 2) | met |
| model_reading_negative (ppm) | at most 50 | model against the transistor modulator | 24.2 |  |  | met |

- ota1_offset_sigma is the sigma of 30 mismatch samples at tt.
- ota1_offset_mean is the mean of 30 mismatch samples at tt.
- model_reading_negative is judged at tt alone (the -0.25 FS run that the lock makes at tt alone).

The table below holds the specification's rows of `signoff run signoff/quantizer.toml` (run quantizer) at commit b2e9b77, whose last line was SIGNOFF PASS.

| row | limit | from | tt | ss_cold | ff_hot | status |
| --- | --- | --- | --- | --- | --- | --- |
| decision_time (ns) | at most 4 | extracted | 2.08 | 2.95 | 1.86 | met |

The table below holds the specification's rows of `signoff run signoff/clockgen.toml` (run clockgen) at commit b2e9b77, whose last line was SIGNOFF PASS.

| row | limit | from | tt | ss_cold | ff_hot | status |
| --- | --- | --- | --- | --- | --- | --- |
| clock_gap (ns) | at least 0.3 | extracted | 0.752 | 1.10 | 0.585 | met |

The table below holds the specification's rows of `signoff run signoff/dac_logic.toml` (run dac_logic) at commit b2e9b77, whose last line was SIGNOFF PASS.

| row | limit | from | tt | ss_cold | ff_hot | status |
| --- | --- | --- | --- | --- | --- | --- |
| dac_decode_errors | at most 0 | extracted | 0 | 0 | 0 | met |

The table below holds the specification's rows of `signoff run signoff/integrator1.toml` (run integrator1) at commit b2e9b77, whose last line was SIGNOFF PASS.

| row | limit | from | tt | ss_cold | ff_hot | status |
| --- | --- | --- | --- | --- | --- | --- |
| integrator1_phase_margin (deg) | at least 55 | extracted | 75.8 | 86.8 | 67.2 | met |

The table below holds the project's own rows of `signoff run signoff/integrator1_schematic.toml` (run integrator1_schematic) at commit b2e9b77, whose last line was SIGNOFF PASS.

| row | limit | from | tt | ss_cold | ff_hot | status |
| --- | --- | --- | --- | --- | --- | --- |
| integrator1_schematic_phase1_margin (deg) | at least 55 | schematic | 84.5 | 97.2 | 74.7 | met |
| integrator1_schematic_phase2_margin (deg) | at least 55 | schematic | 89.3 | 99.4 | 81.1 | met |
| integrator1_schematic_cm_phase1_margin (deg) | at least 55 | schematic | 73.5 | 77.9 | 68.5 | met |
| integrator1_schematic_cm_phase2_margin (deg) | at least 55 | schematic | 72.7 | 77.0 | 67.8 | met |

<!-- end of results -->

The quantizer, the clock generator, the DAC decoder and the first
integrator's amplifier, network and switch unit have zero DRC errors in the
kit's KLayout deck and in Magic's full rules, and their LVS matches
(`signoff run` of `signoff/quantizer.toml`, `signoff/clockgen.toml`,
`signoff/dac_logic.toml` and `signoff/integrator1.toml`,
[doc/layout.rst](doc/layout.rst)). The first integrator's phase margins are
judged both on its extracted amplifier and network and, by
`signoff/integrator1_schematic.toml`, on its schematic in each phase. Its
drawn wiring costs it 5 to 10 degrees. Its nulling resistors are set
so that neither view leans on the other: on the schematic alone the loop
gain stays 6 dB or more under unity wherever its phase has gone (doc/sizing.rst,
section 8, and doc/stability.rst, section 2). The
whole-modulator benches simulate its extraction with each device's fingers
merged, which runs twice as fast as Magic's finger-by-finger netlist and
gives the same margins, and they simulate the quantizer, the clock generator
and the DAC decoder merged the same way. The quantizer's
decision time is measured with all three blocks extracted, so signoff judges
it on extracted netlists alone. On the schematic, before the layout, the
decision took 1.09, 1.29 and 1.06 ns. The clock generator's delay chains are
sized against its drawn wiring: its extracted phases are at least 22.26 ns
wide at ss_cold and its p1d lag is 0.48 ns at ff_hot, where the schematic
alone gives 0.21 ns (doc/layout.rst, section 3.2). The states and codes of
the +0.25 FS run at tt of the clean-clone CI of 520b246 (`model_dc`) are
plotted in [doc/modulator_dc_tt.png](doc/modulator_dc_tt.png) by
`hued/plot_states.py`, which `make plots` runs on the waveform that `make`
leaves.

Each block's shortest bench was also run at the crossings of the supply,
temperature and R and C ranges, outside CI, by `make crossings`, and
[doc/crossings.rst](doc/crossings.rst) records every figure with its run.
The common-mode phase margins are confirmed by a second method in
[doc/stability.rst](doc/stability.rst).

The modulator's noise is not simulated in transient. The first amplifier's
noise is an estimate from `.noise` in [doc/noise.rst](doc/noise.rst). Its
own amplifier cell, `hued_ota1`, was cut to 0.95 mA for power
([doc/sizing.rst](doc/sizing.rst)), and its output sources were then
doubled to 320 uA for the phase-2 settling at ss_cold, so it draws 1.27 mA
and the modulator 3.99 mW at tt. The model carries its thermal and flicker
noise into the SNDR. Its offset reaches the converter's input one for one.
Over 30 mismatch samples at tt it is 1.14 mV sigma, or 1140 ppm of full
scale, against the project's goal of 1.67 mV (the clean-clone run of
aa441f4, on the extracted amplifier). What a system must calibrate, and
what chopping would bring, are in [doc/offset.rst](doc/offset.rst).

`hued.bitstream` also gives the DC input to well below one code from the
bitstream mean and the first integrator's change over the window
(`input_estimate_fs`). Without mismatch, in the same run, the reading error
at tt is -12 ppm of full scale at +0.25 FS, +77 ppm at -0.25 FS and -196 ppm
at +0.85 FS. The DC transfer is not a straight line, so a gain and offset
calibration leaves a residual that grows toward the ends of the range: a
line through the two readings at +/-0.25 FS predicts -119 ppm at +0.85 FS,
77 ppm from the reading ([doc/datasheet.rst](doc/datasheet.rst),
section 6).

SNDR comes from the behavioural model (`hued/model.py`,
[doc/model.rst](doc/model.rst)). The `model` bench simulates the amplifiers
with their integrator loads, the drawn quantizer, the clock generator and the
DAC capacitors at each corner, writes the model's parameters from them, and
runs the model on a -6 dBFS sine. The first integrator's charge per cycle
depends on the code and the input level, so the model steps it by its
transfer measured on the extracted integrator at the same corner
(`benches/model_transfer1.sp`), with forced codes at seven DC levels. Its
noise terms are estimates from `.noise`, the thermal ones integrated across
the sampling capacitors in phase 2. Since the noise is drawn at random, the
`sndr` figure averages the signal and in-band noise powers of 32 seeded
draws, and the bench prints the lowest draw and the sigma beside it. The
`model_dc` bench reruns the `modulator_dc` stimulus and the model from the
same states, and compares the two bitstream means and the two readings finer
than one code, which agree within 24.2 ppm of full scale against the
50 ppm of the rows `model_reading` and `model_reading_negative`.

The transistor modulator was run on a -6 dBFS sine over one period at each
corner, outside CI (`make sine` on 5fe4c2a, [doc/sine.rst](doc/sine.rst)).
Read from the integrators' states, which hold no quantization noise, HD2
and HD3 leave 92.2, 82.6 and 108.7 dB at tt, ss_cold and ff_hot, where
before the mend of the first integrator's charge per cycle the codes left
66.6 and 70.5 dB at tt and ss_cold ([doc/failures.rst](doc/failures.rst)
section 11). The codes' own HD2 and HD3 leave 96.8 dB at tt, 75.8 dB at
ss_cold and 77.4 dB at ff_hot; one period of codes does not resolve a
harmonic within about 10 dB of -80 dBc, and at ff_hot they come from
neither integrator. At ss_cold the first integrator's own HD3 read from its
states is -83.2 dBc, some 10 dB above what the model gives. These finds
stand in `signoff/pending`, so the model's sndr figures are borne out at tt
and not yet at ss_cold and ff_hot. The model's
spectrum and SNDR against input level are plotted in
[doc/model_spectrum.png](doc/model_spectrum.png) and
[doc/model_sndr_level.png](doc/model_sndr_level.png) by `make sndr-sweep`.
Recovery from overload of the transistor modulator and of the model is
recorded in [doc/overload.rst](doc/overload.rst), and the decimator, its
testbenches and its flow in [doc/decimator.rst](doc/decimator.rst). The
flow times the decimator at both slow views (-40 and 100 C at 1.60 V) with
the kit's maximum RC and at both fast views with its minimum RC.

After a supply ramp of 50 ns or 2 us the `startup` bench counts the cycles
until both integrators' output common modes stay within 0.1 V of vcm. vcmi
comes from a follower in `hued_bias`, and each amplifier has a start-up kick
on its bias, so the count is at most 10 against 20 (ss_cold, 50 ns, the
clean-clone run of aa441f4). With the bench current arriving 2 us after a
50 ns ramp it is at most 10 (ff_hot). vcmi sits at 0.29 V, so the first
integrator's summing nodes stay inside its amplifier's input range for an
input common mode of vcm +/- 0.25 V, and with the inputs' common mode at
0.65 or 1.15 V the count is at most 2 (ss_cold, 0.65 V). The causes, the
attempts, the crossings and a 20 us ramp are in
[doc/startup.rst](doc/startup.rst).

## 3. Ports

The modulator's top cell is `hued_modulator`. Every cell carries the prefix
`hued_`, so that a chip holding other IP sees no clash of subcircuit names.
Its ports are listed below.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | differential input, full scale +/-1 V around vcm, common mode 0.65 to 1.15 V |
| vrefp, vrefn | in | bench reference, 1.4 and 0.4 V |
| vcm | in | output common mode of both amplifiers, 0.9 V |
| ibias | in | bench current, 10 uA into the pin |
| clk | in | 20 MHz clock, high in phase 1 |
| up, dn | out | quantizer outputs, v = up - dn, held from the decision early in phase 1 until the next one |

## 4. Build and check

The project needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog,
Yosys, OpenROAD with OpenSTA, the OpenROAD flow scripts under `$FLOW_HOME`,
the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and
matplotlib (`requirements.txt`, which `make` and `make check` install), and
the sign-off tool `signoff`. `signoff` is the project's sign-off: it runs the
benches at the three corners and with mismatch, and holds each figure to the
specification's limits in `signoff/hued.limits.toml`. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | installs the Python packages, netlists every xschem cell, draws the quantizer, the clock generator and the DAC decoder, then runs `modulator_dc` at tt on their extracted netlists and prints its figures |
| `make check` | installs the Python packages, runs the pytest tests and `signoff run` on every configuration in `signoff/` |
| `make sndr-sweep` | runs the model from -80 dBFS to 0 dBFS on the tt parameters (running the `model` bench first if they are missing) and writes `doc/model_spectrum.png` and `doc/model_sndr_level.png` |
| `make overload` | runs the transistor modulator through three overloads at tt, outside CI (`signoff/overload/overload.toml`, recorded in `doc/overload.rst`) |
| `make sine` | runs the transistor modulator on a -6 dBFS sine over one coherent period at tt, ss_cold and ff_hot, outside CI (`signoff/sine/sine.toml`), and writes its harmonics and integrator states to `doc/sine.rst` |
| `make decimator`, `make flow` | run the decimator's Icarus testbenches, and its stock OpenROAD flow with timing at the slow and fast corners |
| `make datasheet` | writes `doc/datasheet.rst` and the results tables of this file from the last `signoff run` of every configuration |
| `make layout` | draws every block in Magic (`layout/*.tcl`, sharing `layout/common.tcl`), writes their GDS files to `build/gds/`, and writes the extracted netlists of every leaf but the switch unit, with parallel fingers merged, to `build/merged/` |
| `make gds` | draws the blocks and writes their GDS files alone |
| `make layout-png` | writes `doc/BLOCK_layout.png` for each drawn block from the built GDS files (`hued/plot_layout.py`) |
| `make crossings` | runs each block's shortest bench at the crossing corners of `signoff/crossings/crossings.toml`, outside CI, and writes `doc/crossings.rst` |
| `make records` | runs the benches that print figures for the record with no row (amplifier gain and slew, noise estimate, clock timing, bias, DAC decode) at the three corners |
| `signoff sim signoff/hued.toml BENCH --corner tt` | one bench at one corner |

`.ci/run` installs what the checks use and calls `make check`.

## 5. Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: hued_ota1 (first amplifier), hued_ota (second), hued_comparator, hued_tgate, hued_clockgen, hued_bias, hued_dac_logic |
| `spice/` | levels above the leaves: hued_integrator1, hued_integrator2, hued_quantizer, hued_modulator, MIM unit arrays (hued_mim_unit and its multiples) |
| `layout/` | Magic Tcl layouts of the quantizer, the clock generator and the DAC decoder, and the drawing procedures they share |
| `rtl/` | the sinc3 decimator, `hued_sinc3.sv` |
| `flow/` | the script, configuration and constraints that take the decimator through the stock OpenROAD flow |
| `benches/` | ngspice decks, one for each row or printed figure |
| `hued/` | the behavioural model and its parameter bench, measurement code (bitstream, overload), the crossings record, the datasheet generator and the plot scripts |
| `tests/` | pytest tests, the decimator's testbenches (`tests/rtl/`), test inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | sign-off configurations (the modulator and each drawn block), locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, departures from the plan, noise, offset, stability, layout, crossings, run time, model, overload, decimator, start-up and amplifier sizing |

The design documents are [doc/datasheet.rst](doc/datasheet.rst),
[doc/design_review.rst](doc/design_review.rst),
[doc/departures.rst](doc/departures.rst), [doc/failures.rst](doc/failures.rst),
[doc/noise.rst](doc/noise.rst), [doc/offset.rst](doc/offset.rst),
[doc/stability.rst](doc/stability.rst), [doc/layout.rst](doc/layout.rst),
[doc/crossings.rst](doc/crossings.rst), [doc/runtime.rst](doc/runtime.rst),
[doc/model.rst](doc/model.rst), [doc/overload.rst](doc/overload.rst),
[doc/decimator.rst](doc/decimator.rst), [doc/startup.rst](doc/startup.rst) and
[doc/sizing.rst](doc/sizing.rst).

## 6. Open items

Every row that is not met stands in `signoff/pending` with its reason, and CI
prints that list. Every row of the modulator is met in the runs named
above, and the stretch row `sndr_stretch`, missed at ss_cold by 0.1 dB in
the run of 520b246, is met at every corner on the present circuit (84.48 dB
at worst, the clean-clone run of aa441f4). The
locked limits of
the second integrator and of the bias stand there as not built, because
those blocks are not drawn yet. The first amplifier's slew rate misses the
project's 60 V/us line at three hot crossing corners outside CI, at worst
50.7 V/us at ff_hot with high R and C at 1.62 V (`make crossings` on
7ac3dc4, doc/failures.rst section 10.8), and stands there too. The
crossing record ([doc/crossings.rst](doc/crossings.rst)) and the overload
record ([doc/overload.rst](doc/overload.rst)) are of 7ac3dc4 and earlier,
before the mend of the first integrator and the shorter nulling resistors,
and were not run again; the first integrator's margins at the crossing
corners were (doc/stability.rst, section 2). The three
finds of the -6 dBFS sine record, the codes' harmonics at ff_hot and at
ss_cold and the model's first-integrator distortion at ss_cold, stand in `signoff/pending`
as well (section 2). Five planted faults stand in
`tests/faults/` and are run by `signoff run`: the first amplifier's
nulling resistors shorted in its schematic and layout (phase margin, also in
`signoff/integrator1.toml`), its input pair specified and drawn at minimum
fingers (model SNDR), a swapped finger in the quantizer layout
(LVS), and in the decimator code 11 read as +1 and a data word that changes
between words (decimator bench).

`.ci/run` takes about 76 minutes on 8 cores (76 min 14 s on the clean clone
of b2e9b77), over the 30 minutes aimed at. Its longest runs are the seven
whole-modulator runs of `model_dc`, each well over 10 minutes of CPU, and
the 15 of `startup`. The block runs
of each corner, the measured transfer among them, are made once and shared
by the `model` and `model_dc` benches. The +0.85 FS runs of the project's
own rows still start only after the locked rows' runs, and the planted
input pair's three corners run in two rounds; what was tried is in
[doc/runtime.rst](doc/runtime.rst), sections 6 to 9.
