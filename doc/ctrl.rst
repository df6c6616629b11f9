CTRL control logic
==================

CTRL is synthesisable SystemVerilog on one clock, ``clk``, which is the buffered reference ``ref``. The
asynchronous active-low reset ``rst_n`` is released through a two-flop synchroniser, so ``rst_n`` must be held
low over at least two rising edges of ``clk``. The top module is ``ctrl`` in ``rtl/ctrl.sv`` and each
submodule has a file of its own.

This version builds the register block, the TDC error, the gain normalisation, the PI filter, the sigma-delta
modulator, the lock detectors and a sequencer for a preset start. TDC normalisation, band search, gain
calibration and drift tracking are not built. ``tdc_cal``, ``tdc_clr``, ``fcnt_en`` and ``cal_fail`` are
held at 0, ``fcnt_clr`` is held at 1 so that the idle counter stays cleared, and ``fcnt`` is not used.

Ports
-----

========================================= ===== ======== ====================================================
port                                      dir   width    meaning
========================================= ===== ======== ====================================================
clk, rst_n                                in    1        reference clock, asynchronous reset
psel, penable, pwrite, paddr, pwdata      in    1,1,1,   register bus, written when ``psel``, ``penable``
                                                4,16     and ``pwrite`` are high at a rising edge
prdata                                    out   16       read data, combinational from ``paddr``
tdc_laps, tdc_sign, tdc_done              in    7,1,1    TDC result, taken at the rising edge of ``clk``
fcnt                                      in    11       frequency count (not used in this version)
dco_en, coarse, fine                      out   1,6,8    DCO controls
n                                         out   5        divide ratio, equal to DIVN
tdc_cal, tdc_clr, tdc_trim                out   1,1,3    TDC mode, re-arm and trim (trim equals TRIM)
fcnt_en, fcnt_clr                         out   1,1      counter window and clear
lock, cal_fail                            out   1,1      status
========================================= ===== ======== ====================================================

Registers
---------

Every register is 16 bits wide. Unused bits read as 0 and unused addresses read as 0. The power-on value of
every writable field is a parameter of ``ctrl``, so the SoC sets its boot configuration at elaboration and the
loop bench starts from preset codes without bus cycles.

======= ======= ========== ====== ============= ==========================================================
address name    bits       access parameter     meaning
======= ======= ========== ====== ============= ==========================================================
0x0     CTRL    [0]        rw     INIT_ENABLE=1 enable
                [1]        rw     INIT_HOLD=0   hold
                [2]        w      0             relock, cleared one cycle after the write
                [3]        rw     INIT_PRESET=1 preset, start in fine lock from the PRESET codes
0x1     DIVN    [4:0]      rw     INIT_N=24     N, 20 to 30. Another value is refused, N is kept and ERR set
0x2     GAIN_P  [15:0]     rw     INIT_GAIN_P   proportional gain G_P in units of 2^-12 (299 is 0.073)
0x3     PRESET  [7:0]      rw     INIT_FINE     fine start code (128)
                [13:8]     rw     INIT_COARSE   coarse start code (32)
0x4     TRIM    [2:0]      rw     INIT_TRIM=4   TDC trim, 4 is the centre
0x5     STATUS  [0]        r      \-            lock
                [1]        r/w1c  \-            loss of lock, sticky
                [2]        r      \-            cal_fail
                [3]        r/w1c  \-            ERR, sticky
                [7:4]      r      \-            sequencer state
0x6     CODE    [7:0]      r      \-            present fine code
                [13:8]     r      \-            present coarse code
0x7     NORM_S  [15:0]     rw     INIT_S=890    S, laps in one reference period
0x8     NORM_KF [15:0]     rw     INIT_KF=1500  K_f in kHz per fine LSB
0x9     NORM_R  [15:0]     rw     INIT_R=160    coarse step R in fine LSBs (not used in this version)
0xA     GAIN_I  [15:0]     rw     INIT_GAIN_I   integral gain G_I in units of 2^-16 (100 is 0.00152)
0xB     ACQ     [7:0]      rw     INIT_ACQ=64   acquisition gear length in reference cycles
======= ======= ========== ====== ============= ==========================================================

A sticky flag is cleared by writing 1 to its bit, and a new event in the same cycle wins over the clear.

Sequencer
---------

======= ===== ==============================================================================================
state   code  behaviour
======= ===== ==============================================================================================
IDLE    0     ``dco_en`` low, codes and integrator follow PRESET
START   1     ``dco_en`` high, codes and integrator follow PRESET, waits 4 cycles and the normalisation
PARK    2     ``dco_en`` high at the PRESET codes, entered after START when preset is 0
FINE    3     PI filter and modulator drive ``fine``, coarse is held
HOLD    4     both codes and the integrator are frozen, detectors are off
======= ===== ==============================================================================================

