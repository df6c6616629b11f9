# AddVernierSynth

AddVernierSynth is an integer-N all-digital PLL for the core and interface clocks of an application-processor
SoC. It multiplies a 250 MHz reference by N = 20 to 30 to give 5.0 to 7.5 GHz, on ASAP7 at 0.70 V ±5% from
−40 to 125 °C. Its phase detector is a Vernier ring-oscillator TDC whose step is normalised to the DCO period,
so the loop gain is set by calibration rather than by process. The analog blocks are hand-written SPICE on the
ASAP7 FinFET models, the control logic is SystemVerilog, and the measurements and benches are Python.

```
 ref_in ─► REFBUF ─► ref ─────────────────────────────────► TDC a        laps[6:0], sign, done
                      └─► CTRL clock                        TDC b ◄─ q1
 DCO ─ck─┬─► DIV (÷N) ─► RETIME (two flops on ck) ─► q1, q2 ─┘
         ├─► FCNT (DCO cycles in a window) ─► count[10:0]
         └─► OUTBUF ─► clk_out ─► next stage
 CTRL (SystemVerilog on ref): registers, sequencer, PI filter, sigma-delta modulator,
      calibration, band search, drift tracking, lock detector ─► coarse[6:0], fine[7:0], n[4:0], dco_en,
      TDC and counter controls
```

## Results

Every figure below is from the schematic (transistors, ideal passives, 0.15 fF on every local net, no layout) or
from the model, as its row says, and names the run that made it. *Sign-off run* is `.ci/run` on a clean clone of
commit be6e364 (`signoff run signoff/adpll.toml`, whole), whose report lies in `build/signoff/adpll/`; the commits
after it changed the docs, the plots and the model bench's plot option only. *Design run* is a bench run alone at
one corner while designing (`SIGNOFF_CORNER=<corner> python3 -m benches.<bench>`). The DCO figures are from the
sign-off run of 445bb75 and agree with be6e364's, since the DCO has not changed.

The product has the third TDC. Its step comes from device lengths alone, it stops where the lap codes of the two
rings agree at a decision of an arbiter, each ring's lap state is held clear while that ring is parked, and its
start latches, stop latch and holds are static. The second TDC and a draft of the third are kept in the project's
history and on the branch `tdc-third-cut`, and the faults met on the way are in `doc/failures.rst`.

### Rows of the specification

| row | tt | ss_hot | ff_cold | limit | run, kind |
|---|---|---|---|---|---|
| dco_fmin: lowest frequency | 2.471 GHz | 1.360 GHz | 4.656 GHz | at most 5.0 GHz | dco bench, sign-off run of 445bb75, schematic |
| dco_fmax: highest frequency | 13.29 GHz | 9.650 GHz | 17.90 GHz | at least 7.5 GHz | as dco_fmin |
| dco_band_overlap: least overlap of adjacent bands | 20.2 MHz | 6.10 MHz | 71.7 MHz | at least 0 | as dco_fmin |
| tdc_step: Vernier step, fit over 15 or more codes a side | 3.88 ps | 5.99 ps | 2.51 ps | 2 to 7 ps | tdc bench, sign-off run, schematic |
| tdc_conversion: ±60 ps converted | 1.60 ns | 1.54 ns | 1.65 ns | at most 2 ns | tdc bench, sign-off run, schematic |
| tdc_step_mismatch: least step over 20 seeds | 1.66 ps | 2.55 ps | 1.15 ps | above 0 | tdc_seeds bench, sign-off run, schematic |
| tdc_seed_count | 20 | 20 | 20 | at least 20 | tdc_seeds bench |
| lock_typical: settling, every block as transistors | 6 cycles | | | at most 40 cycles | loop bench, sign-off run, schematic, whole deck |
| lock_corners: settling | 6 cycles | 6 cycles | 25 cycles | at most 40 cycles | loop bench, sign-off run: tt whole deck; ss_hot and ff_cold settling runs (behavioural DCO, divider and counter) |
| lock_count: count errors in lock | 0 | 0 | 0 | 0 | loop bench, sign-off run, schematic: tt whole deck, ss_hot and ff_cold 10 cycles in lock on transistors |
| lock_sign: corrections of the wrong sign | 0 | 0 | 0 | 0 | as lock_count |
| model_agreement: settling, model against run | 14.1% | 7.3% | 26.5% | at most 20% | loop bench, sign-off run, model against schematic (pending) |
| reference_spur | −60.2 dBc | −61.8 dBc | −70.6 dBc | at most −35 dBc (stretch −40) | loop bench, sign-off run, schematic, noiseless transient |
| power: supply power in lock at 6.0 GHz | 1.95 mW | | | at most 32 mW | loop bench, sign-off run, schematic, whole deck |
| bandwidth_low, bandwidth_high | 4.30, 5.99 MHz | 4.18, 6.72 MHz | 4.03, 5.62 MHz | 2 to 8 MHz | model bench, sign-off run, model |
| phase_margin | 63.7° | 63.6° | 63.4° | at least 50° | as bandwidth |
| jitter, 10 kHz to 100 MHz | 0.72 ps | 1.08 ps | 0.50 ps | at most 5.0 ps (stretch 3.5) | as bandwidth, an estimate from simulated sensitivities and device noise |
| cold_start, ramp_lock, ramp_phase | 4.28 µs, 0 flags, 16.5 ps | 4.30 µs, 0 flags, 22.0 ps | 4.17 µs, 0 flags, 20.0 ps | 6 µs, 0, 30 ps | model bench, sign-off run, RTL in Verilator around the plant |
| logic_bench: failures | 0 | | | 0 | logic bench, sign-off run, Verilator with the model's plant |
| logic_cases | 46 | | | at least 6 | logic bench, sign-off run |
| logic_reset: outputs unknown after reset | 0 (19 cases) | | | 0 | reset bench, sign-off run, Icarus |
| flow rows | not built | | | | pending |

