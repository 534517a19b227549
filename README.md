<!-- ------------------------------------------------------------------------------
     README.md    Cleduty low-noise APWM front end on SKY130
     ------------------------------------------------------------------------------ -->

# Cleduty

Cleduty is a low-noise asynchronous sigma-delta front end on SKY130 for the
digital controller of a buck converter. It encodes the differential
output-voltage error as the duty cycle of a pulse train `pwm`, so that the
controller handles edges only. With no clock the loop oscillates at its limit
cycle, near 5 MHz at zero input, and the duty follows D = 1/2 + Vin / 1 V over a
full scale of plus or minus 0.5 V at 0.9 V common mode.

The loop is first order. The input drives an active-RC integrator through Rin,
a 1-bit resistive DAC returns plus or minus the full scale through Rdac, and a
hysteresis comparator closes the loop. The comparator is a degenerated
pfet_01v8_lvt pair between PMOS tail halves, into an NMOS latch load with
long diodes and short cross-coupled devices. A bias generator holds its trip
point through a replica of one comparator side, and a reference string from
vrefp through vrefn to vss sets the integrator's output common mode at
0.60 V, where the comparator's pair and tails keep their headroom. A test
switch ties the integrator input to vcm for production test. The comparator,
the bias generator and the DAC are drawn by klayout.db scripts, and every
loop bench simulates their extracted netlists.

    inp ─ sw ─┬─ Rin ─┬─────────┬── C ──┐
              │       │  ┌─────┐│       │
          shunt vcm   ├──┤ OTA ├┴───────┼── outp ─┐  ┌────────────┐ pwm
              │       ├──┤CMFB ├┬───────┼── outn ─┴─►│ comparator ├──┬──►
    inn ─ sw ─┴─ Rin ─┤  └─────┘│       │            │  + buffer  │  │
                      │         └── C ──┘            └────────────┘  │
                      └──── Rdac ◄── DAC (vrefp, vrefn) ◄─ pwm, pwmb ┘

## 1 Results

The table below holds the specification's rows and the project's own as the
benches measured them in the run of `bash .ci/run` on a clean clone of commit
33e3c2c (2026-12-21, 15:04 to 15:44 UTC, 40 minutes on 8 cores). The
comparator, the bias generator and the DAC are their extracted layouts (C
only) and the OTA and the test switch their schematics, simulated in ngspice
at the corners named. The table is written by `doc/results.py` from that
run's reports, and the datasheet (`doc/datasheet.rst`) holds the same table.

