AddVernierSynth datasheet
=========================

AddVernierSynth is an integer-N all-digital PLL. A 250 MHz reference is multiplied by N = 20 to 30 to give 5.0
to 7.5 GHz. The phase detector is a Vernier ring-oscillator TDC. The earlier of the reference edge and the
retimed divider edge releases its slow ring and the later one its fast ring, their order sets the sign, and an
arbiter between the rings stops the lap counter on the fast lap where the fast edge passes the slow edge of the
same lap count. The control logic turns the TDC code into a phase error in units of the DCO period, filters it
with a proportional-integral filter, and drives the DCO's fine bank through a first-order sigma-delta
modulator.

Every figure below names the run that made it and whether it comes from the schematic (transistors, no
layout) or the model. No analog block is drawn. The control logic's slacks come from its routed and extracted
layout in the stock flow.

Operating conditions
--------------------

========================= ============================================
reference                 250 MHz
divide ratio N            20 to 30
output                    5.0 to 7.5 GHz
supply                    0.70 V ±5%, with the DCO on its own supply
temperature               −40 to 125 °C
process                   ASAP7 FinFET (predictive models), pre-layout
========================= ============================================

Blocks and ports
----------------

The IP is seven analog blocks, each a hand-written SPICE subcircuit on the kit's devices, and the control
logic CTRL. The device counts are those of the netlists.

========= ======= ===================================================================================
block     devices function
========= ======= ===================================================================================
REFBUF    4       squares the 250 MHz reference from a 50 ohm source with 50 ps edges
DCO       76      three-stage ring of two-high 20 nm stacks on its own supply, a 7-bit binary switched-capacitor
                  coarse bank on every ring node and an 8-bit fine bank of binary slvt PMOS gate varactors on one
                  node, code inputs buffered; no fixed capacitor
DIV       150     four TSPC divide-by-2/3 cells, N = 16 + n[3:0], code loaded through transmission gates
                  while state3 is high, once a cycle, and held by stacked keepers; in every flop the clocked
                  devices sit next to x and q, and the code device next to x in each series pair
RETIME    26      two TSPC flops on ck giving q1 and q2 one DCO period apart, q2 loaded like q1
TDC       627     Vernier TDC with static start latches and arbiter, first and second sets through footed
                  gates, two seven-stage NAND-gated rings of 20 nm devices, each device repeated, whose step
                  comes from the fast ring's two-finger drains, a buffered ring arbiter, four-state lap codes on
                  both rings compared at each decision, static stop latch, 7-bit lap counter with clocked keepers
                  and a sticky eighth bit, holds that capture on the falling reference edge, self re-arm,
                  calibration inputs with a first-catch mode that clears the fast code one state ahead, and a
                  3-bit trim
FCNT      169     11-bit ripple counter of DCO cycles with a glitch-free clock gate, counting down from zero,
                  with clocked keepers on the count bits
OUTBUF    8       four-stage buffer driving a 16-fin inverter and 20 fF of wire
CTRL      logic   registers, sequencer (start, calibration, band search, gain calibration, fine lock, hold,
                  failure, out of range), shared sequential multiplier and divider, PI filter, sigma-delta
                  modulator, lock and loss-of-lock detectors; 10,395 generic cells and 964 flip-flops after
                  Yosys synthesis
========= ======= ===================================================================================

The ports below are those of each block's SPICE subcircuit and of the top module ``ctrl``. Every analog block
runs on vdd and vss except the DCO, whose ring, code buffers and tap buffer run on vdd_dco. Every code bus is
binary with its least significant bit at index 0. A port that connects to CTRL names the CTRL port in its
meaning, and the connections are those of the loop bench's whole deck.

REFBUF ports
~~~~~~~~~~~~

======= ====== ===== ==================================================================================
port    dir    width meaning
======= ====== ===== ==================================================================================
ref_in  in     1     reference, 250 MHz from a 50 ohm source with 50 ps edges
ref     out    1     buffered reference, not inverted, to TDC ``a`` and CTRL ``clk``
vdd     supply       0.70 V
vss     ground
======= ====== ===== ==================================================================================

DCO ports
~~~~~~~~~

======== ====== ===== ==================================================================================
port     dir    width meaning
======== ====== ===== ==================================================================================
en       in     1     enable from CTRL ``dco_en``. While it is low, ring1 is held high and the ring stops
c0 to c6 in     7     coarse code from CTRL ``coarse``. A set bit switches its capacitors out, so a higher
                      code gives a higher frequency
f0 to f7 in     8     fine code from CTRL ``fine``. A set bit takes its varactor's channel out, so a higher
                      code gives a higher frequency
ck       out    1     DCO clock from the tap buffer, to DIV, RETIME, FCNT and OUTBUF
vdd_dco  supply       the DCO's own supply, 0.70 V
vss      ground
======== ====== ===== ==================================================================================

DIV ports
~~~~~~~~~

======== ====== ===== ==================================================================================
port     dir    width meaning
======== ====== ===== ==================================================================================
ck       in     1     DCO clock
n0 to n4 in     5     divide ratio from CTRL ``n``, N = 16 + n[3:0]. n4 is not connected, because every N
                      from 20 to 30 has it set. The bits are loaded once a cycle while state3 is high
div      out    1     one pulse every N cycles of ck, moving just after ck falls, to RETIME ``d``
vdd      supply       0.70 V
vss      ground
======== ====== ===== ==================================================================================

RETIME ports
~~~~~~~~~~~~

======== ====== ===== ==================================================================================
port     dir    width meaning
======== ====== ===== ==================================================================================
ck       in     1     DCO clock
d        in     1     DIV ``div``
q1       out    1     the divider edge taken on the rising edge of ck, to TDC ``b`` and ``cal_a``
q2       out    1     q1 one ck period later, to TDC ``cal_b``
vdd      supply       0.70 V
vss      ground
======== ====== ===== ==================================================================================

TDC ports
~~~~~~~~~

============ ====== ===== ==============================================================================
port         dir    width meaning
============ ====== ===== ==============================================================================
a            in     1     reference ``ref``, one start of a normal conversion. Its falling edge opens the
                          capture window of the held outputs and re-arms the TDC
b            in     1     RETIME ``q1``, the other start of a normal conversion. The earlier of a and b
                          releases the slow ring and the later the fast ring
cal_a        in     1     RETIME ``q1``, the first start in calibration
cal_b        in     1     RETIME ``q2``, the second start in calibration, armed only once cal_a has set
cal          in     1     calibration mode from CTRL ``tdc_cal``. It selects cal_a and cal_b, keeps the
                          capture window open and leaves the re-arm to clr
first        in     1     first-catch mode from CTRL ``tdc_first``. With cal high the conversion stops on
                          the catch of the slow edge after the first one that passed, after (d - T1)/Δ
                          laps
clr          in     1     re-arm in calibration from CTRL ``tdc_clr``
t0 to t2     in     3     trim from CTRL ``tdc_trim``, varactors of 1, 2 and 4 fins on each of slow2 to
                          slow4. A higher code gives a larger step and a smaller T1/Δ, in even steps
l0 to l6     out    7     laps to the stop, held from the falling edge of ``a``, to CTRL ``tdc_laps``
sign         out    1     1 when ``a`` started first (the divider edge is late and the DCO must speed up),
                          to CTRL ``tdc_sign``
