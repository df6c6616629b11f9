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

All figures are from the schematic (transistors, ideal passives, 0.15 fF on every local net, no layout) at the
typical corner (TT models, 0.70 V, 25 °C) unless a row says otherwise. The loop, DCO and TDC rows come from the
sign-off run of this version (`signoff run signoff/adpll.toml`, benches `loop`, `dco` and `tdc`). The block rows
marked *block bench* come from `make blocks` runs at tt while designing. No figure comes from the model yet,
because the model is not built.

| figure | value | limit | run |
|---|---|---|---|
| settling from preset codes and a 20 ps error, every block as transistors | 4 reference cycles | at most 40 | loop bench |
| initial phase error of that run, divider edge after reference edge | 20.0 ps | 20 ps | loop bench |
| divider count errors in lock (41 cycles) | 0 | 0 | loop bench |
| corrections of the wrong sign in lock | 0 | 0 | loop bench |
| reference spur at the output in lock | −66.2 dBc | at most −35 (stretch −40) | loop bench, noiseless transient |
| supply power in lock at 6.0 GHz, all supplies | 3.38 mW | at most 32 | loop bench |
| DCO range, fine and coarse from 0 to full scale | 4.40 to 8.75 GHz | 5.0 to 7.5 GHz at every corner | dco bench |
| DCO range at ff_cold | 7.80 to 14.9 GHz, misses the limit | 5.0 to 7.5 GHz | dco bench, ff_cold |
| DCO at ss_hot | bench stops: code 0 gives too few edges in its window | | dco bench, ss_hot |
| least overlap of adjacent bands | 50.4 MHz | at least 0 | dco bench |
| fine step K_f near 6.0 GHz | 0.59 MHz per LSB | at most 2 MHz | dco bench |
| coarse step R near 6.0 GHz | 104 fine LSBs | at most 176 | dco bench |
| DCO power with its tap buffer | 3.25 mW | 5 mW budget | dco bench |
| Vernier step and slow ring period at the loop's 1.5 ps time step | 5.52 ps, 118.3 ps | 2 to 7 ps | loop bench, its own TDC run |
| TDC bench | stops: a captured lap bit sits at 0.16 V | | tdc bench, run at tt while designing |
| divider counts for N = 20, 24 and 30 at 6 and 9 GHz | no error, no runt pulse | | block bench |
| retimed edge q1 after ck, and q2 − q1 less one period | 15.3 ps, 0.11 ps | | block bench |
| counter over a 128-cycle window at 6 GHz | 128, no error | ±1 | block bench |
| reference buffer delay and duty | 16.9 ps, 50.0% | 30 ps, 50 ± 3% | block bench |
| output buffer 20 to 80% edge and duty at 6 GHz | 15.2 ps, 50.1% | 20 ps, 50 ± 5% | block bench |

The whole loop deck has 607 transistors (REFBUF 4, DCO 66, DIV 130, RETIME 24, TDC 248, FCNT 125, OUTBUF 8 and
its 2-device load). Its run of 45 tracking cycles after a pre-run took 3936 s of CPU time, the pre-run 446 s and
the bench's own DCO and TDC runs 236 s, all on one core. The whole of `.ci/run` took about 80 minutes on an
8-core machine, set by the loop bench at tt.

Bandwidth, phase margin, jitter, the temperature ramp and cold start wait for the model. The slow and fast
corners run in the sign-off but the blocks are not yet designed for them. Every such row stands on the pending
list with its reason. `doc/datasheet.rst` has the blocks and the plots, `doc/design_review.rst` the review
findings, and `doc/failures.rst` the failures met on the way.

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