| row | limit | figure | corners of the extremes | simulated on | status |
|---|---|---|---|---|---|
| limit_cycle_frequency (cleduty) | 3.5 to 7 MHz | 3.954 to 6.047 MHz (4.981 at tt) | ss_hot; ff_cold | transistors, drawn blocks extracted | met |
| duty_nonlinearity (cleduty) | at most 0.5 % FS | 0.008465 to 0.1381 % FS (0.008465 at tt) | tt; ff_cold | transistors, drawn blocks extracted | met |
| input_noise (cleduty) | at most 45 uVrms | 21.87 to 37.12 uVrms (27.62 at tt) | ff_cold; ss_hot | .noise estimate, drawn blocks extracted | met |
| input_offset (cleduty) | at most 12 mV (3sigma) | -7.829 to 6.146 mV | tt, 3sigma of 30 samples | transistors, drawn blocks extracted, 30 samples | met |
| power (cleduty) | at most 3.6 mW | 3.192 mW | tt | transistors, drawn blocks extracted | met |
| transfer_typical (cleduty) | at most 1 % FS rms | 0.2569 % FS rms | tt | transistors, drawn blocks extracted | met |
| transfer_corners (cleduty) | at most 2 % FS | 0.1207 to 0.3207 % FS (0.1207 at tt) | tt; ff_cold | transistors, drawn blocks extracted | met |
| startup (cleduty) | at most 10 us | 1.545 to 2.318 us (1.904 at tt) | ff_cold; ss_hot | transistors, drawn blocks extracted | met |
| comparator_delay (cleduty) | at most 3 ns | 1.258 to 2.877 ns (1.913 at tt) | ff_cold; ss_hot | comparator, bias generator and DAC extracted | met |
| ota_phase_margin (cleduty) | at least 55 deg | 69.9 to 91.35 deg (84.41 at tt) | ss_cold; ss_hot | OTA schematic, drawn blocks extracted as its loads | met |
| cmfb_phase_margin (cleduty) | at least 55 deg | 63.67 to 75.31 deg (66.77 at tt) | ff_cold; ss_cold | OTA schematic, drawn blocks extracted as its loads | met |
| model_agreement (cleduty) | at most 5 % | 0.8366 to 2.026 % (1.816 at tt) | ss_cold; ff_cold | model against transistors, drawn blocks extracted | met |
| sndr (cleduty) | at least 60 dB | 81.84 dB | tt | model, parameters from block runs | printed |
| testmode (cleduty) | at most 2 counts | 0 counts | all 4 | transistors, drawn blocks extracted, controller RTL | met |
| controller_bench (cleduty) | at most 0 | 0 | tt | controller RTL in Icarus | met |
| controller_reset (cleduty) | at most 0 | 0 | tt | controller RTL in Icarus | met |
| flow_setup_slack (cleduty) | at least 0 ns | 4.391 ns | tt | controller routed by OpenROAD, sky130hd | met |
| flow_hold_slack (cleduty) | at least 0 ns | 0.1099 ns | tt | controller routed by OpenROAD, sky130hd | met |
| flow_violations (cleduty) | at most 0 | 0 | tt | controller routed by OpenROAD, sky130hd | met |
| replica_phase_margin (cleduty) | at least 55 deg | 62.68 to 64.92 deg (64.36 at tt) | ss_cold; ff_cold | bias generator extracted, comparator extracted as its load | met |
| frequency_mismatch (cleduty) | 3.5 to 7 MHz | 3.845 to 6.228 MHz | ss_hot sample 29; ff_cold sample 10 | transistors, drawn blocks extracted, 30 samples a corner | met |
| input_noise_range (cleduty) | at most 45 uVrms | 23.92 to 42.02 uVrms (30.68 at tt) | ff_cold; ss_hot | .noise estimate, drawn blocks extracted | met |
| startup_forced (cleduty) | at most 10 us | 4.419 to 5.1 us (4.825 at tt) | ss_cold; ss_hot | transistors, drawn blocks extracted | met |
| model_frequency (cleduty) | 3.33 to 7.35 MHz | 4.026 to 6.148 MHz (5.062 at tt) | ss_hot; ff_cold | model, parameters from block runs | met |
| testmode_duty (cleduty) | at most 1 % | 0.02803 to 0.06591 % (0.04551 at tt) | ff_cold; ss_hot | transistors, drawn blocks extracted, controller RTL | met |
| testmode_period_count (cleduty) | 8 to 18 counts | 10 to 15 counts (13 at tt) | ss_hot; ff_cold | transistors, drawn blocks extracted, controller RTL | met |
| testmode_high_count (cleduty) | at least 0 counts | 15.4 to 17.82 counts (15.92 at tt) | ss_hot; ss_cold | transistors, drawn blocks extracted, controller RTL | met |
| comparator_delay (comparator) | at most 3 ns | 1.306 to 2.807 ns (1.856 at tt) | ff_cold; ss_hot | comparator, bias generator and DAC extracted | met |
| replica_phase_margin (bias) | at least 55 deg | 62.68 to 64.92 deg (64.36 at tt) | ss_cold; ff_cold | bias generator extracted, comparator extracted as its load | met |
| dac_switch_resistance (dac) | at most 0.5 kohm | 0.1873 to 0.2958 kohm (0.2364 at tt) | ff_cold; ss_hot | DAC extracted | met |
| comparator_margin (margins) | at least 50 mV | 58.52 to 62.66 mV | ss_cold; ss_hot | comparator and bias generator schematics | met |