done         out    1     1 when the conversion ended on a stop, with no overflow of the lap counter and
                          fewer than four slow edges before its first count, to CTRL ``tdc_done``. An
                          error just under four slow-ring periods can still finish with done 1 on a
                          one-lap code (seen failing at tt), so done does not flag every error beyond
                          the range
vdd          supply       0.70 V
vss          ground
============ ====== ===== ==============================================================================

FCNT ports
~~~~~~~~~~

========= ====== ===== =================================================================================
port      dir    width meaning
========= ====== ===== =================================================================================
ck        in     1     DCO clock
en        in     1     count window from CTRL ``fcnt_en``, taken on the falling edge of ck, so the gated
                       clock carries whole pulses
clr       in     1     clear to zero from CTRL ``fcnt_clr``, held high while no window runs
q0 to q10 out    11    count to CTRL ``fcnt``. It counts down from zero, so a window of k cycles reads
                       (2048 − k) mod 2048
vdd       supply       0.70 V
vss       ground
========= ====== ===== =================================================================================

OUTBUF ports
~~~~~~~~~~~~

======== ====== ===== ==================================================================================
port     dir    width meaning
======== ====== ===== ==================================================================================
ck       in     1     DCO clock
out      out    1     output clock ``clk_out`` to the next stage (a 16-fin inverter and 20 fF of wire in
                      the benches)
vdd      supply       0.70 V
vss      ground
======== ====== ===== ==================================================================================

CTRL ports
~~~~~~~~~~

CTRL is synthesisable SystemVerilog on one clock. Every output is a flop output except ``prdata``.

==================== ===== ===== ===================================================================
port                 dir   width meaning
==================== ===== ===== ===================================================================
clk                  in    1     REFBUF ``ref``
rst_n                in    1     asynchronous reset, active low, released through a two-flop
                                 synchroniser
psel, penable,       in    1     register bus, a write at a rising edge of clk where all three are
pwrite                           high
paddr                in    4     register address
pwdata               in    16    write data
prdata               out   16    read data, combinational from paddr
tdc_laps             in    7     TDC ``l0`` to ``l6``, registered at the rising edge after the TDC
                                 launches them
tdc_sign             in    1     TDC ``sign``
tdc_done             in    1     TDC ``done``
fcnt                 in    11    FCNT ``q0`` to ``q10``, read one cycle after the window closes
dco_en               out   1     DCO ``en``
coarse               out   7     DCO ``c0`` to ``c6``
fine                 out   8     DCO ``f0`` to ``f7``, from the sigma-delta modulator in fine lock
n                    out   5     DIV ``n0`` to ``n4``, equal to DIVN
tdc_cal              out   1     TDC ``cal``
tdc_first            out   1     TDC ``first``
tdc_clr              out   1     TDC ``clr``
tdc_trim             out   3     TDC ``t0`` to ``t2``
fcnt_en              out   1     FCNT ``en``
fcnt_clr             out   1     FCNT ``clr``
lock                 out   1     lock, as STATUS[0]
cal_fail             out   1     calibration failed (state FAIL), as STATUS[2]
==================== ===== ===== ===================================================================

The power-on value of every writable register is a parameter of ``ctrl``, as are the DCO start code
(START_COARSE, 98) and the trim aim (TRIM_RATIO, 20). The CTRL document (parameters) lists them, and the
register map below gives their defaults.

Register map
------------

CTRL's registers are 16 bits wide at a 4-bit address. A write takes effect at the rising edge of ``clk`` where
``psel``, ``penable`` and ``pwrite`` are high, and ``prdata`` returns the addressed register without a wait
state. Unused bits and the addresses 0xC to 0xF read as 0. The reset values are the defaults of CTRL's
parameters.

======= ======= ====== ====== ===== =====================================================================
address name    bits   access reset meaning
======= ======= ====== ====== ===== =====================================================================
0x0     CTRL    [0]    rw     1     enable. Clearing it sends the sequencer to IDLE and lowers ``dco_en``
                [1]    rw     0     hold
                [2]    rw     0     relock, reads 1 for the cycle after the write and then clears
                [3]    rw     1     preset, start in fine lock from PRESET and the stored S, K_f and R
0x1     DIVN    [4:0]  rw     24    N, 20 to 30. Another value is refused, N is kept and ERR is set
0x2     GAIN_P  [15:0] rw     141   proportional gain G_P in units of 2^-12
0x3     PRESET  [7:0]  rw     128   fine code of a preset start
                [14:8] rw     64    coarse code of a preset start
0x4     TRIM    [2:0]  rw     4     TDC trim, written by calibration with the code it chose
0x5     STATUS  [0]    r      0     lock
                [1]    r/w1c  0     loss of lock, sticky
                [2]    r      0     cal_fail
                [3]    r/w1c  0     ERR, sticky, set by a refused N
                [7:4]  r      0     sequencer state (operating sequence)
                [8]    r      0     range, N times the reference lies beyond the DCO (state RANGE)
0x6     CODE    [7:0]  r      128   present fine code
                [14:8] r      98    present coarse code
0x7     NORM_S  [15:0] rw     890   S, TDC laps in one reference period, written by calibration
0x8     NORM_KF [15:0] rw     1500  K_f in kHz per fine LSB, written by the gain counts
0x9     NORM_R  [15:0] rw     160   coarse step R in fine LSBs, written by the gain counts and drift
                                    tracking
0xA     GAIN_I  [15:0] rw     47    integral gain G_I in units of 2^-16
0xB     ACQ     [7:0]  rw     64    length of the acquisition gear in finished conversions
======= ======= ====== ====== ===== =====================================================================

A sticky flag is cleared by writing 1 to its bit, and an event in the same cycle wins over the clear. A result
of calibration wins over a bus write of the same register in the same cycle. CODE shows the codes that CTRL
drives, so it reads the start code (coarse 98, fine 128) during reset and follows PRESET from the first cycle
in IDLE.

Operating sequence
------------------

CTRL runs on the reference clock, so its timing is counted in reference cycles of 4 ns. The sequencer's state
reads in STATUS[7:4] with the codes below. A cold start (CTRL.preset 0) runs START, CAL, BAND, GAIN and FINE,
and a preset start (CTRL.preset 1) goes from START to FINE at the PRESET codes with the stored S, K_f and R.

==== ======= ======================================================================================
code state   behaviour
==== ======= ======================================================================================
0    IDLE    ``dco_en`` low, codes follow PRESET
1    START   ``dco_en`` high, the DCO at its start code, or for a preset start at the PRESET codes
2    CAL     TDC normalisation in calibration mode: trim bisection, then S
3    BAND    binary search of the coarse code at fine 128
4    GAIN    counts for K_f and R of the chosen band
5    FINE    PI filter, drift tracking and the lock detectors, from fine lock through lock
6    HOLD    both codes and the integrator frozen, detectors off
7    FAIL    calibration failed, or fine lock timed out with no finished conversion. ``cal_fail`` is
             high and the DCO runs at its start code
8    RANGE   N times the reference lies beyond the DCO. STATUS[8] is high, ``lock`` low and the DCO
             parked at the end band and end fine code that it could not pass
==== ======= ======================================================================================

