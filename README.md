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

Every figure below is from the schematic (transistors with junction areas, ideal passives, 0.15 fF on every
inner net, no layout) or from the model, as its row says, and names the run that made it. *Sign-off run* is
`.ci/run` on a clean clone of commit 8a6ad33 (`signoff run signoff/adpll.toml`, whole, 8 cores), whose report
lies in `build/signoff/adpll/`. *Design run* is a bench run alone at one corner while designing
(`SIGNOFF_CORNER=<corner> python3 -m benches.<bench>`), and *crossing* runs set the header's conditions through
`SIGNOFF_PROCESS`, `SIGNOFF_VDD`, `SIGNOFF_TEMP`, `SIGNOFF_RSCALE` and `SIGNOFF_CSCALE`.

Every device is drawn at the kit's 20 nm gate with whole fins and fingers and carries junction areas by one rule
(datasheet, Devices), and `tests/test_circuits.py` fails on any device that does not. No figure measured before
the blocks were redrawn stands. The coincidence of the TDC's rings is still flagged by the NAND arbiter, not the
sense-amplifier flip-flop that the specification names (pending).

### Rows of the specification

| row | tt | ss_hot | ff_cold | limit | run, kind |
|---|---|---|---|---|---|
| dco_fmin: lowest frequency | 2.611 GHz | 1.536 GHz | 4.513 GHz | at most 5.0 GHz | dco bench, sign-off run, schematic |
| dco_fmax: highest frequency | 12.90 GHz | 9.242 GHz | 17.48 GHz | at least 7.5 GHz | as dco_fmin |
| dco_band_overlap: least overlap of adjacent bands | 29.5 MHz | 10.0 MHz | 92.4 MHz | at least 0 | as dco_fmin |
| tdc_step: Vernier step, fit over 15 or more codes a side | 4.54 ps | 6.12 ps | 3.69 ps | 2 to 7 ps | tdc bench, sign-off run, schematic |
| tdc_conversion: ±60 ps converted | 1.54 ns | 1.76 ns | 1.32 ns | at most 2 ns | tdc bench, sign-off run, schematic |
| tdc_step_mismatch: least step over 20 seeds | 1.29 ps | 0.81 ps | 1.71 ps | above 0 | tdc_seeds bench, sign-off run, schematic |
| tdc_seed_count | 20 | 20 | 20 | at least 20 | tdc_seeds bench |
| lock_typical: settling, every block as transistors | 6 cycles | | | at most 40 cycles | loop bench, sign-off run, schematic, whole deck |
| lock_corners: settling | 6 cycles | 4 cycles | 6 cycles | at most 40 cycles | loop bench, sign-off run: tt whole deck; ss_hot and ff_cold settling runs (behavioural DCO and divider, REFBUF, RETIME and TDC as transistors) |
| lock_count: count errors in lock | 0 | 0 | 0 | 0 | loop bench, sign-off run, schematic: tt whole deck, ss_hot and ff_cold 10 cycles in lock on transistors |
| lock_sign: corrections of the wrong sign | 0 | 0 | 0 | 0 | as lock_count |
| model_agreement: settling, model against run | 52.0% | 25.1% | 7.3% | at most 20% | loop bench, sign-off run, model against schematic (pending) |
| reference_spur | −64.7 dBc | −60.3 dBc | −64.8 dBc | at most −35 dBc (stretch −40) | loop bench, sign-off run, schematic, noiseless transient |
| power: supply power in lock at 6.0 GHz | 1.50 mW | | | at most 32 mW | loop bench, sign-off run, schematic, whole deck |
| bandwidth_low, bandwidth_high | 3.91, 5.58 MHz | 3.22, 4.80 MHz | 4.96, 7.13 MHz | 2 to 8 MHz | model bench, sign-off run, model |
| phase_margin | 63.2° | 61.5° | 63.7° | at least 50° | as bandwidth |
| jitter, 10 kHz to 100 MHz | 0.89 ps | 1.39 ps | 0.60 ps | at most 5.0 ps (stretch 3.5) | as bandwidth, an estimate from simulated sensitivities and device noise |
| cold_start, ramp_lock, ramp_phase | 4.28 µs, 0 flags, 14.7 ps | 4.12 µs, 0 flags, 26.3 ps | 4.11 µs, 0 flags, 14.4 ps | 6 µs, 0, 30 ps | model bench, sign-off run, RTL in Verilator around the plant |
| logic_bench: failures | 0 | | | 0 | logic bench, sign-off run, Verilator with the model's plant |
| logic_cases | 46 | | | at least 6 | logic bench, sign-off run |
| logic_reset: outputs unknown after reset | 0 (19 cases) | | | 0 | reset bench, sign-off run, Icarus |
| flow rows | not built | | | | pending |