The tt whole deck started from a 20.9 ps error with the preset codes 90 and 157 (1.8 MHz off 6.0 GHz) and settled
to a 9.1 ps rms error over the locked cycles (834 transistors, 42 cycles, 182.3 ns at a 2 ps step, noiseless). The
ss_hot and ff_cold settling runs started from 20.0 ps and settled to 6.9 and 11.2 ps rms. The ±1 bins of the TDC
are 1.25 to 1.75 steps wide, so the loop parks within about a step of zero. The model's quarter-error time at
ff_cold (7.48 cycles) is slower than the settling run's (5.91), which leaves model_agreement open there. At
ff_cold the settling run parks about 12 ps behind the reference while the TDC reads -2 to -3 laps, so its zero
sits some 6 ps from the true zero there (lock transient plot, not traced).

### Blocks

| figure | tt | ss_hot | ff_cold | run, kind |
|---|---|---|---|---|
| DCO band for 6.0 GHz, K_f, R | 90, 0.835 MHz, 114 | 113, 1.179 MHz, 145 | 37, 0.643 MHz, 71 | dco bench, design run, schematic |
| DCO K_f and R near 7.5 GHz | 1.281 MHz, 105 | 1.844 MHz, 140 | 0.985 MHz, 60 | dco bench, design run, schematic |
| DCO R in every band from 5.0 to 7.5 GHz (limit 176) | 99 to 114 | 139 to 150 | 60 to 74 | `benches.dco --bands`, design run, schematic |
| DCO start code 90 at fine 128 | 5.967 GHz | 3.572 GHz | 9.938 GHz | dco bench, design run, schematic |
| DCO temperature slope at 6 GHz | −1478 ppm/K | −565 ppm/K | −2274 ppm/K | dco bench, design run, schematic |
| DCO power with tap buffer at 6 GHz (budget 5 mW) | 1.78 mW | 1.02 mW | 3.22 mW | dco bench, design run, schematic |
| DIV, RETIME, FCNT checked up to | 10 GHz | 9 GHz | 12 GHz | div, retime and fcnt benches, design runs, schematic |
| divider counts for N = 20 to 30 with changes at spread phases | no error, no runt | no error, no runt | no error, no runt | div bench, design runs, schematic |
| q2 − q1 less one ck period | 0.11 ps | 0.25 ps | 0.13 ps | retime bench, design runs, schematic |
| TDC ring step and slow-ring period at trim 4, 1 ps maximum step | 3.98 ps, 92.7 ps | 6.15 ps, 136.5 ps | 2.56 ps, 65.0 ps | tdc bench `step()`, sign-off run, schematic |
| TDC T1 over the step, calibration of one start-code period | 23.9, 43 laps (43.2 expected) | 22.8, 46 laps (46.7) | 26.0, 40 laps (40.1) | tdc bench, sign-off run, schematic |
| TDC calibration of one 6 GHz period | 43 laps (42.9) | 27 laps (27.8) | 66 laps (66.5), two slow edges before the fast release | tdc bench, sign-off run, schematic |
| TDC ±1 bins, largest bin error within 5 steps of zero | 1.5 and 1.5 steps, 0.5 | 1.5 and 1.75 steps, 0.75 (listed miss) | 1.25 and 1.5 steps, 0.5 | tdc bench, sign-off run, schematic |
| TDC collapsed step (0.13 fF on fast3), laps needed for 200 ps, result | 1.01 ps, 198, overflow | 0.89 ps, 224, overflow | 0.99 ps, 201, overflow | tdc bench, sign-off run, schematic |
| TDC step over 20 mismatch seeds, least | not run on the mended TDC | 2.55 ps | 1.15 ps | tdc_seeds bench, sign-off run, schematic |
| control logic after Yosys synthesis | 10,395 generic cells, 964 flip-flops | | | `yosys synth -top ctrl`, design run |