Cold start
~~~~~~~~~~

``rst_n`` must be held low over at least two rising edges of ``clk``. Its release passes a two-flop
synchroniser, and with CTRL.enable set (its reset value) the sequencer leaves IDLE on the first cycle, so
``dco_en`` rises at the third rising edge after the release. Written later, enable starts the DCO one cycle
after the write. START then holds the DCO at coarse 98 and fine 128 for 8 cycles. That code runs the DCO at
6.90, 4.43 and 10.61 GHz at tt, ss_hot and ff_cold (dco bench, sign-off run of 5983fba, schematic), between one
and two slow-ring periods of the TDC, as normalisation needs.

CAL normalises the TDC in 32 counter windows, each an arm cycle that re-arms the TDC with ``tdc_clr``, a count
that ends at the first cycle that sees ``tdc_done`` (at most 8 cycles) and a read cycle. The trim is bisected
over three codes from code 4, each trial with two full and two first-catch conversions of one DCO period, and
keeps the largest code whose reading of T1/Δ, in whole laps, lies above 20. Four first-catch and sixteen full conversions at the chosen
code then give T1/Δ and S. BAND searches the coarse code in 7 windows of 16 counted cycles with fine at 128 and
keeps the band whose count lay nearest 16 N. GAIN counts 128 cycles at fine 32 and 224 of that band and at
fine 128 of its neighbours, and works out K_f, R and the fine code at which fine lock starts.

FINE starts in the acquisition gear, 5 kp and 12 ki for 64 finished conversions, and lock is declared after 32
consecutive cycles whose conversion finished within 2 laps, so it is asserted 33 cycles after the TDC first
reads such an error. Drift tracking runs from the start of FINE. When the integrator falls below 24 with the
coarse code above 0, the coarse code steps down and R is added to the integrator in the same cycle, and above
231 with the coarse code below 127 the code steps up and R is subtracted. The first move made in lock reloads
the acquisition gear, and 256 cycles after a move made in lock R is replaced by the integrator's settled jump,
unless another move came first. The CTRL document (normalisation, band search and gain counts, fine lock,
tracking and lock) gives the arithmetic.

=================== ============================================ ============ ==========================
step                reference cycles                             time         set by
=================== ============================================ ============ ==========================
reset release       2 through the synchroniser, IDLE for 1       12 ns        synchroniser, INIT_ENABLE
DCO start           8                                            32 ns        START_CYCLES, START_COARSE
normalisation       32 windows of 4 to 6 cycles and the S job,   0.71 to      CAL_LIMIT (8),
                    177 to 202                                   0.81 µs      FIRST_CATCHES (4),
                                                                              S_CONVERSIONS (20)
band search         7 windows of 18, 126                         0.50 µs      BAND_WINDOW (16)
gain counts         4 windows of 130 and the jobs, 550           2.20 µs      GAIN_WINDOW (128)
fine lock           acquisition gear of 64 conversions, lock     0.27 to      ACQ (64), LOCK_CYCLES
                    after 32 within 2 laps, 68 to 195            0.78 µs      (32), LOCK_LAPS (2)
fine-lock timeout   512 without lock                             2.05 µs      FINE_TIMEOUT (511)
R correction        256 after a coarse move in lock              1.02 µs      SETTLE_CYCLES (255)
new gains           about 120 after N, S, K_f, G_P or G_I change 0.48 µs      shared multiplier and
                                                                              divider
=================== ============================================ ============ ==========================

The cycle counts of normalisation and fine lock are those of the traced co-simulation at tt and ss_hot for
N = 20, 24 and 30, replayed from the inputs of model bench design runs of 4ceb04b (the blocks, model and logic
of 5983fba, whose figures they reproduced). The other counts follow from the constants in the logic.

A cold start in the model bench's co-simulation, CTRL in Verilator around the cycle-level plant fed by the
block benches at the same corner, locks in 4.14, 4.20 and 4.09 µs at tt, ss_hot and ff_cold, the slowest of
N = 20, 24 and 30 (model bench, sign-off run of 5a94c6c, model with the RTL in Verilator), against 6 µs. The
plot ``plots/cold_start.png`` traces the start at tt and N = 24 on the blocks of 5983fba, before the trim was
respaced, which took 4.27 µs. From the release of
``rst_n`` the testbench spends 9 cycles on its register writes and the reset, START 8, CAL 179, BAND 126, GAIN
550 and FINE 195 until lock, 1,067 cycles in all. The trim bisection tried codes 4, 6 and 5, kept 4 with
T1/Δ = 22, and S came out at 982.

Hold, relock and a new N
~~~~~~~~~~~~~~~~~~~~~~~~

Hold set in FINE freezes both codes and the integrator in HOLD and clears lock, and hold set earlier takes
effect when FINE is reached. Clearing hold returns to FINE from the held codes in the acquisition gear with a
new 512-cycle timeout, so lock returns no sooner than 33 cycles later. Relock restarts at START with a whole
cold start, or a preset start when CTRL.preset is set. A new N written in BAND, GAIN, FINE, HOLD or RANGE
starts a band search with that N on the next cycle and keeps S, so lock returns after 126 cycles of band
search, about 550 of gain counts (2.7 µs together) and fine lock. The gains for the new N are ready about 120
cycles after the write. An N outside 20 to 30 is refused, sets ERR and changes nothing else.
Clearing enable goes to IDLE at once and lowers ``dco_en``.

Loss of lock, cal_fail and RANGE
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Loss of lock is armed only while ``lock`` is high. It is taken on four consecutive cycles of an unfinished
conversion or of more than 16 laps, or on the rail, where the integrator sits in the last code of an end band
while an error outside the lock window pushes outwards. It sets the sticky STATUS[1] and starts a band search
with S kept on the next cycle, and lock then returns as after a new N.

FAIL is entered, with ``cal_fail`` high and the DCO at its start code, in three ways. A CAL window that reaches
8 cycles without ``tdc_done`` (an overflowed lap counter, or a TDC that never finishes) fails in the first
window, 17 cycles after ``dco_en`` rises in the co-simulation. T1/Δ outside 20 to 27 or S outside 470 to 2350
fails at the end of CAL, about 0.7 to 0.8 µs after the start. A fine-lock timeout with no finished conversion in
its 512 cycles fails 2.05 µs into FINE, which catches a dead TDC after a preset start. FAIL is left only by
relock or by clearing enable.

RANGE is entered at the end of GAIN when the line through the two fine counts of the chosen band crosses
128 N more than 16 fine LSBs past fine 255 of band 127 or past fine 0 of band 0, about 2.7 µs after the band
search began. The search never measures band 0, so below it the crossing must lie R + 16 LSBs below fine 0 of
band 1. RANGE is also entered on the fourth fine-lock timeout in a row in which the integrator reached the
last code of an end band with no coarse move after it. Each round is a band search, the gain counts and 512
cycles of FINE, about 1,190 cycles, so this takes about 19 µs from the first band search. RANGE raises
STATUS[8], keeps ``lock`` low and parks the DCO at the end band and end fine code that it could not pass. It is
left for BAND on a new N, for START on relock and for IDLE when enable is cleared.

Devices
-------