The tt whole deck (998 devices, 26 cycles, 113.8 ns at a 2.5 ps step, noiseless) started from a 22.9 ps error
at the preset codes 89 and 107, at which the deck's DCO ran 4.0 MHz off 6.0 GHz, and settled to 5.4 ps rms. The
ss_hot and ff_cold settling runs (3.3 and 1.5 ps steps) started from 20.1 ps and settled to 7.5 and 4.1 ps rms.
The ±1 bins of the TDC are 2.0 to 2.5 steps wide, so the loop parks within about two steps of zero, and at tt the
TDC read +1 for eight cycles while the error crossed zero (lock transient plot). The model's quarter-error time
is 4.06 cycles against the whole deck's 8.47 at tt, 6.54 against 8.74 at ss_hot and 8.07 against 8.70 at
ff_cold. In that run the model took an ideal quantiser, which left model_agreement open at tt and ss_hot. The
loop bench now gives the model the TDC's transfer and offset measured with the loop's own REFBUF and RETIME edges
and takes the agreement about the settled value, with the trajectories' rms difference over 15 cycles beside it.
The model now also starts from the DCO frequency of the cycles before the first correction, because at tt the
period measured at the placement pause was 3.5 MHz off by then. Replayed from the saved cycles of design runs,
the agreement is 1.4%, 11.6% and 2.9% at tt, ss_hot and ff_cold (3.3 ps) and 4.2% at ff_cold (2.5 ps) (failure
notes). The bench runs of 4de6d0b printed 1.42% (1.63 ps rms) at tt and 11.6% (0.47 ps rms) at ss_hot with
that start.

The power-on loop gains are G_P = 141 and G_I = 47. The drawable TDC's larger step at ff_cold raised its
bang-bang gain in lock, and with the former 150 and 50 the greatest bandwidth there was 8.02 MHz (failure
notes). In lock CTRL scales both gains by a multiplier that holds the correlation of the TDC's signs at a lag of 8
cycles, which keeps the bandwidth within 3.58 to 4.57 MHz and the margin at 62.6° or more over DCO noise of 1 to
10 times the estimate at the three corners, where fixed gains gave 1.17 to 6.94 MHz and 40.5° (model bench
replayed from the inputs of the sign-off run of 8a6ad33, not yet a sign-off run; datasheet, loop bandwidth).

### Blocks

| figure | tt | ss_hot | ff_cold | run, kind |
|---|---|---|---|---|
| devices: REFBUF, DCO, DIV, RETIME, TDC, FCNT, OUTBUF | 4, 76, 150, 26, 563, 169, 8 | | | netlists |
| DCO band for 6.0 GHz, K_f, R | 89, 0.945 MHz, 93.2 | 112, 1.163 MHz, 123.3 | 41, 0.808 MHz, 58.8 | dco bench, sign-off run, schematic |
| DCO K_f and R near 7.5 GHz | 1.447 MHz, 90.2 | 1.775 MHz, 124.1 | 1.246 MHz, 57.5 | dco bench, sign-off run, schematic |
| DCO R in every band from 5.0 to 7.5 GHz (limit 176), least fine range | 86.3 to 93.5, 2.73 steps | 119.0 to 127.9, 1.99 steps | 50.9 to 59.0, 4.32 steps | `make dco_bands`, design runs, schematic |
| DCO start code 90 at fine 128 | 6.111 GHz | 3.858 GHz | 9.603 GHz | dco bench, sign-off run, schematic |
| DCO supply pushing at 6 GHz | 15.7 MHz/mV | 15.6 MHz/mV | 14.2 MHz/mV | dco bench, sign-off run, schematic |
| DCO count against one taken after 5 ns | −28 ppm | −20 ppm | −18 ppm | dco bench, sign-off run, schematic |
| DCO temperature slope at 6 GHz | −841 ppm/K | −260 ppm/K | −1300 ppm/K | dco bench, sign-off run, schematic |
| DCO power with tap buffer at 6 GHz (budget 5 mW) | 1.29 mW | 0.80 mW | 2.12 mW | dco bench, sign-off run, schematic |
| DIV, RETIME, FCNT checked up to | 10 GHz | 9 GHz | 12 GHz | div, retime and fcnt benches, design runs, schematic |
| divider counts for N = 20 to 30 with changes at spread phases | no error, no runt | no error, no runt | no error, no runt | div bench, design runs, schematic |
| q2 − q1 less one ck period, worst | 0.05 ps | 0.15 ps | 0.03 ps | retime bench, design runs, schematic |
| REFBUF delay, OUTBUF 20 to 80% edge | 18.8 ps, 10.3 ps | 25.9 ps, 17.8 ps | 14.3 ps, 6.1 ps | buffers bench, design runs, schematic |
| TDC slow-ring period T1 and ring step at trim 4 | 105.3 ps, 4.72 ps | 152.9 ps, 6.20 ps | 74.7 ps, 3.89 ps | tdc bench, sign-off run, schematic |
| TDC T1 over the step (fit, from the first catch) | 23.2, 23 | 25.0, 25.5 | 20.2, 19.5 | tdc bench, sign-off run, schematic |
| TDC calibration of 2.5 T1, and its first catch | 57 laps (55.7 expected), 11 (11.1) | 63 (61.6), 12 (12.3) | 49 (48.0), 10 (9.6) | tdc bench, sign-off run, schematic |
| TDC collapsed step, laps needed for 200 ps, result | 1.03 ps, 193, overflow | 1.01 ps, 198, overflow | 1.09 ps, 183, overflow | tdc bench, sign-off run, schematic |
| TDC held count read 4 ns after done | | 63 laps, done 1 | | tdc bench, sign-off run, schematic |
| TDC ±1 bins, largest bin error within 5 steps of zero | 2.25 and 2.25 steps, 1.25 | 2.5 and 2.25 steps, 1.5 | 2.0 and 2.0 steps, 1.0 | `make tdc_transfer` at tt, `--transfer` at ss_hot and ff_cold, design runs, schematic (listed miss) |
| TDC step over 20 mismatch seeds: least, largest, spread | 1.29, 7.24, 1.72 ps rms | 0.81, 10.0, 2.63 ps rms | 1.71, 5.33, 1.05 ps rms | tdc_seeds bench, sign-off run, schematic |
| trim and T1/step on the least and largest step seeds | 7, 24.8 and 1, 29.3 | 7, 32.6 and 1, 26.1 | 5, 29.1 and 2, 26.6 | tdc_seeds bench, sign-off run, schematic (pending) |
| control logic after Yosys synthesis | 10,395 generic cells, 964 flip-flops | | | `yosys synth -top ctrl`, design run before this cut |

