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

Every figure below is from the schematic (transistors with junction areas, ideal passives, an estimated wire
load of 0.15 fF on every inner net from the one setting in `circuits/wire_load.spice`, no layout) or from the
model, as its row says, and names the run that made it. *Sign-off run* is `.ci/run` on a clean clone of commit
5983fba on 5 cores (`taskset -c 0-4 bash .ci/run`, empty HOME, which runs `signoff run signoff/adpll.toml`
whole), whose report lies in `build/signoff/adpll/`; the margin and crossing runs shared the machine's other
cores. The *sign-off run of a1486ea* is `.ci/run` on a clean clone of a1486ea on 8 cores (empty HOME), the
first with the flow and the planted faults. It ended in SIGNOFF PASS and printed the figures of 5983fba for every
row except the loop at ff_cold (below), and its report lies in `build/signoff/adpll/` of that clone. *Design run* is a bench run alone at one corner while designing (`SIGNOFF_CORNER=<corner> python3 -m
benches.<bench>`), and *crossing* runs set the header's conditions through `SIGNOFF_PROCESS`, `SIGNOFF_VDD`,
`SIGNOFF_TEMP`, `SIGNOFF_RSCALE` and `SIGNOFF_CSCALE`. The margin run doubles the wire load (design checks below).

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
| tdc_step: Vernier step at trim 4, fit over 15 or more codes a side | 3.75 ps | 5.03 ps | 2.97 ps | 2 to 7 ps | tdc bench, sign-off run of 5a94c6c, schematic |
| tdc_conversion: ±60 ps converted, at trim 4 and at the chosen code with the largest T1/step | 1.55 ns (code 4) | 1.69 ns (code 4; 1.57 at code 5) | 1.66 ns (code 3; trim 4 faster) | at most 2 ns | tdc bench, sign-off run of 5a94c6c, schematic |
| tdc_step_mismatch: least step over 20 seeds at trim 4 | 2.50 ps | 3.16 ps | 2.13 ps | above 0 | tdc_seeds bench, sign-off run of 5a94c6c, schematic |
| tdc_seed_count | 20 | 20 | 20 | at least 20 | tdc_seeds bench |
| tdc_normalisation: full less first-catch laps of one DCO period at the start code against T1/step of the converting rings, at the corner and at the other end of its temperature range | 0.89 laps | 0.55 laps (0.77 at −40 °C) | 0.18 laps (0.32 at 125 °C) | at most 1 lap | tdc bench, sign-off run of 5a94c6c, schematic (project row) |
| tdc_trim_ratio_low, tdc_trim_ratio_high: T1/step of the rings at the trim codes that CTRL's bisection chooses for readings rounded up and down, at the corner and at the other end of its temperature range | 22.5 (code 4) | 21.1 (code 5); −40 °C: 20.5 or 22.9 (code 5 or 4) | 20.7 or 24.6 (code 4 or 3); 125 °C: 22.0 (code 4) | 20 to 27 | tdc bench, sign-off run of 5a94c6c, schematic (project rows) |
| tdc_seeds_trim_ratio_low, tdc_seeds_trim_ratio_high: the same on the seeds with the least and the largest step | 20.9 to 24.5 | 22.5 to 24.3 | 20.5 to 24.4 | 20 to 27 | tdc_seeds bench, sign-off run of 5a94c6c, schematic (project rows) |
| div_power_up_fast_hot: divider intervals miscounted after power-up, the DCO on ck with every top-level load, N = 20, 24 and 30 at N × 250 MHz, supplies ramped in 0.05, 0.2 and 1 ns | | | 0 of 18 at FF, 0.735 V, 125 °C | 0 | div bench, sign-off run of 5a94c6c, schematic (project row, run at ff_cold's devices, supply and passives at 125 °C) |
| lock_typical: settling, every block as transistors | 6 cycles | | | at most 40 cycles | loop bench, sign-off run of 5a94c6c, schematic, whole deck |
| lock_corners: settling | 6 cycles | 5 cycles | 5 cycles | at most 40 cycles | loop bench, sign-off run of 5a94c6c: tt whole deck; ss_hot and ff_cold settling runs (behavioural DCO and divider, REFBUF, RETIME and TDC as transistors) |
| lock_count: count errors in lock | 0 | 0 | 0 | 0 | loop bench, sign-off run of 5a94c6c, schematic: tt whole deck, ss_hot and ff_cold 10 cycles in lock on transistors |
| lock_sign: corrections of the wrong sign | 0 | 0 | 0 | 0 | as lock_count |
| model_agreement: settling about the settled value, model against run | 8.5% (2.06 ps rms) | 11.2% (1.63 ps rms) | 2.1% (1.02 ps rms) | at most 20% | loop bench, sign-off run of 5a94c6c, model against schematic; the rms difference of the trajectories over 15 cycles in brackets |
| reference_spur | −64.4 dBc | −60.8 dBc | −59.6 dBc | at most −35 dBc (stretch −40) | loop bench, sign-off run of 5a94c6c, schematic, noiseless transient |
| power: supply power in lock at 6.0 GHz | 1.53 mW | | | at most 32 mW | loop bench, sign-off run of 5a94c6c, schematic, whole deck |
| bandwidth_low, bandwidth_high | 3.87, 4.31 MHz | 4.01, 4.35 MHz | 3.59, 4.24 MHz | 2 to 8 MHz | model bench, sign-off run of 5a94c6c, model, −3 dB point of each case's jitter transfer with the gain calibration running |
| phase_margin | 63.1° | 63.3° | 62.6° | at least 50° | as bandwidth |
| bandwidth_low_noise, bandwidth_high_noise, phase_margin_noise: over 1 to 10.7 times the DCO noise | 3.87, 4.53 MHz, 63.1° | 4.01, 4.55 MHz, 63.3° | 3.59, 4.61 MHz, 62.6° | 2 to 8 MHz, 50° | as bandwidth (project rows) |
| jitter, 10 kHz to 100 MHz | 1.04 ps | 1.60 ps | 0.69 ps | at most 5.0 ps (stretch 3.5) | as bandwidth, an estimate from simulated sensitivities and device noise |
| DCO figure of merit at 1 MHz, thermal and flicker | −164.8 dB | −164.0 dB | −165.2 dB | no row; a ring's thermal limit 10·log(7.33 kT/1 mW) is −165.2, −163.9 and −166.3 dB | model bench, sign-off run, impulse sensitivity and `.noise` with the kit's default noise parameters |
| lock_cycles_worst: starts within ±60 ps and ±2 MHz, N = 20 to 30 | 37 cycles | 33 cycles | 38 cycles | at most 40 cycles | model bench, sign-off run of 5a94c6c, model (project row) |
| cold_start, ramp_lock, ramp_phase | 4.14 µs, 0 flags, 10.8 ps | 4.20 µs, 0 flags, 27.7 ps | 4.09 µs, 0 flags, 10.7 ps | 6 µs, 0, 30 ps | model bench, sign-off run of 5a94c6c, RTL in Verilator around the plant |
| logic_bench: failures | 0 (one listed miss) | | | 0 | logic bench, sign-off run of 5a94c6c, Verilator with the model's plant |
| logic_cases | 69 | | | at least 6 | logic bench, sign-off run of 5a94c6c |
| logic_reset: outputs unknown after reset | 0 (19 cases) | | | 0 | reset bench, sign-off run of 5a94c6c, Icarus |
| flow_routing: violations after detailed routing | 0 | | | 0 | flow bench, sign-off run of 5a94c6c, routed layout of the logic |
| flow_setup_slow, flow_hold_slow | +121.9 ps, +39.1 ps | | | at least 0 | as flow_routing, WC Liberty, 5% derate, extracted |
| flow_setup_fast, flow_hold_fast | +1,058.2 ps, +14.4 ps | | | at least 0 | as flow_routing, BC Liberty, 5% derate, extracted |

In the sign-off run of 5a94c6c the loop ran with the TDC at trim 4 (CTRL's INIT_TRIM of the preset start), where
T1/step is 22.5, 23.7 and 20.7 at tt, ss_hot and ff_cold. The tt whole deck (1,062 devices, 26 cycles at a 2.5 ps
step, noiseless) started from a 22.9 ps error at the preset codes 89 and 107, at which the deck's DCO ran 4.0 MHz
off 6.0 GHz, and settled to 6.4 ps rms about −8.2 ps. The ss_hot and ff_cold settling runs (3.3 and 2.0 ps steps)
started from 20.1 ps and settled to −5.6 and −9.8 ps. The ±1 bins of the TDC are 2.25 to 2.75 steps wide, so the
loop parks within about two steps of zero (lock transient plots). The model takes the TDC's transfer and offset
measured by the loop bench with the loop's own REFBUF and RETIME edges (offsets −2.17, −2.14 and −0.84 ps), starts
from the DCO frequency of the cycles before the first correction, and is compared on the time to come within a
quarter of the initial step of the settled value: 10.07 against 11.01 cycles at tt, 14.70 against 13.22 at ss_hot
and 10.19 against 9.98 at ff_cold. In the sign-off run of d54b4ab, before DIV's flops were reordered, these were
10.38 against 10.59, 13.15 against 12.88 and 9.75 against 10.17 (agreement 2.0, 2.1 and 4.2%); the reordered
flops move the divider's edges by a few ps, the loop parks at another point within the TDC's wide ±1 bins, and
the agreement at tt and ss_hot rose to 8.5 and 11.2% against 20.

The power-on loop gains are G_P = 141 and G_I = 47, and the acquisition gear multiplies them by 5 and 12 for 64
conversions. In lock the TDC acts as a sign detector whose gain falls as the jitter grows, so CTRL scales both
gains by a multiplier that holds the correlation of the TDC's signs at a lag of 8 cycles at 0.2. It ranged from
0.87 to 4.56 over the corners, every N and band and DCO noise from 1 to 10.7 times the estimate, where fixed gains
gave a least bandwidth of 1.17 to 1.32 MHz (model bench replayed from the inputs of the sign-off run of 8a6ad33,
failure notes). The noise range runs from the impulse-sensitivity estimate to 10 dB above a seeded transient's,
which reads 1.07 times it at tt (design checks below).

The ramp's peak phase error at ss_hot, 27.7 ps against 30 in the sign-off run of 5a94c6c (26.4 ps in that of
c39a1e6, before the trim was respaced), has the least margin of any row. In the run of 4ceb04b it fell 933.8 µs into
the ramp at 114 °C at N = 30, 45 cycles after drift tracking's second coarse move (band 120 to 121), which runs at
the tracking gains because only the first move in lock reloads the acquisition gear; away from the moves the error
stays within 12.1 ps (`doc/plots/temperature_ramp.png`, the co-simulation traced on the inputs of a model bench
design run of 4ceb04b at ss_hot, model). Whether a geared second move would lower the peak was not examined. With the former acquisition gear of 4 and 8 the same co-simulation gave 31.5 ps on the
blocks of 018bb7b (replayed from the inputs that the model bench saved in that sign-off run, a design run), so the
present gear is kept.

### Blocks

| figure | tt | ss_hot | ff_cold | run, kind |
|---|---|---|---|---|
| devices: REFBUF, DCO, DIV, RETIME, TDC, FCNT, OUTBUF | 4, 76, 150, 26, 627, 169, 8 | | | netlists |
| DCO band for 6.0 GHz, K_f, R | 89, 0.945 MHz, 93.2 | 112, 1.163 MHz, 123.3 | 41, 0.808 MHz, 58.8 | dco bench, sign-off run, schematic |
| DCO K_f and R near 7.5 GHz | 1.447 MHz, 90.2 | 1.775 MHz, 124.1 | 1.246 MHz, 57.5 | dco bench, sign-off run, schematic |
| DCO R in every band from 5.0 to 7.5 GHz (limit 176), least fine range | 86.3 to 93.5, 2.73 steps | 119.0 to 127.9, 1.99 steps | 50.9 to 59.0, 4.32 steps | `make dco_bands`, design runs, schematic |
| DCO start code 98 at fine 128 | 6.899 GHz | 4.430 GHz | 10.61 GHz | dco bench, sign-off run, schematic |
| DCO supply pushing at 6 GHz | 15.7 MHz/mV | 15.6 MHz/mV | 14.2 MHz/mV | dco bench, sign-off run, schematic |
| DCO count against one taken after 5 ns | −28 ppm | −20 ppm | −18 ppm | dco bench, sign-off run, schematic |
| DCO temperature slope at 6 GHz | −841 ppm/K | −260 ppm/K | −1300 ppm/K | dco bench, sign-off run, schematic |
| DCO power with tap buffer at 6 GHz (budget 5 mW) | 1.29 mW | 0.80 mW | 2.12 mW | dco bench, sign-off run, schematic |
| DIV, RETIME, FCNT checked up to | 10 GHz | 9 GHz | 12 GHz | div, retime and fcnt benches, design runs, schematic |
| divider counts for N = 20 to 30 with changes at spread phases, and from 28 random power-up states | no error, no runt | no error, no runt | no error, no runt | div bench, design runs of 5a94c6c at eleven conditions (`make div_conditions`, datasheet), schematic |
| q2 − q1 less one ck period, worst | 0.05 ps | 0.15 ps | 0.03 ps | retime bench, design runs, schematic |
| REFBUF delay, OUTBUF 20 to 80% edge | 18.8 ps, 10.3 ps | 25.9 ps, 17.8 ps | 14.3 ps, 6.1 ps | buffers bench, design runs, schematic |
| TDC slow-ring period T1 and ring step at trim 4 | 85.6 ps, 3.80 ps | 121.5 ps, 5.12 ps | 62.1 ps, 3.00 ps | tdc bench, sign-off run of 5a94c6c, schematic |
| TDC trim table: ring step at codes 0 and 7, a code | 1.56 and 5.49 ps, 0.56 ps | 2.52 and 7.11 ps, 0.66 ps | 0.91 and 4.56 ps, 0.52 ps | tdc bench, sign-off run of 5a94c6c, schematic (every code printed) |
| TDC T1 over the step at trim 4 (fit, rings) | 22.8, 22.5 | 24.2, 23.7 | 20.9, 20.7 | tdc bench, sign-off run of 5a94c6c, schematic |
| TDC at the start code: T_dco/T1, full and first-catch laps, converting rings' T1/step | 1.69, 39 and 15, 23.11 | 1.86, 45 and 20, 24.45 | 1.52, 32 and 11, 21.18 | tdc bench, sign-off run of 5a94c6c, schematic |
| TDC collapsed step, laps needed for 200 ps, result | 1.00 ps, 200, overflow | 1.00 ps, 200, overflow | 1.01 ps, 199, overflow | tdc bench, sign-off run of 5a94c6c, schematic |
| TDC held count read 4 ns after done | | 45 laps, done 1 | | tdc bench, sign-off run of 5a94c6c, schematic |
| TDC ±1 bins, largest bin error within 5 steps of zero | 2.5 and 2.5 steps, 1.5 | 2.75 and 2.75 steps, 1.75 | 2.25 and 2.25 steps, 1.25 | `--transfer` at each corner, design runs of f87aea6 (the TDC before its trim was respaced; not rerun since), schematic (listed miss; the tdc bench's bin centres missed 4, 4 and 3 of 6 in the sign-off run of 5a94c6c) |
| TDC step over 20 mismatch seeds at trim 4: least, largest, spread | 2.50, 5.70, 0.78 ps rms | 3.16, 7.94, 1.19 ps rms | 2.13, 4.19, 0.49 ps rms | tdc_seeds bench, sign-off run of 5a94c6c, schematic |
| trim and T1/step on the least and largest step seeds, readings rounded up and down | least 7, 21.1; largest 1 or 0, 20.9 or 24.5 | least 7, 24.3; largest 0, 22.5 | least 6 or 5, 20.5 or 24.4; largest 1, 21.4 | tdc_seeds bench, sign-off run of 5a94c6c, schematic |
| control logic after Yosys synthesis | 10,395 generic cells, 964 flip-flops | | | `yosys synth -top ctrl`, design run before this cut |

The blocks were run once at each of four crossings of the operating conditions (`make crossings`, crossing
run of 9285dba, schematic): SS at 0.665 V and −40 °C with passives at 1.2, FF at 0.665 V and 125 °C with passives
at 0.8, and SS and FF with their passives the other way. Every block met its limits and its own checks at every
crossing. The least margin was the DCO's coarse step at SS, 0.665 V, −40 °C (R up to 147.1 fine LSBs against
176), where the loop locked in 4 cycles (agreement 8.5%, spur −63.2 dBc) and the model held 3.85 to 4.39 MHz and
63.1° over the noise range. The crossing report is `doc/crossings.rst`.

The tdc bench alone, on the respaced trim (design runs of 2d8d275, each crossing also at the other end of its
temperature range), met its rows at the four crossings: the trimmed T1/step lay within 20.3 to 23.1, ±60 ps
converted within 1.43 to 1.61 ns and the normalisation within 0.88 laps. With the wire load doubled (0.30 fF) it
failed at both cold crossings, where its conversions read +1 to +3 codes at most (the lap counter's lost counts of
R77, still open), and at FF, 0.665 V, 125 °C its other end at −40 °C read 4 laps for both conversions of the start
code (normalisation error 23.8 laps); at SS, 0.665 V, 125 °C with passives at 0.8 the trim table needed the
longer run (failure notes). These runs are not part of the sign-off.

The div bench's design run with the wire load doubled (0.30 fF; design runs of 5a94c6c at FF 0.665 and 0.735 V
at −40 and 125 °C, SS 0.665 V at −40 and 125 °C and SS 0.735 V, −40 °C, each with its corner's passives) counted
every N right at every one of them, from the 28 random states too, but at SS, 0.665 V, 125 °C it flagged 11 runt
pulses in the sweep at 9 GHz. They are on q1, RETIME's output: its slow falling edge carries a 0.17 V bump at the
next ck rise, above the bench's 20% mark (0.13 V). The divider as it was before its flops were reordered gave no
runt in the same sweep with 0.30 fF, with div's delay after the ck fall at 37.1 against 37.3 ps; why q1 differs was
not examined (design runs). The power-up runs of the sign-off row at FF, 0.735 V,
125 °C with 0.30 fF counted 8 and then 24 for N = 24 from the 1 ns ramp, because the code window first opened
during the ramp (1.04 ns, before ck ran) and the chain's cells were not in step when it closed; every other ramp
and ratio counted right. So the row fails with the wire load doubled. The other four conditions were not run
with 0.30 fF.

The logic bench closes CTRL (Verilator through cocotb) around the model's cycle-level plant, whose figures are
typed into `tests/cases/` with the run of each named: the DCO's from the sign-off run of 8a6ad33, and the TDC's T1
and step at every trim code from the tdc bench's design runs of 25c80e9. Its 69 cases cover cold start at
N = 20, 24 and 30 at every plant corner, cold starts with the rings of the sign-off run of a1486ea at tt and ss_hot
(the start code at 1.64 and 1.78 T1) and with a 62 ps ring at tt that lets two slow edges pass, each with its
trimmed T1/step required within 20 to 27, collapsed Vernier steps of 1.1 and 0.3 ps, done = 0 from reset and from a
preset start (cal_fail, never lock), T1/step of 18 and 30 that the trim cannot correct (cal_fail), S near both
ends of its bounds (622 at ss_hot and 1816 at ff_cold, lock), refused writes of N, N from 30 to 20 while locked,
10 µs of hold released at phases from −1.95 to +1.95 ns, relock, loss of lock and recovery, the −40 to 125 °C ramp
with worst-case count errors, a calibration arm swept over 80 phases of q1, lock at both ends of the fine range, a
target moved past either end at every plant corner, and an N above or below the DCO's range (RANGE, never lock).
The cases that depend on the start run from cold and from preset starts. One case is a listed miss: at tt the
preset start at N = 30 in the top band with the target at fine 254.6 goes to RANGE with the TDC's measured step
of 3.80 ps, and holds lock from 4.0 ps (pending, failure notes).

### Planted faults

The sign-off plants four faults, each a patch in `tests/faults/` that signoff applies to a copy of the project
before it reruns the named row's bench at every corner. Each is a slip that a designer could make, and each must
make a row that passes on the clean design fail while its bench runs to the end. In the sign-off run of 5a94c6c
every fault was caught (faults check, 4 of 4, 921 s of wall time).

| patch | slip | row | clean | with the fault | kind |
|---|---|---|---|---|---|
| `router_two_iterations` | the detailed router stopped after its iterations 0 and 1 (`DETAILED_ROUTE_END_ITERATION = 1`), as a cut in run time might do | flow_routing | 0 violations | 340 violations, slacks still positive | routed layout of the logic |
| `tdc_slow_release_weak` | the slow ring's enable inverter drawn with 1 fin where the fast ring's has 2 | lock_cycles_worst | 37, 33, 38 cycles | 38, 53, 56 cycles at tt, ss_hot, ff_cold | model on schematic blocks |
| `dco_top_bit_typo` | the top coarse bit's capacitor on ring2 typed as 182.2 fF for 128.2 fF | dco_band_overlap | 29.5, 10.0, 92.4 MHz | −277.1, −200.5, −306.8 MHz at band 63 | schematic |
| `ctrl_loss_count` | the loss-of-lock count compared with LOSS_CYCLES instead of LOSS_CYCLES − 1 | logic_bench | 0 failures | 4 failures: loss of lock and done falling in lock, from cold and preset starts | Verilator with the model's plant |

The TDC fault widens the ±1 bins from −9.2 to +9.6 ps to −13.5 to +15.6 ps at tt (design run of a patched copy
of 4ceb04b). Its catch rests on the outer points of the model bench's 17-point transfer reading low: in a replay
at tt, moving the +19.8 ps point alone from code 3 to 2 took the slowest lock from 53 to about 36 cycles. Since
the trim was respaced the fault is caught at ss_hot and ff_cold but no longer at tt (38 cycles against 37 clean,
sign-off run of 5a94c6c); why tt moved was not examined. At ss_hot it also fails ramp_phase (30.6 ps), which the
fault does not name. The tdc bench was not run with this fault.

### Design checks outside the sign-off

| target | what it runs | result, run |
|---|---|---|
| `make dco_bands` | band R and fine range over the bands used at each corner and at SS, 0.665 V, −40 °C, the full band map and the temperature sweep | every row above holds; least overlap at band 0 at every corner; 6 GHz band from −40 to 125 °C spans 6.46 to 5.69 GHz at tt (design runs, about 530 CPU s a corner for the map) |
| `make tdc_transfer` | the TDC's transfer in quarter steps from −5 to +5 steps at tt, and its plot | ±1 bins 2.5 steps wide, largest bin error 1.5 steps, no sign error (design run of the repeated ring devices, 5.9 CPU minutes with five other runs on the machine) |
| `make tdc_window` | first-catch and full calibration conversions of 0.95, 1.95 and 2.9 T1 at one corner, the normalisation window | at every corner the first catch reads (d − T1)/Δ within 1.5 laps at 1.95 and 2.9 T1 and one lap at 0.95 T1, and every full conversion finishes (design runs of 1bcd3ec, about 2 CPU minutes a corner) |
| `make bandwidth_noise` | the model bench's bandwidth and margin rows at 1.78, 3.16 and 5.62 times the DCO noise as well as at the ends, with the gain calibration and with fixed gains, replayed from a sign-off run's saved inputs | with the calibration every intermediate extreme lies inside those at 1 and 10 times (3.91 to 4.47 MHz at tt, 63.2° or more); with fixed gains the bandwidth and margin fall steadily with the noise (design runs on the inputs of 8a6ad33 with the range then set to 1 to 10 times, 42 to 94 CPU s a corner with the calibration) |
| `make dco_noise_check` | the DCO at tt, band 89, fine 103, as a transient with every device's white noise sized from `.noise` (4 seeds of 1400 cycles), against the impulse-sensitivity estimate | A_th 4.05e-17 s ± 0.32e-17 against 3.78e-17 s, ratio 1.07 ± 0.08, L(1 MHz) from A_th −91.4 against −91.7 dBc/Hz, both at 1.30 mW (design run, schematic, 7,850 CPU s, 1 hour 9 minutes on 2 cores) |
| `make flow` | the flow bench alone: the control logic through the stock OpenROAD flow in `build/flow`, with its figures | the sign-off's figures (design runs of c4d8a69: 2,527 CPU s on 1 core, 2,670 CPU s in 18.2 minutes on 3 cores) |
| `make flow_plot` | `doc/plots/flow_layout.png` from the final GDS of `build/flow`, M2 to M7, running the flow first if it has not run | the committed plot (a design run with the flow settings of c4d8a69) |
| `make blocks` | div, retime, fcnt and buffers benches | pass at tt, ss_hot, ff_cold and both crossings (design runs, 11 to 271 CPU s a bench before the div bench took its power-up states) |
| `make div_conditions` | the div bench's design run (every N at the highest frequency with changes at spread phases, N = 24 at 6 GHz, 28 random power-up states) at tt and at every crossing of 0.665 and 0.735 V with −40 and 125 °C with ss and ff devices, and at the two crossings with the passives the other way (`JOBS` at once) | at every condition no count error or runt at the highest frequency or at 6 GHz, and all three judged intervals right from each of the 28 states; the interval after the first code load is part of a cycle from the same three states everywhere (datasheet) (design runs of 5a94c6c, 1,460 to 1,650 CPU s a condition with seven conditions running at once) |
| `make margins` | the whole sign-off again with the wire load on every local net doubled to 0.30 fF (`signoff run signoff/adpll.toml -D run=adpll-wire2 -D wire_load=build/margins/wire_load.spice`), and `doc/margins.rst` with every row and the main design figures at both loads | every row holds at 0.30 fF at every corner; the margins that moved most are the model's agreement at tt (1.6% to 15.9%) and the TDC's conversion at ss_hot (1.61 to 1.76 ns) (margin run of 9285dba, 89 CPU minutes in 35 minutes on 3 cores, and the model bench at ss_hot again on 5983fba after the tdc bench's first-conversion mend, 5 minutes) |
| `make crossings` | each block's shortest bench (dco, dco `--bands`, tdc, div, retime, fcnt, buffers) at the four crossings, then the model and loop benches at the crossing with the least DCO or TDC margin, and `doc/crossings.rst` | every block meets its limits and own checks; the worst crossing is SS, 0.665 V, −40 °C, where the loop and model rows hold (crossing run of 9285dba, 2,800 CPU s in 23.5 minutes on 2 cores for the blocks and 1,544 CPU s in 21.4 minutes for the model and loop) |

### Run time

The sign-off run of 5a94c6c (`.ci/run` on a clean clone, 8 cores, empty HOME; three design runs of the divider
shared the machine for its first 20 minutes) took 80 minutes 8 seconds of wall time and 342 CPU minutes (20,091 s
user and 420 s system, the package installs and 480 unit tests in 89 s included, from `/usr/bin/time`). The spec
check took 63 minutes and the faults 15. The budget is 180 CPU minutes for the whole sign-off with the flow and
the faults, and 100 minutes on 2 cores, so the CPU budget is missed (pending). The sign-off run of d54b4ab, before
the div bench joined the sign-off, took 66 minutes 47 seconds and 300 CPU minutes with nothing else running. The
flow takes its threads from the affinity mask, so it ran on 8 threads beside the benches, and the load on 8 cores
raised every bench's CPU time: the flow itself, unchanged, took 4,171 CPU s against 3,246 in the sign-off run of
c39a1e6. This cut has not been run on 2 cores. The last run on 2 cores was of 018bb7b (57 minutes 48 seconds, 104
CPU minutes), before the flow and the faults. signoff starts the benches in the order of the limits file's rows,
one core each, and the faults after them, the longest first.

| bench, budget a corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop: 40 CPU minutes at tt, 20 at ss_hot and ff_cold | 1,547 s: blocks 208, transfer deck 74, whole deck 1,263 (11.1 CPU s a simulated ns) | 1,881 s: blocks 113, transfer 79, settling 1,293 (11.4 CPU s a ns), in lock 394, over (pending) | 3,067 s: blocks 171, transfer 61, settling 2,073 (18.3 CPU s a ns), in lock 759, over (pending) |
| model: 5 CPU minutes | 352 s: blocks 216, noise 49, loop rows 23, co-simulation 60, over (pending) | 350 s: 212, 48, 22, 63, over | 387 s: 206, 64, 38, 73, over |
| tdc: 4 CPU minutes | 5.50 min, over (pending) | 7.95 min, over | 7.77 min, over |
| tdc_seeds: 4 CPU minutes | 3.37 min | 4.01 min, over (pending) | 2.72 min |
| dco: 2 CPU minutes | 119 s | 111 s | 120 s |
| div: no budget of its own; the row runs at ff_cold at 125 °C only | | | 1,041 s (DCO codes and nine power-up decks of about 20 ns at a 2 ps step) |
| logic and reset: 5 CPU minutes together | logic 56 s of simulator CPU (its own print), reset under a second of Icarus | | |
| flow: 15 CPU minutes, once | 4,171 CPU s in 1,266 s on 8 threads, over (pending) | | |
| faults: 25 CPU minutes together | 921 s of wall time for the four: routing fault 860 s, TDC fault (model bench at three corners) 919 s, DCO fault (dco bench) 318 s, logic fault 71 s, each the wall time of its rerun | | |

The tdc bench now measures T1 and the step at every trim code at the corner and, at either end of the
temperature range, at the other end too (about 75 CPU s a table), and converts ±60 ps again at the chosen code
where that is not code 4 (about 40 s at ff_cold); the model bench measures the table in place of two ring runs.
In the sign-off run of d54b4ab the flow and its planted fault took 119 of the 300 CPU minutes. On one core the flow took 2,527 CPU s and on
three 2,670 CPU s (design runs of c4d8a69), three quarters of it in detailed routing (failure notes).

The same benches took 2.9 to 3.1 minutes (tdc) and 82 to 87 s (dco) in the sign-off run of 9285dba with the
same netlists, so their CPU time moves by about a quarter with the machine's load, and the tdc and dco budgets
hold with little margin. A later run of a1146e0 (`.ci/run` on a clean clone, 8 cores, nothing else running)
printed the same figures in 29 minutes 10 seconds and 90 CPU minutes, with the loop at 924, 914 and 1,557 s, the
model at 238 to 248 s, tdc at 2.7 to 2.9 minutes, tdc_seeds at 1.8 to 2.5 minutes and dco at 81 to 88 s.
The loop decks take the largest step that gives the TDC's fast ring 28 points a lap. The rings with repeated
devices run faster, so that is 2.0 ps at ff_cold and 2.5 ps at tt (3.3 ps at ss_hot). The loop bench measures
the TDC's transfer for the model in a deck of its own, and the model bench runs a short transfer, spaces its DCO
kicks two periods apart and runs its co-simulation in one Verilator process (failure notes).

## Set-up and use

A fresh clone needs the tools below on the PATH, then two commands.

| tool | use |
|---|---|
| ngspice 45 with OSDI and the Icarus co-simulation library | every bench and the closed loop |
| Icarus Verilog 13 | the control logic in the loop deck, its unit tests and the reset test |
| Verilator 5.036 or later, with g++ and make | the control logic in the model's co-simulation and the logic bench |
| Yosys with `read_slang` | the synthesis check of the control logic |
| OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) with the ASAP7 platform | the flow of the control logic |
| KLayout's Python module (`$PYTHON_EXE`) | the layout plot of the logic |
| Python 3 with numpy, scipy, control (python-control), matplotlib, cocotb and pytest | model, measurements, benches and tests |
| `signoff` | the project's sign-off (see below) |
| the ASAP7 PDK under `$PDK_ROOT` | device models |

```
make run     # the typical-corner closed loop (about 20 CPU minutes): prints its figures and writes doc/plots/lock_transient_tt.png
make test    # all that CI runs: the unit tests, then signoff run signoff/adpll.toml
```

`.ci/run` installs what CI uses and calls `make test`. On a clean clone of 4ceb04b with an empty HOME, `make run`
printed the figures of the sign-off run of 5983fba (lock in 5 cycles, agreement 1.58%, spur −59.5 dBc, 1.53 mW) and
rewrote the tt lock transient plot byte for byte, in 22 minutes 45 seconds and 1,362 CPU s on a machine running
other benches beside it.

`make plots` redraws every plot from the data that a sign-off run saved in `build/signoff/adpll/`, the cold start
at tt and N = 24 and the temperature ramp at ss_hot among them, by running the traced co-simulation again from the
model bench's saved inputs.

## Sign-off

`signoff` is a tool that the project needs and does not contain. `signoff run signoff/adpll.toml` runs every
bench of the configuration at the typical, slow and fast corners (the div bench at FF, 0.735 V, 125 °C alone)
and holds each figure to the specification.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, `signoff/pending`, which CI prints with the reason for each row. The sign-off run of 5a94c6c
(8 cores, empty HOME) ended in `SIGNOFF PASS`, 39 of 39 spec items and 4 of 4 planted faults caught, in 80
minutes 8 seconds and 342 CPU minutes. The pending list still holds items of the project's own, which signoff
does not judge: the SAFF that the specification names for the TDC's coincidence, the TDC's bins near zero, the
logic bench's listed miss at the top fine code at tt, and the CPU budgets of the tdc and tdc_seeds benches, the loop, the model
bench, the flow and the whole sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one block a file, as hand-written subcircuits, `wire_load.spice`, the estimated wire load of every local net, and `junctions.py`, the rule that fills in every device's junction area and perimeter (`python3 -m circuits.junctions circuits/*.sp`) |
| `rtl/` | the control logic |
| `benches/` | benches of the blocks and the closed loop, and the co-simulation wrappers |
| `measure/` | measurement functions shared by the benches, the netlist's conditions, and the DCO's start code and cell nets |
| `model/` | the phase-domain model, its noise sources, the cycle-level plant and the co-simulation with the logic |
| `flow/` | the flow's `config.mk` and SDC for the control logic, its final-stage slack report, the script that runs the stock flow in `build/flow`, and the layout plot's generator |
| `tests/` | unit tests of the measurements, the model, the logic and the flow bench, the case files of the logic bench, and the planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | datasheet, control logic, design review, failure notes, the margin and crossing reports (generated by `benches/margins.py` and `benches/crossings.py`) and plots |
