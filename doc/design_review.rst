Design review
=============

The architecture was reviewed before design work by readers who had only the specification and the
plan, and a second set of cases was raised later on the same basis. Each case below gives the
failing case, its severity, the fix or the reason for none, and the test or run that covers it.
Where a run has not been made, the table says so.

Comparator drift
----------------

The first-cut bank was sized at tt, 1.8 V, 27 C so that T(i) = VDD (i + 29.5)/75, and its static
switching points were then swept at the corners and at the crossings of the specification's ranges.
Run: ``make drift`` (bench ``bank_dc``, schematic, one DC sweep of the line per condition).

======== ======= ======= ======================== ===========
process  VDD (V) T (C)   T(8) - VDD/2 (LSB)       span
======== ======= ======= ======================== ===========
tt       1.80    27      -0.01                    1.000
ss       1.71    -40     -4.33                    0.535
ff       1.89    85      +4.69                    1.547
sf       1.71    -40     -6.28                    0.493
fs       1.71    85      +4.95                    1.343
ss       1.71    85      +1.27                    1.164
ss       1.89    85      +1.86                    1.319
ff       1.71    -40     -2.82                    0.590
ff       1.89    -40     -1.78                    0.773
fs       1.71    -40     -1.17                    0.610
fs       1.89    -40     -0.45                    0.782
======== ======= ======= ======================== ===========

The LSB is VDD/75 at each condition and the span is (T(14) - T(2))/12 LSB. The span moves far more
than the plan's estimate of 0.63x to 1.27x, because the spacing of switching points set by a width
ratio scales with VDD - Vtn - abs(Vtp), which falls by half from hot and fast to cold and slow.

pfet length
-----------

``make length-study`` sizes a stacked inverter pair (nfet stack 2/0.5 um) for T(2), T(8) and T(14)
at each pfet length and sweeps T(8) at the same eleven conditions. T(8) drifts from -6.2 to +5.0
LSB at every length that reaches it, so the extremes do not depend on length. The crossings do:
at ss, 1.89 V, 85 C the drift is +1.8 LSB at 0.15 um, +2.6 LSB at 0.18 um and +3.5 LSB at 0.25 um,
and the stack area at T(8) is 1.9, 6.6 and 32.6 um2. Lengths of 0.35 um and more cannot place T(8)
with pfet widths up to 200 um. The bank uses 0.15 um, which drifts least for the least area and
keeps the pfet in strong inversion at mid-supply.

Trim ranges and Cu
------------------

Cu is 248.6 fF (cap_mim_m3_1, 11 x 11 um). The line bench at tt (``signoff sim
signoff/frost_tally.toml line --corner tt``, lean deck without the storage array) measures the line at
45.1, 76.9 and 166.9 Cu for gain codes 0, 8 and 31, an offset step of 0.150 Cu, and mid-scale within
3 mV of VDD/2 at all three gain codes with the offset word at 97.

* Gain DAC: 5 bits of 3.9 Cu, so the line runs from 45.1 Cu (span 1.66x) to 166 Cu (span 0.45x).
  The drift table needs 0.493x to 1.547x, which the range covers with 9% and 7% margin.
* Offset DAC: 7 bits of 0.15 Cu (0.15 LSB at 75 Cu) with the neutral word at 97. That leaves
  14.55 Cu below and 4.5 Cu above. At sf, -40 C the final line is 152 Cu and the drift of 6.28 LSB
  with 1 LSB margin needs 14.76 Cu, so that margin is 0.90 LSB, 0.10 LSB short of the target. At fs,
  85 C the 4.95 LSB drift with margin needs 4.43 Cu at 55.8 Cu.
* The first offset pass runs at gain code 0, where both extremes fit (4.4 Cu below, 3.6 Cu above).
  At the nominal gain code the fast and hot corner would need 40 codes above the neutral word, and
  seven bits cannot serve both passes there. The pass-1 word is rescaled from its centre for every
  gain trial and saturates at 0 and 127.
* Capacitance room: at gain code 8 the line is 76.9 Cu, of which the cells take 15.5, the offset
  DAC 19.1, the gain groups that are on 31.2 and the bias array 4.0. The remaining 7.1 Cu (1.8 pF)
  is the line's own load: comparator inputs, the plates of the off groups, wiring and the reset
  switch. The bank fits at Cu = 248.6 fF, with the bias array's 3.5 Cu at ground as the margin.

Budgets at risk
---------------

* Thresholds after calibration: the bank's transfer bows at slow and cold. After an ideal offset
  and gain fit at T(8), T(2) and T(14) the end thresholds sit 0.6 to 1.1 LSB off at ss, -40 C and
  0.5 LSB off at sf, -40 C (schematic, bank alone), so codes_after_calibration and the DNL row are
  at risk there by about that much.
* DNL from mismatch: the 30-sample linearity runs of the CI run give a worst DNL of 0.70 LSB at
  tt and up to 1.71 LSB at ss, with the bank's pfet stacks at 0.5 to 9 um2. The calibrated LSB at ss
  is 0.49x to 0.54x of nominal, about 12 mV, so mismatch counts twice as much there as the plan's
  budget assumed.
* Settling: the line bench at tt gives 0.086 LSB left 3 ns after the evaluate edge, against 0.05.