Every row is met. That run still failed, because the model fault's patch no
longer applied to the DAC netlist that the drawn DAC had changed (design
notes 10.14). The patch now enters the short Rdac in the schematic and in the
layout script alike and rebuilds the DAC's layout. On a patched copy,
`signoff sim` of model_zero gave 15.7 to 26.1 MHz, outside model_frequency's
3.33 to 7.35 MHz. The circuits and benches are those of 33e3c2c. A second
clean-clone run on commit ce1ce6e, which holds the rewritten patch and no
other change to a circuit or bench, passed (15:57 to 16:44 UTC, 48
minutes on 8 cores): every configuration ended SIGNOFF PASS, all four faults
were caught, and every figure above was the same. A third clean-clone run on
commit 3e48d18, which changed only documents, passed in the same way with the
same figures (2026-12-22, 00:15 to 00:34 UTC, 20 minutes on 8 cores). Its
clone did not sit beside the locked limits, so that run compared no lock.

The comparator trips at 249 to 305 mV (272 mV at tt) and draws 579 uA at tt,
and the bias generator with its replica 534 uA. The trip falls where devices
are slow and hot, which narrows the corner spread of the limit cycle. At
ss_hot the latch takes 2.09 ns of the 2.88 ns delay, the current-comparing
stage 0.44 ns and the buffers 0.35 ns. A trip puts 5.3 to 10.0 mV of
kickback on the integrator outputs through their 500 ohm sources. The pair
keeps 62.7 mV over Vdsat at ss_hot and the tail halves 58.5 mV at ss_cold
while the input approaches a trip.

The sigma of f0 from mismatch is 1.64% at tt, 1.69% at ss_hot and 1.49% at
ff_cold (30 samples each), inside the 1.9% that the frequency_mismatch row
needs. The latch diodes are long (5.5/0.45) and the cross devices short, and
the replica is one full comparator side with a diode of four times the area
and cross devices at L = 0.25 um, because its error moves both trip points
(design notes 10.1 to 10.4).

The crossings of the specification's ranges, run outside CI on commit
218a473 with the same circuits, meet every row: the limit cycle runs at 3.74
to 6.18 MHz, the OTA keeps 61.8 degrees of differential and 59.3 degrees of
common-mode margin, and the replica loop has one state
(`doc/crossings.rst`).

The Verilog-A model takes every parameter from block runs at its corner (at
tt: Rin 8.14 kohm, Rdac 8.08 kohm, C 9.44 pF, OTA 105 dB and 69.3 MHz, trips
at plus and minus 273.0 mV, delays of 1.90 and 1.94 ns). Its frequency agrees
with the transistor loop within 2.03% at -0.3, 0 and 0.3 V at every corner,
and on a 100 kHz tone at -6 dBFS it gives 81.8 dB of SNDR over 500 kHz, which
the stretch row only prints.

In the testmode bench the controller runs in Icarus inside ngspice with a
256-cycle window, while the source stays at +0.3 V and the test switch shorts
the input. Its registers equal the counts of the sampled pwm edges at every
corner, period_count reads 10 to 15 and the duty lies within 0.07% of 50%.
The controller's bench and its reset test pass with no failure and no unknown
output. The OpenROAD flow routed the controller at 100 MHz with 4.39 ns of
setup slack and 0.110 ns of hold slack over the slow and fast corners with a
5% derate, and no routing or antenna violation. The kit has no Liberty at
1.62 V and 125 C or at 1.98 V, so the flow times the nearest, ss_100C_1v60
and ff_n40C_1v95.

Of the four planted faults, three were caught in that run: the OTA's Miller
capacitors on the wrong node (ota_phase_margin), high_count taken before the
synchroniser (controller_bench), and a cross-coupled gate tied to its own
drain in the comparator's layout (LVS). The fourth, Rdac entered a tenth of
its length (model_frequency), is the one whose patch is described above.