Every device is one the kit can draw. Its gate is 20 nm, the only length that the kit's design rules allow on the
54 nm gate pitch, and a longer device is a series stack of 20 nm devices. Each device has a whole number of fins
per finger (``nfin``) and of fingers (``nf``).

Every device carries its source and drain junction area and perimeter (``asej``, ``adej``, ``psej``, ``pdej``),
set by one rule from its fins and fingers. A source or drain region runs along each fin for 25 nm at an unshared
end and for 34 nm (the gate pitch less the gate) between two gates of the same device, where two fingers share it.
The junction lies at the fin's base, so its area is the fin width (6.5 nm) times the region's length and its
perimeter is the region's two long sides plus the end wall at an unshared end. The sides that face a gate belong
to the gate edge. Fins are not merged, and the two devices of a series stack each take their own ends, which errs
towards more capacitance. With an even finger count the drain lies inside. The rule is ``circuits/junctions.py``,
which fills the four parameters into the netlists, and a unit test fails on any device whose values differ from
it, whose gate is not 20 nm or whose fins or fingers are not whole.

The kit's model cards leave their junction and noise sections empty, so the junction capacitances and the
noise parameters are BSIM-CMG's defaults, those of the BSIM-CMG 111.0.0 device that ngspice loads through OSDI
(the cards name version 107). The junctions carry 0.5 fF/µm² of area and 0.5 fF/µm of perimeter at zero bias
(CJS and CJSWS), so a single-finger device carries about 0.03 fF a fin on each of its source and drain. Flicker
noise takes NOIA = 6.25e39, NOIB = 3.125e24, NOIC = 8.75e7, EF = 1 and EM = 4.1e7, and thermal noise comes from
BSIM-CMG's own channel noise model. Every noise figure in this datasheet rests on these defaults, and none of
them has been checked against the process.

DCO
---

Every ring stage is a two-high stack of 20 nm gates of 184 fins (8 fins a finger, 23 fingers), which gives the
flicker noise of a 40 nm gate and sets the top of the range with every capacitor switched out. Each coarse cell
is a coupling capacitor of 2 fF times its binary weight plus 0.2 fF, switched to ground by an NMOS of 2 fins for
every fF, with its inner net held at 0.6 of vdd_dco by a resistive divider, so that its low peak stays about
90 mV above vss. The 0.2 fF offsets the wire and junction load of the inner net, so that a carry steps like one
coarse LSB. The fine bank is slvt PMOS gate varactors of 2 fins for the LSB, binary up to 256 fins, whose low
threshold keeps the spread of the fine step over the corners small. A higher code gives a higher frequency.
The start code is coarse 98, fine 128, where the DCO period lies between T1 and 2.9 T1 of the TDC at every corner
and at the other end of each corner's temperature range, as normalisation needs (CTRL document, parameters).

The figures below are schematic, from the dco bench (``python3 -m benches.dco``) in the sign-off run of
8a6ad33 and, for the start code, 5983fba, with the divider, retiming flops, counter and output buffer and its next
stage on ck, and each supply started at its loaded voltage. R in every band used and the slow cold crossing are from ``make dco_bands`` in
design runs.

================================ ============ ============ ============ ==========================
figure                           tt           ss_hot       ff_cold      limit
================================ ============ ============ ============ ==========================
lowest frequency                 2.611 GHz    1.536 GHz    4.513 GHz    at most 5.0 GHz
highest frequency                12.90 GHz    9.242 GHz    17.48 GHz    at least 7.5 GHz
least overlap of adjacent bands  29.5 MHz     10.0 MHz     92.4 MHz     at least 0
band for 6.0 GHz, K_f, R         89, 0.945    112, 1.163   41, 0.808    K_f at most 2 MHz,
                                 MHz, 93.2    MHz, 123.3   MHz, 58.8    R at most 176
K_f and R near 7.5 GHz           1.447 MHz,   1.775 MHz,   1.246 MHz,
                                 90.2         124.1        57.5
R in every band from 5 to 7.5    86.3 to      119.0 to     50.9 to      at most 176
GHz                              93.5         127.9        59.0
start code at fine 128           6.899 GHz    4.430 GHz    10.61 GHz
supply pushing at 6 GHz          15.7 MHz/mV  15.6 MHz/mV  14.2 MHz/mV
count against one after 5 ns     -28 ppm      -20 ppm      -18 ppm
temperature slope at 6 GHz       -841 ppm/K   -260 ppm/K   -1300 ppm/K
power with tap buffer, 6 GHz     1.29 mW      0.80 mW      2.12 mW      5 mW budget
bench CPU time                   93 s         89 s         97 s         2 minutes
================================ ============ ============ ============ ==========================

At SS, 0.665 V, -40 C with the passives at 1.2 the DCO covers 1.712 to 10.72 GHz, the bands from 5.0 to 7.5 GHz
(98 to 116) have R of 140.8 to 147.1 fine LSBs, and the least fine range is 1.73 coarse steps (``make dco_bands``,
design run). At 6 GHz, 1 mV on vdd_dco moves the output by about 16 fine LSBs. A ripple at the reference rate gives
sidebands of Δf/(2·250 MHz) for a peak deviation Δf, so the ripple on vdd_dco at 250 MHz must stay below about
0.55 mV peak for a reference spur under -35 dBc, and below 0.18 mV for the -45 dBc target.

DCO noise
~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in transient, so the DCO's noise is an estimate
from simulated sensitivities and device noise. It is made in two ways that share only the device noise of
``.noise``. Both give A_th, the thermal coefficient of the free-running DCO's one-sided time-deviation density
S_x(f) = A_th/(2πf)², from which L(f) = (2πf0)²·S_x(f)/2.

The model uses the impulse-sensitivity estimate. Charge kicks of 2 fC at 16 phases on each ring node give the
edge shift per unit charge h(t) over the cycle, and ``.noise`` with the three ring nodes held at 24 points of
the cycle gives the white current noise S_i(t) into each node at 1 GHz. A_th is the sum over the nodes of the
cycle average of h²·S_i. The flicker coefficient comes from the same runs.

The second estimate is a transient of the DCO at the same band and fine code, in which every transistor carries a
white noise current between drain and source and every resistor one of 4kT/R. A transistor's density is read at
every time step from its own terminal voltages, in a table of its drain-terminal noise made by ``.noise`` at 1 GHz
on a grid of the magnitudes of V_gs and V_ds from 0 to 0.75 V in 50 mV steps at zero body bias, flicker removed. The fine
varactors carry none, because their source and drain are tied, so their channel noise circulates and their terminal
noise is about seven orders below that of a ring device. The samples are seeded unit normals every 0.5 ps,
interpolated linearly by an XSPICE ``filesource``, and the maximum step is 0.5 ps. The interpolation keeps the
density within 1.6% of white up to 100 GHz. The steps are not aligned to the samples, and in a small deck the
charge that one column put into an ideal integrator over 1 to 10 ns came within 5% of its white value (a design
run, not kept as a target), as did the current noise of one ring NMOS and PMOS held at a fixed bias against its
table value, within 3%. Flicker noise is left out of this run. Over k cycles the variance of the period sum grows
as 2σ_w² + k·A_th·T0/2, where σ_w is the white jitter on each edge that does not accumulate, so A_th is twice the
fitted slope over the period T0. The slope is fitted over k = 1 to 16 in blocks of 240 cycles, about the mean
period of all seeds, and its error is the standard error over the blocks. On synthetic walks with the same cycle
count and white jitter this estimator is unbiased within 1% and its stated error matches its spread (unit tests).