Review cases
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - The gain search reduced to its first look, and the offset word's charge moved mid-scale as
       each gain trial changed the line capacitance.
     - serious
     - The engine rescales the pass-1 word for every gain trial; bits 4, 2, 0 use 13 products plus
       the half unit and bits 3, 1 use 1 plus the half unit.
     - ``make logic``: drift grid and the five measured corners, every threshold and cal_cycles
       checked. Column bench at every corner in CI.
   * - R2
     - pfet_01v8 at 0.25 um and longer sits in weak inversion at mid-supply, and the trims
       saturate.
     - serious
     - The bank uses 0.15 um pfets; the drift was measured before the trims were sized (tables
       above).
     - ``make drift``, ``make length-study``; offset_code and gain_code printed by the column
       bench at every corner in CI.
   * - R3
     - A transmission gate on a gain group's top plate cannot pass mid-supply at ss, -40 C.
     - serious
     - No switch on the line but the reset switch; off groups float their plates. Their plates are
       released on rst, before any plate moves, after the line bench showed off groups loading the
       line by a quarter of their capacitance.
     - Line bench (``make line``, outside CI). At tt the settling misses 0.05 LSB at 3 ns; ss and
       ff have not been run.
   * - R4
     - The mismatch budget weighted the pfet and nfet equally.
     - serious
     - Not fixed in the first cut: the bank is sized for its thresholds, with pfet stacks of 0.5 to
       9 um2. The 30-sample linearity runs print the resulting DNL.
     - Linearity bench, 30 samples at tt and ss, in CI.
   * - R5
     - CI time did not close with a 16 us ramp per linearity run.
     - serious
     - Lean linearity deck; static transitions from the mean of a 0.5 us rising and a 0.5 us
       falling ramp of the forced line, which cancels the comparators' first-order lag. The
       engine's precision of 100 ps lets ngspice take steps up to 0.5 ns.
     - Timed runs below; CI wall time recorded in the README.
   * - R6
     - Static and clocked switching points differ.
     - serious
     - midscale_error_lsb is measured clocked in the column bench; the linearity bench prints
       static_minus_clocked_lsb at comparator 8.
     - Column and linearity benches in CI.
   * - R7
     - The comparator was budgeted at 0.5 LSB overdrive.
     - serious
     - code_valid_ns is the last encoder change after the evaluate edge over every count.
     - Column bench at ss, -40 and 85 C in CI, on the schematic; the extracted bank is not drawn yet.
   * - R8
     - An unknown decision from adc_bridge could be stored in a trim word.
     - serious
     - code_d is bridged with in_low equal to in_high, and the engine decides through if statements
       so an unknown input stores a known bit. The co-simulation wrapper has a known output that
       the benches check after reset.
     - ``make logic`` forces x and z on code_d in four trials; the column and linearity runs fail on
       an unknown engine output.
   * - R9
     - Both searches truncate.
     - minor
     - Half-step elements (0.075 Cu offset, half a gain group) turn on with cal_done.
     - Column bench prints midscale_signed_lsb.
   * - R10
     - cal_done came at 23 to 24 cycles.
     - minor
     - 19 conversions; cal_done 20 cycles after en.
     - Column bench cal_cycles at every corner; ``make logic``.
   * - R11
     - sf is the easiest skew for a 6T write in this kit.
     - minor
     - The write is checked at fs, 1.71 V, 85 C in the write-driver block bench.
     - ``make blocks``; memory_readback in the column bench at every corner in CI.
   * - R12
     - Rail ripple moves thresholds (0.8 V/V) and line (0.5 V/V) apart, 0.38 LSB for 30 mV at tt.
     - serious
     - Not fixed yet: no supply filter is drawn. The aggressor row runs at tt and ss, each count
       converted once.
     - codes_under_aggressor in CI. Calibrating from opposite aggressor phases has not been run.
   * - R13
     - The comparator may not switch in 14 ns at ss, -40 C with a pfet below threshold.
     - serious
     - The bank uses 0.15 um pfets in strong inversion and a small second stage.
     - code_valid_ns at ss, -40 and 85 C in CI.
   * - R14
     - The DNL budget at slow divided by the nominal LSB, not the calibrated one.
     - serious
     - Holds for this design, whose calibrated LSB at ss is about half of nominal. Not fixed yet.
     - DNL over 30 samples at ss in CI.
   * - R15
     - The offset range is too small at high line capacitance, and an eighth bit breaks the
       capacitance budget.
     - serious
     - Held: the measured drift needs 14.8 Cu below the neutral word at sf, -40 C. Fixed without an
       eighth bit: the neutral word moved to 97, the first pass runs at gain code 0, and the
       rescaled word saturates.
     - ``make logic``; offset_code at every corner in CI.

Run times
---------

CPU minutes of one ngspice run on one thread, read from the process's CPU time while the runs
shared this 8-core machine with others (``signoff sim ... --corner tt`` or ``ss``):

============ ======== ======== ===================================================
bench        tt       ss       note
============ ======== ======== ===================================================
column       12       17       3.47 us; 9 runs in CI (5 corners, aggressor at tt
                               and ss, ss at -40 and 85 C)
linearity    5        10       3.42 us; 60 runs in CI (30 samples at tt and ss);
                               the ss time is from the deck before the step
                               capacitor change, which did not change its length
power        7        not run  1.76 us; tt only
line         6        not run  2.56 us; outside CI
standby      0.5      not run  400 ns
bank_dc      0.2      0.2      DC sweep; outside CI
============ ======== ======== ===================================================

The linearity runs dominate: about 450 CPU minutes of the whole run, so CI takes more than the 30
minutes it aims at. The wall time of the run is in the README.
