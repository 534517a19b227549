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
benches measure them in the run of `bash .ci/run` on a clean clone of commit d60d9dd (2026-12-20, 23:45 to 00:03 UTC, 18 minutes on 8 cores). The comparator is its extracted layout (C
only) and every other block its schematic, simulated in ngspice at the corners
named. Where a row spans corners, the worst corner is given.

| row | limit | figure | worst corner | status |
|---|---|---|---|---|
| limit_cycle_frequency | 3.5 to 7 MHz | 4.92 MHz at tt, 3.85 to 6.35 MHz | ss_hot, ff_cold | met |
| frequency_mismatch (project) | 3.5 to 7 MHz, every sample | 3.74 to 6.64 MHz over 60 samples, sigma 1.95% and 2.0% | ss_hot, ff_cold | met |
| duty_nonlinearity | 0.5 % FS | 0.060 % FS (0.008 at tt) | ss_cold | met |
| transfer_corners | 2 % FS | 0.168 % FS (0.081 at tt) | ss_hot | met |
| transfer_typical | 1 % FS rms | 0.159 % FS rms | tt | met |
| input_noise | 45 uVrms | 35.5 uVrms (28.5 at tt), .noise estimate | ss_hot | met |
| input_offset | 12 mV, 3 sigma | 4.55 mV | tt, 30 samples | met |
| power | 3.6 mW | 2.74 mW | tt | met |
| comparator_delay | 3 ns | 5.02 ns (3.71 at tt, 2.53 at ff_cold, 3.32 at ss_cold) | ss_hot | missed |
| ota_phase_margin | 55 deg | 74.2 deg | ff_cold | met |
| cmfb_phase_margin | 55 deg | 59.9 deg | ff_cold | met |
| startup | 10 us | 4.79 us | ss_hot | met |
| replica_phase_margin (project) | 55 deg | 78.1 deg | ss_cold | met |
| comparator_margin (project, schematic) | 50 mV | -22.2 mV in the tail halves (the pair keeps 201 mV) | ss_hot | missed |

The comparator trips at 247 to 284 mV (264 mV at tt) and draws 317 uA at tt,
and the bias generator with its replica 400 uA. A trip puts 2.8 to 5.9 mV of
kickback on the integrator outputs through their 500 ohm sources. At ss_hot
the latch takes 4.09 ns of the 5.02 ns delay, the current-comparing stage
0.53 ns and the buffers 0.40 ns. The delay row has had three recorded
attempts (design notes 4.7), and the comparator_margin row is analysed in
design notes 4.10. Both stand in `signoff/pending`.

The drawn comparator passes the kit's DRC in KLayout and in Magic and matches
its schematic in netgen (`signoff/comparator.toml`, same run). Its layout is
drawn by `layout/cleduty_comparator.py`, and `doc/comparator_layout.png` is
drawn from that GDS by `doc/layout_plot.py`.

The two curves in `doc/` are drawn by `doc/plots.py` from the tt records of
`make run` on commit d60d9dd, with the comparator extracted: the zero-input
limit cycle (`limit_cycle_tt.png`) and the duty against DC input with its
error from the ideal transfer (`transfer_tt.png`).

Noise is an estimate from .noise, because ngspice has no periodic noise
analysis. The measurement folds the comparator's noise and the integrator's
noise above the limit-cycle frequency at twice 3.5 MHz, the lowest frequency
the specification allows, and shapes it by the integrator's inverse gain.

The model, the test mode, the controller and its flow, and the datasheet are
not built yet. Every row and item that is not met or not built stands in
`signoff/pending`, which CI prints. The crossings of the specification's
ranges were run once outside CI (`make crossings`), and `doc/crossings.rst`
records every figure and failure.

## 2 Sign-off

The project needs the machine's `signoff` command, which judges every row at
every corner of each configuration in `signoff/`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. The project stands at SIGNOFF
OPEN: what fails is all on the pending list.

| configuration | kind | what it judges |
|---|---|---|
| `signoff/cleduty.toml` | models | every locked row, the project rows replica_phase_margin and frequency_mismatch, and the OTA fault |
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
cores. The table below gives each bench's CPU time in the run of `bash .ci/run` on a clean clone of commit d60d9dd (2026-12-20, 23:45 to 00:03 UTC, 18 minutes on 8 cores).

| bench | configuration | runs | simulated time per run | CPU minutes |
|---|---|---|---|---|
| limit_cycle | cleduty | 4 corners, 30 samples at tt, ss_hot and ff_cold | 6 us | 85.4 |
| startup | cleduty | 4 corners | 13 us of loop, 110 us of bias | 20.0 |
| linearity | cleduty | 4 corners, 5 inputs | 7 us | 16.6 |
| tone | cleduty | tt | 20 us | 3.2 |
| comparator | cleduty | 4 corners | 8 us of ramps, then 1.2 us at 20 ps steps | 2.8 |
| comparator | comparator | 4 corners | as above | 1.8 |
| noise | cleduty | 4 corners | .noise and a 4 us ramp | 0.7 |
| ota_loop | cleduty | 4 corners | .ac | 0.1 |
| replica_loop | cleduty | 4 corners | .ac | under 0.1 |
| comparator_margin | margins | ss_hot, ss_cold | 8 us | under 0.1 |
| total | | | | 130.7 |

Each figure is the span of one run from its command file to its log, summed
over the runs, with one ngspice thread a run. The whole of `.ci/run` took
18 minutes of wall time, of which `signoff run` on `signoff/cleduty.toml` took
16.6 minutes, and its pytest tests half a minute. DRC, LVS and extraction of
the comparator take under 10 seconds. The two planted faults rerun only their
checks (ota_loop at every corner, and the comparator's LVS), a few seconds
each. At ss_cold some operating points of the noise bench converge only
through ngspice's transient fallback. The bench checks the comparator's branch and the
outputs' distance from vocm before it gives a figure, and both checks pass
there.