The table gives both at tt from ``make dco_noise_check`` (design run, schematic, band 89, fine 103, four seeds
of 1400 cycles after 3 ns of settling). L(1 MHz) and the figure of merit there are from A_th alone, and the
figure of merit is L(1 MHz) − 20·log(f0/1 MHz) + 10·log(P/1 mW) with P the supply power of the DCO in its own
run, tap buffer and its 5 fF load included.

=================================== ===================== =====================
figure at tt                        impulse sensitivity   seeded transient
=================================== ===================== =====================
A_th                                3.78e-17 s            4.05e-17 s ± 0.32e-17
L(1 MHz) at 6.0 GHz, thermal        −91.7 dBc/Hz          −91.4 dBc/Hz
DCO power                           1.30 mW               1.30 mW
figure of merit, thermal            −166.1 dB             −165.8 dB
CPU time                            73 s                  7,780 s
=================================== ===================== =====================

The transient's A_th is 1.07 ± 0.08 times the impulse-sensitivity figure (0.3 dB), so the two agree within the
statistical error. A fit over k = 4 to 32 gives 4.07e-17 s ± 0.48e-17, and the white edge jitter is 75 fs rms.
The transient took 7,780 CPU s for its four seeds on two cores (about 8.3 CPU s a simulated ns), and the whole
check 1 hour 9 minutes of wall time. The model keeps the impulse-sensitivity figure, and the loop must hold its
bandwidth over the noise range from the lower of the two estimates to 10 dB above the higher
(``TRANSIENT_THERMAL_RATIO`` and ``thermal_range`` in ``model/noise.py``).

The model bench prints the figure of merit at every corner from L(1 MHz) with flicker, at 6.0 GHz
(``dco_fom_db``), with the power of the kick deck's DCO (``dco_power_mw``). The figures below come from the
model bench's noise runs alone, at each corner with the DCO tuning of the sign-off run of 8a6ad33 (design runs,
schematic, 69 to 94 CPU s a corner). The thermal limit of an inverter ring is 10·log(7.33kT/1 mW).

=================================== ============== ============== ==============
figure                              tt             ss_hot         ff_cold
=================================== ============== ============== ==============
band, fine code                     89, 103        112, 172       41, 102
A_th                                3.78e-17 s     8.41e-17 s     1.82e-17 s
L(1 MHz) at 6.0 GHz                 −90.4 dBc/Hz   −87.5 dBc/Hz   −92.9 dBc/Hz
L(1 MHz) from A_th alone            −91.7 dBc/Hz   −88.2 dBc/Hz   −94.8 dBc/Hz
DCO power                           1.30 mW        0.81 mW        2.13 mW
figure of merit                     −164.8 dB      −164.0 dB      −165.2 dB
figure of merit from A_th alone     −166.1 dB      −164.7 dB      −167.1 dB
thermal limit at the temperature    −165.2 dB      −163.9 dB      −166.3 dB
=================================== ============== ============== ==============

From A_th alone the impulse-sensitivity estimate sits 0.75 to 0.9 dB past that limit at every corner, and the
transient puts tt 0.6 dB past it. Both estimates take their device noise from BSIM-CMG's default noise
parameters, because the kit's model cards leave the noise section empty (Devices). In a design run of one ring
NMOS and PMOS at tt (a dc sweep and ``.noise``, not kept as a target) the thermal noise came within 8% of
4kT·g_ds0 at zero V_ds, and in saturation it
was 0.45 to 1.5 times 4kT·g_m for the NMOS and 0.5 to 1.0 for the PMOS over V_gs from 0.3 to 0.7 V. Neither
estimate checks those defaults, and noise parameters measured for the process could move both.

TDC
---

The slow and fast rings are seven NAND-gated stages of the same 20 nm devices, each device repeated as a second
instance on the same nets, so that the devices outweigh the wire on each node and the threshold offsets of the two
instances average. On the fast ring the pull-ups and one pull-down are drawn as two fingers of one fin, whose
shared drain carries less junction than the slow ring's single fins. That saving offsets the count clock's buffers
on fast0 and fast5 and a copy of them on fast2 and fast6, so the step without the trim is near zero. The
buffers' load falls against the ring's own from ff_cold to ss_hot and with more wire, as the trim varactors' load
does, so T1/Δ moves less over the corners and the wire. The trim adds NMOS varactors of 1, 2 and 4 fins to each of
slow2, slow3 and slow4 for its three bits, so that every bit loads the same nodes in the same proportion and the
codes are evenly spaced, 0.52 ps of step a code at ff_cold, 0.57 ps at tt and 0.66 ps at ss_hot (0.8% to 0.5% of
T1). A 7-fin varactor always on slow5 sets the step at code 0, so that the eight codes bring T1/Δ within 20 to 27
on mismatch seeds either side of nominal. Every varactor has a held-off copy on the fast ring, so that its
off-state load leaves the step alone. A conversion stops when the arbiter finds fast lap j ahead of slow edge j, each counted modulo 4
by a two-bit twisted-ring code. With ``cal`` and ``first`` high the fast code is cleared one state ahead, so that
lap j is matched with slow edge j + 1 and the conversion reads (d - T1)/Δ whether one, two or three slow edges
passed before the fast release. T1/Δ then follows from a full calibration conversion by difference. Below T1 the first catch
reads one lap.

The figures below are schematic, from the tdc bench (``python3 -m benches.tdc``) and the tdc_seeds bench in the
sign-off run of 5a94c6c, at trim code 4 unless they say otherwise. The bins near zero are from
``python3 -m benches.tdc --transfer`` in design runs.

================================= ============ ============ ============ =====================
figure                            tt           ss_hot       ff_cold      limit
================================= ============ ============ ============ =====================
Vernier step, fit                 3.75 ps      5.03 ps      2.97 ps      2 to 7 ps
slow-ring period T1, ring step    85.6, 3.80   121.5, 5.12  62.1, 3.00
                                  ps           ps           ps
ring step at trim codes 0 and 7,  1.56, 5.49,  2.52, 7.11,  0.91, 4.56,
a code                            0.56 ps      0.66 ps      0.52 ps
T1 over the step: fit, rings      22.8, 22.5   24.2, 23.7   20.9, 20.7
codes the bisection chooses,      4, 22.5      5, 21.1      4 or 3,      20 to 27
T1/step                                                     20.7 or 24.6
the same at the other end of                   5 or 4,      4, 22.0      20 to 27
the temperature range                          20.5 or 22.9
+-60 ps converted within          1.55 ns      1.69 ns      1.66 ns      at most 2 ns
                                               (1.57 at     (code 3)
                                               code 5)
codes at +60 and -60 ps           15, -16      11, -12      20, -20
start code: T_dco/T1, full and    1.69, 39,    1.86, 45,    1.52, 32,
first-catch laps                  15           20           11
overflow: step collapsed to,      1.00 ps,     1.00 ps,     1.01 ps,
laps needed, done                 200, 0       200, 0       199, 0
held count read 4 ns after done   not run      45 laps,     not run
                                               done 1