Noise is an estimate from .noise, because ngspice has no periodic noise
analysis. The comparator is driven differentially, and its trip-level noise,
with the integrator's above the limit-cycle frequency, is folded at twice
3.5 MHz for input_noise and at twice 2.24 MHz (the lowest frequency at plus or
minus 0.3 V) for input_noise_range, then shaped by the integrator's inverse
gain. At ss_hot the integrator gives 24.3 uV and the comparator 28.0 and
34.3 uV. The bench names the comparator's and the bias generator's largest
contributors by their schematic instances: at ss_hot the latch's diode XM3
gives 50% of the trip-level noise power, one side of the input pair 16%, the
cross devices XM6 10%, the tail-gate filter resistor XRF 6% and a tail half
5%.

The drawn blocks pass the kit's DRC in KLayout and in Magic and match their
schematics in netgen (`signoff/comparator.toml`, `signoff/bias.toml` and
`signoff/dac.toml`, same run, each SIGNOFF PASS). Their layouts are drawn by
the scripts in `layout/`, and `doc/comparator_layout.png`,
`doc/bias_layout.png` and `doc/dac_layout.png` are drawn from those GDS files
by `doc/layout_plot.py`. The other curves in `doc/` are drawn by
`doc/plots.py` from the tt records of the same run.

The whole run took 40 minutes on 8 cores against the specification's aim of
30, and that item stands in `signoff/pending`, which CI prints. The crossings
are run outside CI (`make crossings`), and `doc/crossings.rst` records every
figure of that run.

## 2 Sign-off

The project needs the machine's `signoff` command, which judges every row at
every corner of each configuration in `signoff/`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. In the run of section 1
`signoff/cleduty.toml` ended SIGNOFF FAIL on the model fault's patch alone,
with all its 26 rows met, and the other four configurations ended SIGNOFF
PASS. In the second run every configuration ended SIGNOFF PASS.

| configuration | kind | what it judges |
|---|---|---|
| `signoff/cleduty.toml` | models | every locked row, the project rows replica_phase_margin, frequency_mismatch, input_noise_range, startup_forced, model_frequency and the three testmode rows, and the OTA, model and logic faults |
| `signoff/comparator.toml` | analog | the drawn comparator's DRC, LVS, extraction and delay on a bench of drawn blocks, and the layout fault |
| `signoff/bias.toml` | analog | the drawn bias generator's DRC, LVS, extraction and replica loop margin, with the drawn comparator as its load |
| `signoff/dac.toml` | analog | the drawn DAC's DRC, LVS, extraction and switch resistance |
| `signoff/margins.toml` | models | the comparator's saturation margins on its schematic, whose device probes the extracted netlist does not keep |

Other tools used: ngspice 45 with its d_cosim code model and Icarus Verilog
13 (the testmode bench runs the controller inside ngspice), OpenVAF (the
Verilog-A model), the sky130A PDK under `$PDK_ROOT`, the OpenROAD flow scripts
under `$FLOW_HOME` with OpenROAD and Yosys (the controller's flow on
sky130hd), KLayout's Python module in `$PYTHON_EXE` (the tools' own Python,
`/opt/eda/bin/python3` when unset), Magic and netgen through `signoff`, and
Python 3.11 with numpy, pytest and matplotlib.

## 3 Running

On a fresh machine with the tools above, the main job draws the comparator,
compiles the model, runs the loop at the typical corner and prints its
frequency, power and offset at zero input and its duty at five DC inputs:

    python3 -m pip install -r requirements.txt && make run

The tests (pytest, then `signoff run` on each configuration in `signoff/`,
side by side) are run by

    bash .ci/run

The other targets are listed in the table below.

| target | what it does |
|---|---|
| `make model` | compiles `model/cleduty_apwm.va` with OpenVAF into `build/model/` |
| `make rtl` | builds the controller for the testmode bench's d_cosim instance |
| `make controller` | runs the controller's Icarus bench and reset test |
| `make flow` | runs the controller through the OpenROAD flow and prints its slack and violations |
| `make plots` | draws the datasheet plots in `doc/` from the records of `make run` and a tt noise run |
| `make crossings` | runs the crossings, outside CI (13 minutes on 8 cores, about 25 on 4) |

