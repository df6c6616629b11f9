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
this version (`signoff run signoff/adpll.toml`, whole), whose report lies in `build/signoff/adpll/`. *Design
run* is a bench run alone at one corner while designing (`SIGNOFF_CORNER=<corner> python3 -m benches.<bench>`),
with the same circuits unless the row says otherwise.

The product keeps the first-cut TDC. A second TDC, which counts the slow edges that pass before the fast release
and stops through a static latch, was built and checked in short runs, but it has 615 transistors and its one
finished whole-deck run at tt had not locked after 22 cycles. It is kept in the project's history, and its faults
are in `doc/failures.rst`.

### Rows of the specification

| row | tt | ss_hot | ff_cold | limit | run, kind |
|---|---|---|---|---|---|
| dco_fmin: lowest frequency | 2.471 GHz | 1.360 GHz | 4.656 GHz | at most 5.0 GHz | dco bench, sign-off run, schematic |
| dco_fmax: highest frequency | 13.29 GHz | 9.650 GHz | 17.90 GHz | at least 7.5 GHz | dco bench, sign-off run, schematic |
| dco_band_overlap: least overlap of adjacent bands | 20.2 MHz | 6.10 MHz | 71.7 MHz | at least 0 | dco bench, sign-off run, schematic |
| tdc_step: Vernier step | no figure | no figure | no figure | 2 to 7 ps | tdc bench, sign-off run: stops on the first-cut TDC (pending) |
| tdc_conversion: ±60 ps converted | no figure | no figure | no figure | at most 2 ns | tdc bench, sign-off run: stops (pending) |
| tdc_step_mismatch: least step over 20 seeds | −1.46 ps | −4.63 ps | 0.25 ps | above 0 | tdc_seeds bench, sign-off run, schematic (pending) |
| tdc_seed_count | 20 | 20 | 20 | at least 20 | tdc_seeds bench, sign-off run |
| lock_typical: settling, every block as transistors | 24 cycles | | | at most 40 cycles | loop bench, sign-off run, schematic, whole deck |
| lock_corners: settling | 24 cycles | 0 cycles | no figure | at most 40 cycles | loop bench, sign-off run: tt whole deck; ss_hot settling run (behavioural DCO, divider and counter); ff_cold stops (pending) |
| lock_count: count errors in lock | 0 | 0 | no figure | 0 | loop bench, sign-off run, schematic: tt whole deck, ss_hot 10 cycles in lock on transistors |
| lock_sign: corrections of the wrong sign | 0 | 0 | no figure | 0 | as lock_count |
| model_agreement: settling, model against run | 25.8% | 56.9% | no figure | at most 20% | loop bench, sign-off run, model against schematic (pending) |
| reference_spur | −63.8 dBc | −64.1 dBc | no figure | at most −35 dBc (stretch −40) | loop bench, sign-off run, schematic, noiseless transient |
| power: supply power in lock at 6.0 GHz | 1.92 mW | | | at most 32 mW | loop bench, sign-off run, schematic, whole deck |
| bandwidth_low, bandwidth_high, phase_margin, jitter, ramp_lock, ramp_phase, cold_start | no figure | no figure | no figure | 2 to 8 MHz, 50°, 5.0 ps, 0, 30 ps, 6 µs | model bench, sign-off run: stops (pending) |
| logic_bench: failures | 0 | | | 0 | logic bench, sign-off run, Verilator with the model's plant |
| logic_cases | 40 | | | at least 6 | logic bench, sign-off run |
| logic_reset: outputs unknown after reset | 0 (17 cases) | | | 0 | reset bench, sign-off run, Icarus |
| flow rows | not built | | | | pending |

The tt whole deck started from a 20.9 ps error with the preset codes 90 and 157 (2.8 MHz off 6.0 GHz), and its
settled error over the locked cycles was 11.5 ps rms in a noiseless transient (616 transistors, 42 cycles, 182.3 ns
simulated). The ss_hot settling run started from 20.0 ps. The spur figures come from noiseless transients, and
the loop rows at ff_cold have no figure, because the loop bench's own DCO run there stops with "timestep too
small" at the deck's 2 ps maximum step.

The model has no figure in this version, because the TDC's transfer run that it takes stops on the first-cut
TDC. With the second TDC, in a design run of the previous commit's tree at tt, the model gave a bandwidth of 34.9
to 35.9 MHz with 24.9 degrees of margin, 0.84 ps of integrated jitter (an estimate from simulated impulse
sensitivity and device noise: TDC 0.61, DCO thermal 0.51, DCO flicker 0.06, fine code 0.23, reference path bound
0.09 ps), −92.4 dBc/Hz at 1 MHz for the free-running DCO, cold start in 4.00 µs, and through the temperature ramp
no loss-of-lock flag and an 8.2 ps peak phase error. The bandwidth and margin miss, because the TDC reads as a
relay near zero at this DCO's small jitter. With an ideal TDC of one-step bins in place of the measured curve,
design runs of the model with the TDC's gain read from the locked cycle-level loop give 9.8 to 22.8 MHz and at
least 51.2 degrees over the three corners at the former gains (G_P = 299, G_I = 100), and 3.1 to 6.9 MHz and at
least 61.1 degrees with G_P = 150 and G_I = 50, which the logic now starts with. Its acquisition gear was raised
from 2 kp and 4 ki to 4 kp and 8 ki with them. The loop rows above come from the sign-off run of the former gains
and gear, and the loop bench has not been run since. The failure notes (model and logic bench, filter gains for
a TDC of one-step bins, and loop bandwidth above 8 MHz) give the settling at tt.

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
| TDC step and slow-ring period at a 1.5 ps maximum step (first-cut TDC) | 5.52 ps, 118.3 ps | | | `benches.tdc.step()`, design run, schematic |
| TDC step over 20 mismatch seeds, least, sigma (first-cut TDC) | −1.46 ps, 4.1 ps | −4.63 ps, 7.0 ps | 0.25 ps, 2.1 ps | tdc_seeds bench, sign-off run, schematic |
| control logic after Yosys synthesis | 10,222 generic cells, 942 flip-flops | | | `yosys synth -top ctrl`, design run |

The logic bench closes CTRL (Verilator through cocotb) around the model's cycle-level plant, whose figures are
typed into `tests/cases/` with the run that made each. Its 40 cases cover cold start at N = 20, 24 and 30 at every
plant corner (3.8 to 4.4 µs to lock in a design run with the present gains), collapsed Vernier steps of 1.1 and
0.3 ps and done = 0 from reset (cal_fail, never lock), refused writes of N, N from 30 to 20 while locked, 10 µs of
hold released at phases from −1.95 to +1.95 ns, relock, loss of lock and recovery, the −40 to 125 °C ramp with
worst-case count errors, a calibration arm swept over 80 phases of q1, and lock at both ends of the fine range.

### Run time

The sign-off run above (`.ci/run` on a clean clone, empty HOME, 8 cores) took 47 minutes 22 seconds of wall time
and 164 CPU minutes (9,809 s user and 53 s system, the unit tests included), against 60 minutes and 240 CPU minutes.
Its longest bench was the loop at tt: 2,548 CPU s, of which 2,447 s for the whole deck (13.4 CPU s a simulated ns)
and 101 s for its own DCO and TDC runs. The loop at ss_hot took 1,632 CPU s (810 s settling run, 671 s in lock),
the dco bench 175 to 192 s a corner, the tdc_seeds bench 3.1 to 3.8 CPU minutes a corner, and the model bench at
ff_cold 730 s before its co-simulation stopped. The tdc and model benches stopped early at the other corners and
print no CPU figure.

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