The logic bench closes CTRL (Verilator through cocotb) around the model's cycle-level plant, whose figures are
typed into `tests/cases/` with the run that made each. Its 46 cases cover cold start at N = 20, 24 and 30 at every
plant corner (3.8 to 4.4 µs to lock in a design run with the present gains), collapsed Vernier steps of 1.1 and
0.3 ps and done = 0 from reset (cal_fail, never lock), refused writes of N, N from 30 to 20 while locked, 10 µs of
hold released at phases from −1.95 to +1.95 ns, relock, loss of lock and recovery, the −40 to 125 °C ramp with
worst-case count errors, a calibration arm swept over 80 phases of q1, lock at both ends of the fine range, a
target moved past either end at every plant corner, and an N above or below the DCO's range (RANGE, never lock).

### Run time

The sign-off run (`.ci/run` on a clean clone of be6e364, empty HOME, 8 cores) took 67 minutes 3 seconds of wall
time and 303 CPU minutes (18,089 s user and 93 s system, the unit tests included), against 60 minutes and 240 CPU
minutes. Both budgets are missed and stand on the pending list. The loop benches took 3,345 CPU s at tt (whole
deck 3,179 s for 182.3 ns with 834 devices, about 17 CPU s a simulated ns), 2,644 s at ss_hot and 3,318 s at
ff_cold, the tdc bench 20.5, 21.3 and 21.5 CPU minutes, the tdc_seeds bench 9.0, 9.1 and 9.9, the model bench
880, 789 and 769 CPU s and the dco bench about 215 s a corner. signoff starts the benches in the order of the
specification's rows, so the loop benches start 5 to 10 minutes into the run and set its wall time.

## Set-up and use

A fresh clone needs the tools below on the PATH, then two commands.

| tool | use |
|---|---|
| ngspice 45 with OSDI and the Icarus co-simulation library | every bench and the closed loop |
| Icarus Verilog 13 | the control logic in the loop deck, its unit tests and the reset test |
| Verilator 5.036 or later, with g++ and make | the control logic in the model's co-simulation and the logic bench |
| Yosys with `read_slang` | the synthesis check of the control logic |
| Python 3 with numpy, scipy, control (python-control), matplotlib, cocotb and pytest | model, measurements, benches and tests |
| `signoff` | the project's sign-off (see below) |
| the ASAP7 PDK under `$PDK_ROOT` | device models |

```
make run     # the typical-corner closed loop (about an hour of CPU): prints its figures and writes doc/plots/lock_transient_tt.png
make test    # all that CI runs: the unit tests, then signoff run signoff/adpll.toml
```

`.ci/run` installs what CI uses and calls `make test`.

## Sign-off

`signoff` is a tool that the project needs and does not contain. `signoff run signoff/adpll.toml` runs every
bench of the configuration at the typical, slow and fast corners and holds each figure to the specification.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, `signoff/pending`, which CI prints with the reason for each row.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one block a file, as hand-written subcircuits |
| `rtl/` | the control logic |
| `benches/` | benches of the blocks and the closed loop, and the co-simulation wrappers |
| `measure/` | measurement functions shared by the benches |
| `model/` | the phase-domain model, its noise sources, the cycle-level plant and the co-simulation with the logic |
| `tests/` | unit tests of the measurements, the model and the logic, and the case files of the logic bench |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | datasheet, control logic, design review, failure notes and plots |
