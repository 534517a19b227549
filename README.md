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
hysteresis comparator closes the loop. A bias generator holds the comparator's
trip point through a replica loop and sets the integrator's output common mode
at 1.0 V, the replica's own. A test switch ties the integrator input to vcm for
production test. The comparator core is drawn by a klayout.db script and every
loop bench simulates its extracted netlist.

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
8a115c8 (2026-12-21, 02:50 to 03:05 UTC, 13.9 minutes on 8 cores). The
comparator is its extracted layout (C only) and every other block its
schematic, simulated in ngspice at the corners named. The table is written by
`doc/results.py` from that run's reports, and the datasheet
(`doc/datasheet.rst`) holds the same table.

| row | limit | figure | corners of the extremes | simulated on | status |
|---|---|---|---|---|---|
| limit_cycle_frequency (cleduty) | 3.5 to 7 MHz | 3.853 to 6.363 MHz (4.924 at tt) | ss_hot; ff_cold | transistors, comparator extracted | met |
| duty_nonlinearity (cleduty) | at most 0.5 % FS | 0.006802 to 0.06006 % FS (0.008469 at tt) | ff_cold; ss_cold | transistors, comparator extracted | met |
| input_noise (cleduty) | at most 45 uVrms | 22.6 to 35.5 uVrms (28.49 at tt) | ff_cold; ss_hot | .noise estimate, schematic, comparator extracted | met |
| input_offset (cleduty) | at most 12 mV (3sigma) | -6.119 to 4.547 mV | tt, 3sigma of 30 samples | transistors, comparator extracted, 30 samples | met |
| power (cleduty) | at most 3.6 mW | 2.736 mW | tt | transistors, comparator extracted | met |
| transfer_typical (cleduty) | at most 1 % FS rms | 0.1591 % FS rms | tt | transistors, comparator extracted | met |
| transfer_corners (cleduty) | at most 2 % FS | 0.05252 to 0.1681 % FS (0.0811 at tt) | ff_cold; ss_hot | transistors, comparator extracted | met |
| startup (cleduty) | at most 10 us | 1.333 to 4.792 us (1.798 at tt) | ff_cold; ss_hot | transistors, comparator extracted | met |
| comparator_delay (cleduty) | at most 3 ns | 2.528 to 5.024 ns (3.713 at tt) | ff_cold; ss_hot | comparator extracted, bias schematic | missed |
| ota_phase_margin (cleduty) | at least 55 deg | 74.15 to 102 deg (80.38 at tt) | ff_cold; ss_cold | OTA schematic, comparator extracted as its load | met |
| cmfb_phase_margin (cleduty) | at least 55 deg | 59.91 to 76.81 deg (65.66 at tt) | ff_cold; ss_cold | OTA schematic, comparator extracted as its load | met |
| model_agreement (cleduty) | at most 5 % | 0.2958 to 0.8981 % (0.3027 at tt) | ff_cold; ss_cold | model against transistors, comparator extracted | met |
| sndr (cleduty) | at least 60 dB | 80.14 dB | tt | model, parameters from block runs | printed |
| testmode (cleduty) | at most 2 counts | 0 counts | all 4 | transistors, comparator extracted, controller RTL | met |
| controller_bench (cleduty) | at most 0 | 0 | tt | controller RTL in Icarus | met |
| controller_reset (cleduty) | at most 0 | 0 | tt | controller RTL in Icarus | met |
| flow_setup_slack (cleduty) | at least 0 ns | 4.391 ns | tt | controller routed by OpenROAD, sky130hd | met |
| flow_hold_slack (cleduty) | at least 0 ns | 0.1099 ns | tt | controller routed by OpenROAD, sky130hd | met |
| flow_violations (cleduty) | at most 0 | 0 | tt | controller routed by OpenROAD, sky130hd | met |
| replica_phase_margin (cleduty) | at least 55 deg | 78.15 to 96.35 deg (86.02 at tt) | ss_cold; ss_hot | bias schematic, comparator extracted as its load | met |
| frequency_mismatch (cleduty) | 3.5 to 7 MHz | 3.739 to 6.648 MHz | ss_hot sample 13; ff_cold sample 7 | transistors, comparator extracted, 30 samples a corner | met |
| model_frequency (cleduty) | 3.33 to 7.35 MHz | 3.853 to 6.374 MHz (4.939 at tt) | ss_cold; ff_cold | model, parameters from block runs | met |
| testmode_duty (cleduty) | at most 1 % | 0.000208 to 0.04959 % (0.01648 at tt) | ss_hot; ss_cold | transistors, comparator extracted, controller RTL | met |
| testmode_period_count (cleduty) | 8 to 18 counts | 9 to 16 counts (13 at tt) | ss_hot; ff_cold | transistors, comparator extracted, controller RTL | met |
| testmode_high_count (cleduty) | at least 0 counts | 16.4 to 20 counts (17.92 at tt) | ss_cold; ff_cold | transistors, comparator extracted, controller RTL | met |
| comparator_delay (comparator) | at most 3 ns | 2.512 to 5.025 ns (3.691 at tt) | ff_cold; ss_hot | comparator extracted, bias schematic | missed |
| comparator_margin (margins) | at least 50 mV | -22.16 to 0.566 mV | ss_hot; ss_cold | comparator schematic | missed |