least step over 20 seeds          2.50 ps      3.16 ps      2.13 ps      above 0
step spread over 20 seeds         0.78 ps rms  1.19 ps rms  0.49 ps rms
trimmed T1/step, least and        21.1; 20.9   24.3; 22.5   20.5 or      20 to 27
largest step seed, both           or 24.5                   24.4; 21.4
roundings
tdc bench CPU time                5.5 min      8.0 min      7.8 min      4 minutes
tdc_seeds bench CPU time          3.4 min      4.0 min      2.7 min      4 minutes
================================= ============ ============ ============ =====================

The tdc bench's CPU time is over its budget at every corner (pending). The -1 and +1 bins are 2.5 steps wide at tt, 2.75 at ss_hot and 2.25 at ff_cold, so the largest bin error
within 5 steps of zero is 1.5, 1.75 and 1.25 steps, against half a step (pending). These come from design runs
of the same netlist (f87aea6). The coincidence is
flagged by the NAND arbiter between the rings. A sense-amplifier flip-flop in its place read 2 laps for every
error within about 16 ps of zero, and is described in the failure notes.

DIV, RETIME and FCNT
--------------------

DIV was checked at eleven conditions (``make div_conditions``, design runs of 5a94c6c, schematic): tt;
SS at 0.665 and 0.735 V, each at −40 and 125 °C, with passives 1.2, and at 0.665 V, 125 °C with passives 0.8; FF
at 0.665 and 0.735 V, each at −40 and 125 °C, with passives 0.8, and at 0.735 V, −40 °C with passives 1.2. At each
it counted every N from 20 to 30 with changes at spread phases and no runt pulse at the highest DCO frequency
that calibration and band search can visit (12 GHz; 10 GHz at tt and 9 GHz at SS, 0.665 V, 125 °C with passives
1.2), counted N = 24 at 6 GHz, and started from 28 random power-up states, every net inside DIV at 0 V or vdd
from fixed seeds: each N twice at the highest frequency, and N = 20, 24 and 30 twice at N times 250 MHz. From
these it counted N in the three intervals judged, those after the first interval that starts once the code
window has first closed; that first interval can be part of a cycle (10 of 26, 11 of 27 and 8 of 24 from three of the
states at every condition), because the cells stand anywhere in their count when the code first loads. With the
DCO itself on ck and every load that ck carries in the top level, from supplies, codes and enables ramped from
0 V in 0.05, 0.2 and 1 ns, DIV counted N = 20, 24 and 30 at N times 250 MHz right from the first interval after
the code loaded at FF, 0.735 V, 125 °C (row ``div_power_up_fast_hot``, 0 of 18 intervals wrong in the sign-off
run of 5a94c6c, 1,041 CPU s). With the wire load doubled to 0.30 fF the same power-up runs counted 8 and then 24 for N = 24
from the 1 ns ramp, because the code window first opened during the ramp, and the sweep at SS, 0.665 V, 125 °C
flagged 11 runt pulses on q1 at 9 GHz, 0.17 V bumps on its slow falling edge (design runs, README). RETIME and FCNT were run at the highest
DCO frequency that calibration and band search can visit: 12 GHz at ff_cold and at both crossings, 10 GHz at tt
and 9 GHz at ss_hot (``python3 -m benches.retime`` and ``fcnt``, design runs, schematic): q2 followed q1 by one
period within 0.15 ps, and the counter read windows of 128 and 37 cycles
exactly and windows whose enable edge falls next to its sampling edge within one count. REFBUF delays the
reference by 14.3 to 25.9 ps with a duty of 50.0%, and OUTBUF gives 6.1 to 17.8 ps edges into its next stage
(``python3 -m benches.buffers``, design runs).

Loop bandwidth and gain calibration
-----------------------------------

The bandwidth is the -3 dB point of the jitter transfer of the model's cycle-level loop in lock, which runs
CTRL's fixed-point filter and modulator, the TDC's measured transfer and the corner's DCO noise. The reference is
phase-modulated by tones and read at the divider edge, in pairs of runs modulated with opposite signs. A first
pass with tones at 1.5, 3, 6 and 12 MHz gives a rough TDC gain, and a second pass puts three tones at 0.85, 1 and
1.18 times the rough -3 dB point, each at 0.12 of the spread in front of the TDC, over 131072 cycles. The TDC gain
is fitted to the measured magnitudes there and raised by the ratio of the spread with the tones to the spread
without them. The bandwidth is the -3 dB point of the linear loop (filter, two cycles of latency and DCO) with
that gain, and the phase margin is that linear loop's margin at its unity-gain crossing. On the nominal loop at
tt this read 4.08 to 4.35 MHz over six seeds against 4.17 MHz from single tones swept through the crossing, and a
unit test holds it to a direct sweep within 8%.

The DCO noise range runs from the lower of the two noise estimates to 10 dB above the higher, and the flicker
noise is scaled with the thermal noise. The seeded transient's A_th is 1.07 times the impulse-sensitivity
estimate at tt (``TRANSIENT_THERMAL_RATIO`` in ``model/noise.py``, from ``make dco_noise_check``), so the range
is 1 to 10.7 times the estimate. The bench
measures every N, every band that holds the target in its drift window, and the stored K_f and S at both ends of
their count errors, at the estimate and at both ends of the range.

In lock the TDC acts as a sign detector, so with fixed gains the bandwidth falls as the noise grows. CTRL
therefore scales kp and ki in lock by a multiplier that holds the correlation of the TDC's signs at a lag of 8
cycles at 0.2 (CTRL document, gain calibration in lock). The bench's rows come from the loop with that
calibration running from its reset value for 16384 cycles before the measurement.

=========================== ============= ============= ============= ==========
figure                      tt            ss_hot        ff_cold       limit
=========================== ============= ============= ============= ==========
bandwidth at the estimate   3.88-4.35 MHz 3.96-4.35 MHz 3.60-4.26 MHz 2 to 8 MHz
bandwidth over the range    3.88-4.48 MHz 3.96-4.53 MHz 3.60-4.49 MHz 2 to 8 MHz
least phase margin, range   63.1°         63.3°         62.6°         at least 50°
multiplier over the range   1.00-4.09     1.09-4.56     0.87-3.52
CPU time of these rows      19.9 s        17.8 s        25.2 s
=========================== ============= ============= ============= ==========

These are model figures from the model bench in the sign-off run of 5983fba, over 1 to 10.7 times the
estimate. The least bandwidth is at the estimate and the greatest at 10.7 times it at every corner. With fixed
gains, replayed with ``python3 -m benches.model --replay --fixed-gains`` from the block runs and noise sources
that the model bench saved in the sign-off run of 8a6ad33 over 1 to 10 times the estimate, the bandwidth spanned
1.24 to 5.29, 1.17 to 4.49 and 1.32 to 6.94 MHz with a least margin of 41.9°, 40.5° and 43.6°, at ten times the
noise. With one-step TDC bins in place of the measured ones (an ideal Vernier of the tt step) the calibrated
bandwidth at tt spans 3.93 to 6.23 MHz over the range, because codes beyond ±1 come in at ten times the noise and
the signs then undercount the spread (design run). Had the second estimate come out 6 dB below the first, the
range would start at a quarter of the estimate, where the calibrated bandwidth falls to 2.93 MHz at tt and 2.59
MHz at ff_cold with at least 58.7° (design runs with the ratio set to 0.25).