At the crossings the blocks were run once each in design runs. At SS, 0.665 V, −40 °C with passives at 1.2 the
DCO covers 1.712 to 10.72 GHz with overlapping bands, R is 140.8 to 147.1 fine LSBs in the bands from 5.0 to
7.5 GHz, and the least fine range is 1.73 coarse steps. DIV, RETIME and FCNT work at 12 GHz at that crossing and
at FF, 0.665 V, 125 °C with passives at 0.8, where the TDC converts ±60 ps within 1.52 ns (step 4.47 ps, T1 97.6
ps) and holds its count for 4 ns after done. The crossing report and the loop at the worst crossing are not
built yet.

The logic bench closes CTRL (Verilator through cocotb) around the model's cycle-level plant, whose figures are
typed into `tests/cases/` with the run that made each. Those figures are still the third TDC's and the former
DCO's, and the logic bench was run with the power-on gains G_P = 141 and G_I = 47. Its 46 cases cover cold start
at N = 20, 24 and 30 at every plant corner, collapsed Vernier steps of 1.1 and 0.3 ps and done = 0 from reset
(cal_fail, never lock), refused writes of N, N from 30 to 20 while locked, 10 µs of hold released at phases from
−1.95 to +1.95 ns, relock, loss of lock and recovery, the −40 to 125 °C ramp with worst-case count errors, a
calibration arm swept over 80 phases of q1, lock at both ends of the fine range, a target moved past either end
at every plant corner, and an N above or below the DCO's range (RANGE, never lock).

### Design checks outside the sign-off

| target | what it runs | result, run |
|---|---|---|
| `make dco_bands` | band R and fine range over the bands used at each corner and at SS, 0.665 V, −40 °C, the full band map and the temperature sweep | every row above holds; least overlap at band 0 at every corner; 6 GHz band from −40 to 125 °C spans 6.46 to 5.69 GHz at tt (design runs, about 530 CPU s a corner for the map) |
| `make tdc_transfer` | the TDC's transfer in quarter steps from −5 to +5 steps at tt, and its plot | ±1 bins 2.25 steps wide, largest bin error 1.25 steps, no sign error (design run, 5.6 CPU minutes) |
| `make bandwidth_noise` | the model bench's bandwidth and margin rows at 1.78, 3.16 and 5.62 times the DCO noise as well as at the ends, with the gain calibration and with fixed gains, replayed from a sign-off run's saved inputs | with the calibration every intermediate extreme lies inside those at 1 and 10 times (3.91 to 4.47 MHz, 63.2° or more); with fixed gains the bandwidth and margin fall steadily with the noise (design runs on the inputs of 8a6ad33, 42 to 94 CPU s a corner with the calibration) |
| `make dco_noise_check` | the DCO at tt, band 89, fine 103, as a transient with every device's white noise sized from `.noise` (4 seeds of 1400 cycles), against the impulse-sensitivity estimate | A_th 4.05e-17 s ± 0.32e-17 against 3.78e-17 s, ratio 1.07 ± 0.08, L(1 MHz) from A_th −91.4 against −91.7 dBc/Hz, both at 1.30 mW (design run, schematic, 7,850 CPU s, 1 hour 9 minutes on 2 cores) |
| `make blocks` | div, retime, fcnt and buffers benches | pass at tt, ss_hot, ff_cold and both crossings (design runs, 11 to 271 CPU s a bench) |