The comparator trips at 247 to 285 mV (264 mV at tt) and draws 317 uA at tt,
and the bias generator with its replica 400 uA. A trip puts 2.8 to 5.9 mV of
kickback on the integrator outputs through their 500 ohm sources. At ss_hot
the latch takes 4.09 ns of the 5.02 ns delay, the current-comparing stage
0.53 ns and the buffers 0.40 ns. The delay row has had three recorded
attempts (design notes 4.7), and the comparator_margin row is analysed in
design notes 4.10. Both stand in `signoff/pending`.

The Verilog-A model takes every parameter from block runs at its corner (at
tt: Rin 15.93 kohm, Rdac 15.87 kohm, C 5.02 pF, OTA 78.3 dB and 76.2 MHz, trips
at plus and minus 265.7 mV, delays of 3.30 and 3.29 ns). Its frequency agrees
with the transistor loop within 0.90% at -0.3, 0 and 0.3 V at every corner,
and on a 100 kHz tone at -6 dBFS it gives 80.1 dB of SNDR over 500 kHz, which
the stretch row only prints.

In the testmode bench the controller runs in Icarus inside ngspice with a
256-cycle window, while the source stays at +0.3 V and the test switch shorts
the input. Its registers equal the counts of the sampled pwm edges at every
corner, period_count reads 9 to 16 and the duty lies within 0.05% of 50%.
The controller's bench ran 244 checks and its reset test 29280 output checks,
all passing. The OpenROAD flow routed the controller (206 cells after
synthesis) at 100 MHz with 4.39 ns of setup slack and 0.110 ns of hold slack
over the slow and fast corners with a 5% derate, and no routing or antenna
violation. The kit has no Liberty at 1.62 V and 125 C or at 1.98 V, so the flow
times the nearest, ss_100C_1v60 and ff_n40C_1v95.

The four planted faults are caught in the same run: the OTA's Miller
capacitors on the wrong node (ota_phase_margin), Rdac drawn a tenth of its
length (model_frequency), high_count taken before the synchroniser
(controller_bench), and a cross-coupled gate tied to its own drain in the
comparator's layout (LVS).

Noise is an estimate from .noise, because ngspice has no periodic noise
analysis. The measurement folds the comparator's noise and the integrator's
noise above the limit-cycle frequency at twice 3.5 MHz, the lowest frequency
the specification allows, and shapes it by the integrator's inverse gain.

The drawn comparator passes the kit's DRC in KLayout and in Magic and matches
its schematic in netgen (`signoff/comparator.toml`, same run). Its layout is
drawn by `layout/cleduty_comparator.py`, and `doc/comparator_layout.png` is
drawn from that GDS by `doc/layout_plot.py`. The other curves in `doc/` are
drawn by `doc/plots.py` from the tt records of the same run.

Every row and item that is not met stands in `signoff/pending`, which CI
prints. The crossings of the specification's ranges were run once outside CI
(`make crossings`), and `doc/crossings.rst` records every figure and failure.

## 2 Sign-off

The project needs the machine's `signoff` command, which judges every row at
every corner of each configuration in `signoff/`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. The project stands at SIGNOFF
OPEN: what fails is all on the pending list.

