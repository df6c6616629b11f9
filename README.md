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
      lock detector ─► coarse[5:0], fine[7:0], n[4:0], dco_en, TDC and counter controls
```

## Results

RESULTS_TABLE

## Set-up and use

A fresh clone needs the tools below on the PATH, then two commands.

| tool | use |
|---|---|
| ngspice 45 with OSDI and the Icarus co-simulation library | every bench and the closed loop |
| Icarus Verilog 13 | the control logic in the loop deck and its unit tests |
| Yosys with `read_slang` | the synthesis check of the control logic |
| Python 3 with numpy, scipy, matplotlib and pytest | measurements, benches and tests |
| `signoff` | the project's sign-off (see below) |
| the ASAP7 PDK under `$PDK_ROOT` | device models |

```
make run     # the typical-corner closed loop: prints its figures and writes doc/plots/lock_transient.png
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
| `tests/` | unit tests of the measurements and the logic |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | datasheet, control logic, design review, failure notes and plots |
