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
trip point through a replica loop, and a test switch ties the integrator input
to vcm for production test.

    inp ─ sw ─┬─ Rin ─┬─────────┬── C ──┐
              │       │  ┌─────┐│       │
          shunt vcm   ├──┤ OTA ├┴───────┼── outp ─┐  ┌────────────┐ pwm
              │       ├──┤CMFB ├┬───────┼── outn ─┴─►│ comparator ├──┬──►
    inn ─ sw ─┴─ Rin ─┤  └─────┘│       │            │  + buffer  │  │
                      │         └── C ──┘            └────────────┘  │
                      └──── Rdac ◄── DAC (vrefp, vrefn) ◄─ pwm, pwmb ┘

## 1 Results

The table below holds the specification's rows as the project's benches measure
them. Every figure comes from the schematic (the comparator is not drawn yet),
simulated in ngspice by `signoff sim signoff/cleduty.toml BENCH` at the corners
named. Where a row spans corners, the worst corner is given.

| row | limit | figure, schematic | corner | run | status |
|---|---|---|---|---|---|
| limit_cycle_frequency | 3.5 to 7 MHz | 5.02 MHz (3.67 to 6.51) | tt (ss_hot, ff_cold) | limit_cycle | met |
| duty_nonlinearity | 0.5 % FS | 0.060 % FS (0.009 at tt) | ss_cold | linearity | met |
| transfer_corners | 2 % FS | 0.176 % FS (0.072 at tt) | ss_hot | linearity | met |
| transfer_typical | 1 % FS rms | 0.150 % FS rms | tt | tone | met |
| input_noise | 45 uVrms | 38.5 uVrms (.noise estimate) | ss_hot | noise | met |
| input_offset | 12 mV, 3 sigma | 4.48 mV | tt, 30 samples | limit_cycle | met |
| power | 3.6 mW | 2.09 mW | tt | limit_cycle | met |
| comparator_delay | 3 ns | 4.67 ns (3.13 at tt) | ss_hot | comparator | missed |
| ota_phase_margin | 55 deg | 66.8 deg | ff_cold | ota_loop | met |
| cmfb_phase_margin | 55 deg | 61.6 deg | ff_cold | ota_loop | met |
| startup | 10 us | 3.29 us | ss_hot | startup | met |
| replica_phase_margin (project) | 55 deg | 72.7 deg | ss_cold | replica_loop | met |

The two plots in `doc/` are drawn by `doc/plots.py` from the tt records of the
limit_cycle and linearity benches on the schematic: the zero-input limit cycle
(`limit_cycle_tt.png`) and the duty against DC input with its error from the
ideal transfer (`transfer_tt.png`).

Noise is an estimate from .noise, because ngspice has no periodic noise
analysis. The measurement folds the comparator's noise and the integrator's
noise above the limit-cycle frequency at twice 3.5 MHz, the lowest frequency
the specification allows, and shapes it by the integrator's inverse gain.

The model, the test mode, the controller and its flow, and the drawn
comparator are not built yet. Every row and item that is not met or not built
stands in `signoff/pending`, which CI prints.

## 2 Sign-off

The project needs the machine's `signoff` command, which judges every row at
every locked corner. Its last line is the verdict, and only SIGNOFF PASS is
signed off. The project stands at SIGNOFF OPEN: what fails is all on the
pending list.

Other tools used: ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11
with numpy and pytest, and matplotlib for the plots.

## 3 Running

On a fresh machine with the tools above, the main job runs the loop at the
typical corner and prints its frequency, power and offset at zero input and its
duty at five DC inputs:

    python3 -m pip install -r requirements.txt && make run

The tests (pytest, then `signoff run` on each configuration in `signoff/`)
are run by

    bash .ci/run

`make plots` draws the datasheet plots in `doc/` from the records of
`make run`.

## 4 Layout of the repository

| path | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `cleduty` |
| `benches/` | ngspice decks, one a bench |
| `measure/` | measurements run as each bench's post script |
| `tests/` | pytest tests of the measurements, with their cases |
| `signoff/` | configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |

## 5 Simulation time

The plan caps one whole `signoff run` at 40 CPU minutes. The table below gives
each bench's CPU time from one whole run.

| bench | runs | simulated time per run | CPU minutes |
|---|---|---|---|
| limit_cycle | 4 corners and 30 samples | 6 us | 22.3 |
| linearity | 4 corners, 5 inputs | 7 us | 14.3 |
| comparator | 4 corners | 8 us of ramps, then 1.3 us at 20 ps steps | 7.5 |
| startup | 4 corners | 8 us of loop, 110 us of bias | 5.0 |
| tone | tt | 20 us | 1.8 |
| noise | 4 corners | .noise and a 4 us ramp | 0.8 |
| ota_loop | 4 corners | .ac | 0.1 |
| replica_loop | 4 corners | .ac | under 0.1 |
| total | | | 51.7 |

The figures are each run's span in its own ngspice process, one thread each,
from the run of `bash .ci/run` on a clean clone at 8 cores, whose `signoff run`
took 7.5 minutes. The total is over the plan's 40 CPU minutes, because every
transient record waits about 3 us for the comparator's bias to settle before it
is measured. The item stands in `signoff/pending`.

At ss_cold the operating points of the noise and comparator benches converge
only through ngspice's transient fallback. Both benches check the comparator's
branch and the outputs' distance from vocm before they give a figure, and both
checks pass there.