Wire load and crossings
-----------------------

No analog block is drawn, so every local net carries an estimated wire load, 0.15 fF times the passive spread,
from one setting that every circuit, bench and behavioural fit takes. The layout step doubles it to 0.30 fF
and runs the whole sign-off again (``make margins``). Every row held its limit at 0.30 fF at every corner. The
margins that moved most were the model's agreement at tt (1.6% to 15.9% against 20%), the TDC's conversion time
at ss_hot (1.61 to 1.76 ns against 2 ns) and at tt (1.49 to 1.60 ns), and the slowest lock over the start errors
(35 to 36 cycles at tt and 30 to 32 at ss_hot, against 40). The TDC's rings carry each device as two instances,
so that the devices outweigh the wire on every ring node. With single instances the doubled wire lengthened T1
by 21% against 7% for the step and left the least mismatch step at −0.70 ps at ss_hot (margin run of 8ce5a22). The margin report
(Margins with doubled wire loads) gives every row and the main design figures at both loads.

The blocks' benches were also run at the crossings that the operating conditions allow (``make crossings``):
SS at 0.665 V and −40 °C, FF at 0.665 V and 125 °C, SS with passives 20% small and FF with passives 20% large.
Every block met its limits and its own checks at every crossing. The least margin against its limit was the
DCO's coarse step in fine LSBs at the slow and cold crossing (147 against 176), where the model bench and the
loop bench were run too. There the loop locked in 4 cycles with no count or sign error, a spur of −63.2 dBc and an
agreement of 8.5%, and the model gave 3.85 to 4.39 MHz with at least 63.1° over the noise range and a cold
start in 4.54 µs. The crossing report (Crossings) gives every figure.

Results
-------

Every row of the specification and every project row is below at each corner where it is judged, with its
limit. *Sign-off run* here is ``.ci/run`` on a clean clone of 5a94c6c on 8 cores, which runs ``signoff run
signoff/adpll.toml`` whole and ended in SIGNOFF PASS. Schematic figures come from transistors with junction areas
and the estimated wire load, and model figures from the phase-domain or cycle-level model fed by the block
benches at the same corner. A stretch row gates nothing and is printed as met or not met.

=========================== ============ ============ ============ ============= ================================
row                         tt           ss_hot       ff_cold      limit         run, kind
=========================== ============ ============ ============ ============= ================================
dco_fmin                    2.611 GHz    1.536 GHz    4.513 GHz    at most       dco bench, sign-off run,
                                                                   5.0 GHz       schematic
dco_fmax                    12.90 GHz    9.242 GHz    17.48 GHz    at least      as dco_fmin
                                                                   7.5 GHz
dco_band_overlap            29.5 MHz     10.0 MHz     92.4 MHz     at least 0    as dco_fmin
tdc_step                    3.75 ps      5.03 ps      2.97 ps      2 to 7 ps     tdc bench, sign-off run,
                                                                                 schematic, trim 4
tdc_conversion              1.55 ns      1.69 ns      1.66 ns      at most 2 ns  as tdc_step, at trim 4 and
                                                                                 at the chosen code
tdc_step_mismatch           2.50 ps      3.16 ps      2.13 ps      above 0       tdc_seeds bench, sign-off run,
                                                                                 schematic, least of 20 seeds
tdc_seed_count              20           20           20           at least 20   tdc_seeds bench, sign-off run
lock_typical                6 cycles                               at most 40    loop bench, sign-off run,
                                                                   cycles        schematic, whole deck
lock_corners                6 cycles     5 cycles     5 cycles     at most 40    loop bench, sign-off run,
                                                                   cycles        schematic, tt whole deck,
                                                                                 ss_hot and ff_cold settling
                                                                                 runs
lock_count                  0            0            0            0             loop bench, sign-off run,
                                                                                 schematic, tt whole deck,
                                                                                 ss_hot and ff_cold 10 cycles
                                                                                 in lock
lock_sign                   0            0            0            0             as lock_count
model_agreement             8.5%         11.2%        2.1%         at most 20%   loop bench, sign-off run,
                                                                                 model against schematic
reference_spur              −64.4 dBc    −60.8 dBc    −59.6 dBc    at most       loop bench, sign-off run,
                                                                   −35 dBc       schematic, noiseless
                                                                                 transient
reference_spur_stretch      met          met          met          at most       as reference_spur
                                                                   −40 dBc
power                       1.53 mW                                at most       loop bench, sign-off run,
                                                                   32 mW         schematic, whole deck
bandwidth_low               3.87 MHz     4.01 MHz     3.59 MHz     at least      model bench, sign-off run,
                                                                   2 MHz         model
bandwidth_high              4.31 MHz     4.35 MHz     4.24 MHz     at most       as bandwidth_low
                                                                   8 MHz
phase_margin                63.1°        63.3°        62.6°        at least 50°  as bandwidth_low
jitter                      1.04 ps      1.60 ps      0.69 ps      at most       model bench, sign-off run,
                                                                   5.0 ps        model, estimated from
                                                                                 simulated sensitivities and
                                                                                 device noise
jitter_stretch              met          met          met          at most       as jitter
                                                                   3.5 ps
ramp_lock                   0            0            0            0             model bench, sign-off run,
                                                                                 model with the RTL in
                                                                                 Verilator
ramp_phase                  10.8 ps      27.7 ps      10.7 ps      at most 30 ps as ramp_lock
cold_start                  4.14 µs      4.20 µs      4.09 µs      at most 6 µs  as ramp_lock
logic_bench                 0                                      0             logic bench, sign-off run,
                                                                                 Verilator with the model's
                                                                                 plant
logic_cases                 69                                     at least 6    as logic_bench
logic_reset                 0 in 19                                0             reset bench, sign-off run,
                            cases                                                Icarus
flow_routing                0                                      0             flow bench, sign-off run,
                                                                                 extracted layout
flow_setup_slow             +121.9 ps                              at least 0    as flow_routing
flow_hold_slow              +39.1 ps                               at least 0    as flow_routing
flow_setup_fast             +1058.2 ps                             at least 0    as flow_routing
flow_hold_fast              +14.4 ps                               at least 0    as flow_routing
bandwidth_low_noise         3.87 MHz     4.01 MHz     3.59 MHz     at least      as bandwidth_low, over 1 to
                                                                   2 MHz         10.7 times the DCO noise
bandwidth_high_noise        4.53 MHz     4.55 MHz     4.61 MHz     at most       as bandwidth_low_noise
                                                                   8 MHz
phase_margin_noise          63.1°        63.3°        62.6°        at least 50°  as bandwidth_low_noise
lock_cycles_worst           37 cycles    33 cycles    38 cycles    at most 40    model bench, sign-off run,
                                                                   cycles        model, starts within ±60 ps
                                                                                 and ±2 MHz, N = 20 to 30
tdc_normalisation           0.89 laps    0.77 laps    0.32 laps    at most 1 lap tdc bench, sign-off run,
                                                                                 schematic, at the corner and
                                                                                 the other end of its
                                                                                 temperature range
tdc_trim_ratio_low          22.5         20.5         20.7         at least 20   tdc bench, sign-off run,
                                                                                 schematic, rings' T1/step at
                                                                                 the codes the bisection
                                                                                 chooses, both roundings