With enable and preset set, the sequencer leaves IDLE on the first cycle after reset, raises ``dco_en`` and
enters FINE 4 cycles later, so the first filter update comes at the fifth rising edge after ``dco_en``. The
filter then runs in the acquisition gear for ACQ cycles and in the tracking gear after that. With preset
cleared the DCO runs at the PRESET codes in PARK, and the codes follow every write of PRESET. Setting preset
in PARK enters FINE. Calibration and band search are not built in this version, so a start without preset
goes no further than PARK.

Lock is declared after 32 consecutive cycles with ``tdc_done`` high and ``tdc_laps`` of 2 or less. Once lock
is declared, loss of lock is an unfinished conversion or more than 16 laps in 4 consecutive cycles, or a fine
code of 0 or 255. Loss of lock sets the sticky STATUS bit and returns the sequencer to START, which restarts
from the PRESET codes because band search is not built. ``hold`` enters HOLD from FINE. Releasing it returns
to FINE in the acquisition gear. Lock is deasserted in HOLD and on every entry to FINE, and loss of lock is
armed only by a new lock. A relock write restarts from START in any enabled state. Clearing enable returns to
IDLE at once.

Loop filter
-----------

The TDC error in half-laps is the centre of the TDC bin.

.. math::

   e = \pm(2\,\mathrm{laps} - 1)

The sign is positive when ``tdc_sign`` is 1 (the divider edge is late and the DCO must speed up). A conversion
with ``tdc_done`` low reads as 253 with the arbiter's sign. The error is taken straight from the TDC inputs at
the rising edge of ``clk``, so the loop has one reference cycle of latency.

The normalisation gives the fine LSBs per half-lap at unit gain.

.. math::

   \mathrm{scale} = \frac{f_\mathrm{ref} N}{2 S K_f}, \qquad f_\mathrm{ref} = 250000\ \mathrm{kHz}

It is recomputed after reset and whenever N, S or K_f change, by a restoring divider that takes the operands
on the first edge and gives 7 quotient bits on each of the next three, so the scale is ready 4 cycles after
the change. The gains follow one cycle later, which is before the filter first uses them. The gains are
kp = G_P scale and ki = G_I scale, and in the acquisition gear kp is doubled and ki multiplied by 4.

Each update adds ki e to the integrator I, which saturates at 0 and 255. The fine value is the updated I plus
kp e, saturated to 0 to 255 plus 63/64. The modulator adds the 6 fractional bits of the fine value and one
dither bit from a 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 0xACE1) one place below them to a 7-bit
accumulator. The fine code is the integer part plus the carry, saturated at 255. The dither bit raises the
mean code by 1/256 LSB, which the integrator removes.

=================== ======== ===================== ==========================================================
quantity            width    format                range
=================== ======== ===================== ==========================================================
e                   9        signed integer        -253 to 253 half-laps
scale               21       unsigned, 16 fraction 0 to 32, all ones when the quotient overflows or S K_f is 0
kp, ki              32       unsigned, 24 fraction fine LSBs per half-lap, kp saturates at all ones
integrator          32       unsigned, 24 fraction 0 to 255 fine LSBs
fine value          14       unsigned, 6 fraction  0 to 255 + 63/64, input to the modulator
=================== ======== ===================== ==========================================================

Timing
------

The TDC outputs are captured on the falling edge of ``ref``. The path from ``tdc_laps``, ``tdc_sign`` and
``tdc_done`` through the error, the two gain products, the integrator and the modulator to the code flops must
therefore meet half a reference period (about 1.9 ns), and the flow's input delay for these ports must be set
to match. Every other path has the full period.

Loop bench wrapper
------------------

``benches/loop_ctrl.sv`` wraps ``ctrl`` for ngspice's ``d_cosim`` with Icarus, with one 22-bit input vector
and one 38-bit output vector. Its bit order and the command that builds it are given at the top of the file.
The node lists of a ``d_cosim`` instance run from the most significant bit. The Icarus shim of ngspice 45
reads only the low 32 bits of a port and hangs at time 0 when a wider port changes, so the module that
``d_cosim`` loads as its top must split the 38 output bits into ports of 32 bits or less.

Verification
------------

``tests/test_rtl.py`` runs the Icarus testbenches in ``tests/rtl`` and a Yosys synthesis that must give no
latch.

=================== =========================================================================================
testbench           checks
=================== =========================================================================================
tb_regs             N of 31 and 19 refused with ERR set, ERR cleared by a write of 1, relock self-clears
tb_start            preset codes and ``dco_en`` after reset, FINE 4 cycles after ``dco_en``, lock after
                    32 cycles, loss of lock on the fourth error of 17 laps, no x or z output after reset
tb_filter           a positive error raises the fine value and code, a negative one lowers them
tb_sdm              mean code over 1024 cycles within 1/64 of the input, no wrap at code 255
tb_norm             scale, kp and ki within 1% of the formula (N = 24, S = 890, K_f = 1500 kHz and two
                    extremes), ready within 4 cycles, saturation when K_f is 0
tb_loop_ctrl        bit positions of the wrapper, including ``error_half``
=================== =========================================================================================