| configuration | kind | what it judges |
|---|---|---|
| `signoff/cleduty.toml` | models | every locked row, the project rows replica_phase_margin, frequency_mismatch, model_frequency and the three testmode rows, and the OTA, model and logic faults |
| `signoff/comparator.toml` | analog | the drawn comparator's DRC, LVS, extraction and delay, and the layout fault |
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

The tests (pytest, then `signoff run` on each configuration in `signoff/`)
are run by

    bash .ci/run

The other targets are listed in the table below.

| target | what it does |
|---|---|
| `make model` | compiles `model/cleduty_apwm.va` with OpenVAF into `build/model/` |
| `make rtl` | builds the controller for the testmode bench's d_cosim instance |
| `make controller` | runs the controller's Icarus bench and reset test |
| `make flow` | runs the controller through the OpenROAD flow and prints its slack and violations |
| `make plots` | draws the datasheet plots in `doc/` from the records of `make run` and a tt noise run |
| `make crossings` | runs the crossings, outside CI (about 20 minutes on 4 cores) |

`doc/results.py` writes the results table of the datasheet
(`doc/results_table.rst`) from the reports of the last `signoff run`, and
prints the table of section 1 with `--markdown`.

## 4 Layout of the repository

| path | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `cleduty` |
| `layout/` | the comparator core's klayout.db script |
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

The plan keeps the whole of `.ci/run` under 20 minutes of wall time on 8
cores. The table below gives each bench's CPU time in the run of
`bash .ci/run` on a clean clone of commit 8a115c8 (2026-12-21, 02:50 to 03:05
UTC, 13.9 minutes on 8 cores).

| bench | configuration | runs | simulated time per run | CPU minutes |
|---|---|---|---|---|
| limit_cycle | cleduty | 4 corners, 30 samples at tt, ss_hot and ff_cold | 6 us | 36.9 |
| startup | cleduty | 4 corners | 13 us of loop, 110 us of bias | 15.9 |
| linearity | cleduty | 4 corners, 5 inputs | 7 us | 11.9 |
| testmode | cleduty | 4 corners | 9.45 us of loop with the controller | 8.2 |
| model_agreement | cleduty | 4 corners, 3 inputs | block runs, then 7 us of loop and of model at each input | 7.8 |
| comparator | comparator | 4 corners | 8 us of ramps, then 1.2 us at 20 ps steps | 2.7 |
| flow | cleduty | once | OpenROAD flow on 2 cores (wall time) | 2.2 |
| tone | cleduty | tt | 20 us | 2.0 |
| comparator | cleduty | 4 corners | as above | 1.5 |
| noise | cleduty | 4 corners | .noise and a 4 us ramp | 0.6 |
| model_tone | cleduty | tt | block runs and 102 us of model | 0.5 |
| model_zero | cleduty | 4 corners | block runs and the model | 0.5 |
| ota_loop | cleduty | 4 corners | .ac | 0.1 |
| replica_loop | cleduty | 4 corners | .ac | 0.1 |
| controller | cleduty | once | Icarus | 0.1 |
| comparator_margin | margins | ss_hot, ss_cold | 8 us | 0.1 |
| total | | | | 90.8 |

Each figure is the span of one run from its command file to its log, summed
over the runs, with one ngspice thread a run. The whole of `.ci/run` took
13.9 minutes of wall time, of which `signoff run` on `signoff/cleduty.toml`
took about 12 minutes (672 s of benches and 62 s of fault reruns), and its
pytest tests half a minute. The same benches took 105 CPU minutes in the
run on 19cde2c half an hour earlier, so the spans move with the machine's
other load. The limit_cycle and testmode benches take
0.2 ns steps, which halved their cost; at tt and ss_hot the step moved the
zero-input frequency by 0.02% and the offset by 0.03 mV against 0.1 ns steps
(design notes 8.3). DRC, LVS and extraction of the comparator take under 10
seconds. The four planted faults rerun only their checks (ota_loop and
model_zero at every corner, the controller bench, and the comparator's LVS).
At ss_cold some operating points of the noise bench converge only through
ngspice's transient fallback. The bench checks the comparator's branch and
the outputs' distance from vocm before it gives a figure, and both checks pass
there.