`doc/results.py` writes the results table of the datasheet
(`doc/results_table.rst`) from the reports of the last `signoff run`, and
prints the table of section 1 with `--markdown`.

## 4 Layout of the repository

| path | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `cleduty` |
| `layout/` | the klayout.db scripts of the comparator, the bias generator and the DAC |
| `model/` | the Verilog-A model of the loop |
| `rtl/` | the test-mode controller in SystemVerilog |
| `flow/` | the controller's OpenROAD flow script, settings and constraints |
| `benches/` | ngspice decks, one a bench, and the controller's Icarus benches |
| `measure/` | measurements run as each bench's post script or command |
| `tests/` | pytest tests of the measurements, their cases, and the planted faults |
| `signoff/` | configurations, the locked limits and the pending list |
| `crossings/` | the crossings configuration and its table generator |
| `doc/` | datasheet, design review, design notes, crossings and plots |

## 5 Simulation time

The specification aims CI at 30 minutes on 8 cores. The run of section 1 took
40 minutes and the second 48. The third took 20 minutes on an otherwise idle
machine, while the landed CI run of commit 09ef1dd took 52 minutes. The
spread is not explained, so the aim stands in `signoff/pending`. The table
below gives each bench's CPU time in that run.

| bench | configuration | runs | simulated time per run | CPU minutes |
|---|---|---|---|---|
| limit_cycle | cleduty | 4 corners, 30 samples at tt, ss_hot and ff_cold | 4 us | 137.0 |
| linearity | cleduty | 4 corners, 5 inputs | 5 us | 30.2 |
| testmode | cleduty | 4 corners | 7.45 us of loop with the controller | 25.7 |
| model_agreement | cleduty | 4 corners, 3 inputs | block runs, then 5 us of loop and of model at each input | 22.7 |
| startup | cleduty | 4 corners | 13 us of loop, then 110 us of bias alone | 22.1 |
| startup_forced | cleduty | 4 corners | 13 us of loop from the forced state, then 110 us of bias alone | 17.9 |
| comparator | comparator | 4 corners | 8 us of ramps, then 1.2 us at 20 ps steps | 14.5 |
| tone | cleduty | tt | 18 us | 11.3 |
| comparator | cleduty | 4 corners | as above | 10.3 |
| noise | cleduty | 4 corners | .noise, a contributor run and a 4 us ramp | 5.3 |
| flow | cleduty | once | OpenROAD flow on 2 cores (wall time) | 3.5 |
| model_zero | cleduty | 4 corners | block runs and the model | 1.8 |
| model_tone | cleduty | tt | block runs and 102 us of model | 0.9 |
| replica_loop | bias | 4 corners | .ac | 0.7 |
| dac | dac | 4 corners | DC switch resistance and edges | 0.5 |
| ota_loop | cleduty | 4 corners | .ac | 0.3 |
| replica_loop | cleduty | 4 corners | .ac | 0.3 |
| comparator_margin | margins | ss_hot, ss_cold | 8 us | 0.2 |
| controller | cleduty | once | Icarus | 0.1 |
| total | | | | 305.4 |

Each figure is the span of one run from its first file to its last, summed
over the runs, with one ngspice thread a run and the 8 cores shared by every
run, so a run waiting for a core counts too. The five configurations run side
by side after the pytest tests, which took one minute. A whole-loop record
costs about 18 CPU seconds per simulated microsecond, because every drawn
finger of the comparator (121 devices extracted), the bias generator (56) and
the DAC (20) is a device of its own (design notes 10.8). The 94 limit_cycle
records, most of them the mismatch samples, are 45% of the total. The
limit_cycle, testmode, startup and linearity benches take 0.2 ns steps
(design notes 8.3 and 9.15). DRC, LVS and extraction of each drawn block take
under 30 seconds. The four planted faults rerun only their checks (ota_loop
and model_zero at every corner, the controller bench, and the comparator's
LVS).