tdc_trim_ratio_high         22.5         22.9         24.6         at most 27    as tdc_trim_ratio_low
tdc_seeds_trim_ratio_low    20.9         22.5         20.5         at least 20   tdc_seeds bench, sign-off run,
                                                                                 schematic, least and largest
                                                                                 step seeds
tdc_seeds_trim_ratio_high   24.5         24.3         24.4         at most 27    as tdc_seeds_trim_ratio_low
div_power_up_fast_hot                                 0 of 18      0             div bench, sign-off run,
                                                                                 schematic, at FF, 0.735 V,
                                                                                 125 °C: intervals miscounted
                                                                                 after power-up, DCO on ck
=========================== ============ ============ ============ ============= ================================

The last ten rows are the project's own. The stretch rows stand at −64.4, −60.8 and −59.6 dBc against −40 dBc
and at 1.04, 1.60 and 0.69 ps against 3.5 ps. The TDC rows are at trim 4, CTRL's INIT_TRIM, except the
conversion, which is also taken at the chosen code with the largest T1/step (code 3 at ff_cold, 1.66 ns; code 5
at ss_hot, 1.57 ns), and the trim rows; at the other end of the temperature range the bisection chose 20.5 or
22.9 at SS, −40 °C and 22.0 at FF, 125 °C. The logic bench's listed miss is the preset start at N = 30 in the
top band at tt, which goes to RANGE with the TDC's measured step of 3.80 ps (failure notes). The ss_hot and
ff_cold settling runs of the loop bench take a behavioural DCO and divider with REFBUF, RETIME and the TDC as
transistors, and the loop runs at trim 4.

The ramp's peak of 27.7 ps at ss_hot has the least margin of any row (26.4 ps before the trim was respaced, in
the sign-off run of c39a1e6). In the traced ramps of the design run of 4ceb04b at ss_hot it fell 933.8 µs into
the ramp, at 114 °C, 45 cycles after the second coarse move of drift tracking (band 120 to 121 at N = 30). The
first move, at 298 µs and 9 °C, raised no error above 4.1 ps in the 400 cycles after it, and away from the moves
the error stayed within 12.1 ps. Only the first move in lock reloads the acquisition gear, so the second is taken
at the tracking gains, which is the likely reason for its larger error. That was not examined further, and the
ramp was not traced again on the respaced trim (``plots/temperature_ramp.png`` is from the run of 4ceb04b, model
with the RTL in Verilator).

Control logic layout
--------------------

CTRL is taken through the stock OpenROAD flow on the ASAP7 cells by ``make flow``, which is also the sign-off's
flow bench. Synthesis maps to the slow library, and placement, the clock tree, routing and the final report repair
and time a slow corner (WC Liberty) and a fast corner (BC Liberty) together. ``ref`` has a period of 4 ns, every
delay carries a 5% derate (0.95 early, 1.05 late), and the TDC inputs are launched on the falling edge of ``ref``.
The constraints and their reasons are in the CTRL document (Layout). The figures below are from the flow bench in
the sign-off run of a1486ea (8 cores), after extraction of the final layout. Two design runs of the same flow on
1 and 3 cores gave the same layout figures.

=============================== ============================= ==============
figure                          value                         limit
=============================== ============================= ==============
cells after synthesis           14,462 (1,747 µm²)
cells after layout, no fill     16,041
cell area, utilisation          1,834 µm², 52.8%
routing DRC and antenna         0                             0
setup slack, slow corner        +121.9 ps                     at least 0
hold slack, slow corner         +39.1 ps                      at least 0
setup slack, fast corner        +1,058.2 ps                   at least 0
hold slack, fast corner         +14.4 ps                      at least 0
run time                        925 s, 3,382 CPU s on 8 cores
=============================== ============================= ==============

The flow takes 2,527 CPU s on one core (design run of c4d8a69), against the 15 CPU minutes planned for it, and
three quarters of that is detailed routing. Every asynchronously reset flop maps to the kit's flop with
asynchronous set and reset, whose set pin is tied, which adds 1,164 tie cells. The flow's ``make lvs`` fails as
installed and is not run, so the routed netlist has no LVS. CTRL's power was not reported.

Plots
-----

Every plot is generated, by ``make plots`` unless it says otherwise.

``plots/dco_tuning.png`` shows the band ends over the coarse code at the three corners and the fine tuning of the
band nearest 6.0 GHz at each, from the dco bench's own runs of the redrawn DCO (``python3 -m benches.dco --plot``,
design runs, schematic).

``plots/jitter_by_source.png`` shows the output phase noise by source at tt and 6 GHz, and
``plots/jitter_transfer.png`` the jitter transfer at N = 24 with the gain calibration running, at the noise
estimate and at 10.7 times it, as tones measured on the cycle-level loop (points) and the linear loop with the
fitted TDC gain (lines). Both come from the model fed by the model bench's block runs at tt in the sign-off run of
5983fba, drawn by ``python3 -m benches.model --replot`` from the inputs that run saved. They are estimates from
simulated sensitivities and device noise.

``plots/lock_transient_tt.png``, ``plots/lock_transient_ss_hot.png`` and ``plots/lock_transient_ff_cold.png``
show the divider edge against the reference edge, the TDC code and the fine code cycle by cycle, at tt from the
whole transistor deck and at ss_hot and ff_cold from the settling run of the two-run method. They are drawn by
``python3 -m benches.loop --replot`` from the cycles that the loop bench saved in the sign-off run of 5983fba.

``plots/tdc_transfer.png`` shows the TDC's signed code against the time error in quarter steps from -5 to +5
steps at tt, from ``python3 -m benches.tdc --transfer`` and ``--replot`` (a design run, schematic). The +1 and
-1 bins are 2.5 steps wide.

``plots/cold_start.png`` shows a cold start at tt and N = 24 from the release of ``rst_n`` to 100 cycles after
lock. The sequencer state and the coarse and fine codes span the whole start, and three panels below show the
conversions and trim codes of normalisation, the FCNT count of each band-search window against 16 N with the
band it tried, and the phase error in fine lock. Lock is marked at 4.27 µs. It is drawn by ``python3 -m
benches.model --replot --figures cold_start`` (commit 06da9b2), which runs the co-simulation again with its
trace from the inputs that the model bench saved, here in a design run of 4ceb04b at tt (model with the RTL in
Verilator).

``plots/temperature_ramp.png`` shows the −40 to 125 °C ramp in 1 ms at ss_hot whose peak phase error is the
largest of the model bench's four (N = 30, counter windows one count low first). It gives the phase error as
its spread in 2 µs bins with the peak marked, the fine and coarse codes, lock and the loss-of-lock flag, which
is never set, and every cycle within 2 µs of the peak. It is drawn by ``python3 -m benches.model --replot
--figures temperature_ramp`` (commit 06da9b2) from the inputs that the model bench saved in a design run of
4ceb04b at ss_hot (model with the RTL in Verilator). The generator stops unless every traced ramp peaks exactly
as the same ramp untraced does, which the model bench judges.

``plots/flow_layout.png`` shows the routed control logic. It is drawn by the flow script in the flow's run
(Control logic layout), not by ``make plots``.