### Run time

The sign-off run (`.ci/run` on a clean clone of 8a6ad33, empty HOME, 8 cores) took 41 minutes 60 seconds of
wall time and 125 CPU minutes (7,481 s user and 31 s system, the unit tests included, from `/usr/bin/time`),
against 100 minutes on 2 cores and 180 CPU minutes for the whole sign-off with the flow and the faults. The flow
and the faults are not built, and the run on 2 cores (`taskset -c 0,1 bash .ci/run`) has not been made. An
earlier run of the merged blocks (7963a28, before the gain and noise-deck changes) took 44 minutes 57 seconds
and 131 CPU minutes while other runs loaded the machine.

| bench, budget a corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop: 40 CPU minutes at tt, 20 at ss_hot and ff_cold | 1,229 s (whole deck 1,015 s for 113.8 ns) | 1,151 s | 2,307 s (settling run 1,395 s, run in lock 705 s), over (pending) |
| model: 5 CPU minutes | 403 s, over (pending) | 400 s, over | 423 s, over |
| tdc: 4 CPU minutes | 3.50 min | 3.60 min | 3.69 min |
| tdc_seeds: 4 CPU minutes | 2.85 min | 3.44 min | 2.87 min |
| dco: 2 CPU minutes | 93 s | 89 s | 97 s |
| logic and reset: 5 CPU minutes together | logic 70 s of simulator CPU (its own print), reset 1.8 CPU s in a design run | | |

The dco bench took 119 to 126 s in the earlier, loaded run, so its 2 minutes hold with little margin. signoff
starts the benches in the order of the limits file's rows, one core each.

Since that run the loop decks take the largest step that gives the TDC's fast ring 28 points a lap (2.5 ps at
ff_cold, 3.3 ps at tt and ss_hot), the loop bench measures the TDC's transfer for the model in a deck of its own,
and the model bench runs a shorter transfer, spaces its DCO kicks closer and starts one simulator process (failure
notes). The design runs below were each a bench alone at one corner, on a machine that ran the same ss_hot
settling deck 1.27 times slower than the sign-off run (887 against 703 CPU s), so they read high against the
budgets.

| bench, run | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop, design runs of 0b96284 (ss_hot, ff_cold) and e9011ef (tt), 3.3 ps, transfer deck of 15 offsets | 1,104 s: blocks 139, transfer 64, whole deck 900 (113.8 ns) | 1,548 s: blocks 120, transfer 144, settling 887 (113.6 ns), in lock 394 (50.1 ns) | 2,054 s: blocks 131, transfer 86, settling 1,368 (113.5 ns), in lock 467 (49.8 ns) |
| loop, design runs of 4de6d0b (tt, ss_hot) and 4dce9ce (ff_cold), 13 offsets | 1,157 s: transfer 51 | 1,298 s: blocks 109, transfer 69, settling 751, in lock 366 | 1,752 s: blocks 141, transfer 62, settling 1,037 (113.5 ns), in lock 510 (49.8 ns) |
| loop transfer deck alone, design run of the present 13 offsets | | 77 s | |
| model, design runs of e9011ef | | 306 s: blocks 178, noise 52, model 22, co-simulation 54 | 353 s: blocks 178, noise 61, model 59, co-simulation 55 |

The loop at ff_cold stays over its 20 minutes, about 1,380 s at the sign-off run's speed. Its settling run cost
12.1 CPU s a simulated ns at 3.3 ps, where each point costs about twice as much, and 9.1 at 2.5 ps. The model
bench, about 240 and 280 s at the sign-off run's speed, stays at or over the 4 minutes that leave room for rows
still to come.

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
make run     # the typical-corner closed loop (about 20 CPU minutes): prints its figures and writes doc/plots/lock_transient_tt.png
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
| `circuits/` | one block a file, as hand-written subcircuits, and `junctions.py`, the rule that fills in every device's junction area and perimeter (`python3 -m circuits.junctions circuits/*.sp`) |
| `rtl/` | the control logic |
| `benches/` | benches of the blocks and the closed loop, and the co-simulation wrappers |
| `measure/` | measurement functions shared by the benches, the netlist's conditions, and the DCO's start code and cell nets |
| `model/` | the phase-domain model, its noise sources, the cycle-level plant and the co-simulation with the logic |
| `tests/` | unit tests of the measurements, the model and the logic, and the case files of the logic bench |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | datasheet, control logic, design review, failure notes and plots |
