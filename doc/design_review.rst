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

The bank after the first review (wider devices, bow fingers, precharge, see below) drifts as
follows. Run: ``make bank-corners`` (schematic, bow code 3), T(8) in LSB of VDD/75 and the span as
the calibrated LSB over VDD/75.

=========== ======= ======= ================== ======= ===========================
process     VDD (V) T (C)   T(8) - VDD/2 (LSB) span    bow (offset codes)
=========== ======= ======= ================== ======= ===========================
tt          1.80    27      -0.01              1.000   +0.0
ss          1.71    -40     -4.33              0.510   +3.9
ff          1.89    85      +4.63              1.563   -2.1
sf          1.71    -40     -6.15              0.493   +1.8
fs          1.71    85      +4.98              1.338   +0.9
ss          1.71    85      +1.38              1.155   +2.2
ss          1.89    85      +1.89              1.321   +0.4
ff          1.71    -40     -2.82              0.600   +1.0
ff          1.89    -40     -1.91              0.784   -1.7
fs          1.71    -40     -1.28              0.597   +2.8
fs          1.89    -40     -0.62              0.772   -0.3
=========== ======= ======= ================== ======= ===========================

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
signoff/frost_tally.toml line --corner tt``, lean deck without the storage array, drawn bank on the
line) measures the line at 48.9, 81.9 and 172.1 Cu for gain codes 0, 8 and 31, and an offset step of
0.152 Cu. With the offset word at 97, mid-scale sits 26, 14 and 6 mV above VDD/2 at the three gain
codes, so the word that centres it is near 92.

* Gain DAC: 5 bits of 3.9 Cu, with a half-step and a quarter-step group. The line runs from 48.9 Cu
  (span 1.53x at tt) to 172 Cu (span 0.44x). The bank alone needs 0.493x to 1.563x, and the column
  at ff needs more than gain code 0 gives (see the pending rows below).
* Offset DAC: 7 bits of 0.15 Cu (0.15 LSB at 75 Cu). The calibrated words run from 8 at sf to 117
  at fs in ``make logic``, which leaves 8 and 10 codes to the ends.
* The first offset pass runs at gain code 16 on comparator 2, where its word stays inside the
  range at every corner and crossing of the drift table (anchor words 42 at sf to 103 at fs in
  ``make logic``). The word is then scaled for every gain trial about word 132, which would put
  comparator 2 at mid-supply, so that level 1.5 stays at T(2) in volts and each gain trial looks at
  T(14) alone. Scaled words saturate at 0 and 127. The engine takes the word and the line's 50.0 Cu
  at gain code 0 as parameters (PIVOT and LINE_BASE).
* Gain steps: at gain code 0 one code is 8% of the line. The half-step group is the last bit of
  the gain search and a quarter-step group (0.975 Cu) goes on before the last offset pass, so the
  search leaves a quarter of a code or less.
* Capacitance room: the bank loads the line with about 8 Cu, against 3.5 Cu of room in the first
  cut's budget. Because the offset range keeps the mid-scale word near 92, a grounded unit on the
  line needs a driven one beside it, so each Cu of load costs about two of span at gain code 0. The
  bias array was cut from 4 Cu (1.9 driven, 2.1 grounded) to 0.5 and 0.5 Cu, and the column
  bench's step capacitor from 2 Cu to a quarter unit.

Comparator bank after the first review
--------------------------------------

Each comparator keeps the two stacked inverter stages of the first cut and the output stage, with
these changes. Every width is twice the first cut's, fitted again at tt with ``tools/bank_study.py``
(a fit of each comparator's ratio to T(i) = VDD (i + 29.5)/75). Comparators 1 to 4 and 12 to 15
carry four binary nfet fingers each (the bow trim), whose units follow the shape of the bow measured
at ss, ff and sf. The lower pfet of each stack sits in a well of its own on its source. In reset the
first stage is cut off by a header pfet and the footer, and an equalizing gate holds s at the second
stage's switching point; the phase generator ends this precharge 3.2 to 4.2 ns after the evaluate
edge, when the line has settled, and turns the footer on. The output stage is a nand with the
footer's gate, so out2 at mid-supply in reset draws no current through it.

Bow. The engine holds the comparator 2 word and the mid-scale word after its last pass; their
difference, with the first scaled to the final gain, is the bow in offset codes. Three quarters of
it, rounded, are added to the neutral finger code 3. On the measured curves (``make logic``,
schematic, with the line's 8 Cu of bank load in the testbench's line model) every code is right at
tt, ss, sf and fs and at the six crossings, with the worst threshold error 0.28 (tt), 0.29 (ss),
0.27 (sf) and 0.24 (fs) LSB, and 0.04 to 0.47 LSB at the crossings. At ff the span of 1.56x is past
the 1.41x that gain code 0 reaches with the bank's load, and 11 codes are right (a listed miss).
With ideal continuous words (``make bank-corners``) the worst is 0.34 LSB (ff, 1.89 V, -40 C).

Decision time at ss, 1.71 V, -40 C, bank alone, 0.15 calibrated LSB of overdrive (bench
``bank_delay``, from the footer's edge):

========================================================== =========== ===========
bank                                                       schematic   drawn
========================================================== =========== ===========
2x widths, bow fingers, no precharge                                   95.9 ns
2x widths, body-tied lower pfet, precharge and late footer 20.5 ns     25.8 ns
the same, drawn with fingers up to 6 um                                22.4 ns
========================================================== =========== ===========

The last figure is from the CI run named in the README; at 85 C that bank decides in 3.7 ns. Comparator 1, whose nfet sits in weak inversion at its
threshold of about 0.68 V, is the slowest. The bank's supply current in reset is 65 uA at tt (3 uA
at ss, 208 uA at ff), from the second stages held at their switching points.

Mismatch. Three sizes were run as attempts on the bank alone (``make bank-mismatch``, 30 seeds,
ideal two-point calibration on comparators 2 and 14, schematic):

============================== ========== ========== ============= ============= ============ ============
bank                           sigma tt   sigma ss   ideal DNL tt  ideal DNL ss  current tt   supply power
                               (mV)       (mV)       (LSB)         (LSB)         (uA, mid)    tt (mW)
============================== ========== ========== ============= ============= ============ ============
first cut (1x)                 2.1 - 3.2  2.5 - 3.9  0.45          1.59          151          0.627
2x widths                      1.5 - 2.3  1.7 - 2.9  0.31          1.04          290          not run
4x widths                      1.1 - 1.7  1.1 - 2.1  0.24          0.76          577          not run
2x, fingers, precharge (kept)  1.4 - 2.6  1.7 - 2.7  0.34          0.96          272          0.822
============================== ========== ========== ============= ============= ============ ============

The 4x bank loads the line with about 16 Cu, twice the kept bank, and was not taken. The calibrated
LSB at ss is near 11.6 mV, so a worst DNL of 0.5 LSB over 30 samples needs a sigma near 1.1 mV,
about three times less than the 2x bank, or some ten times its gate area: far beyond the line's
capacitance and the decision time at ss. The linearity row at ss therefore stays pending with its
measured figure.

Rows still pending
------------------

Each attempt below was run with ``signoff sim signoff/frost_tally.toml column`` at the named
corner on the drawn bank, unless marked otherwise. The figures of the kept design are those of the
CI run named in the README.

codes_after_calibration and memory_readback at ff. The column at ff settles at gain code 0 with
the span short, so the counts at one end read one off.

=== =========================================================== ============ ========= ==========
#   design                                                      codes at ff  read-back power tt
                                                                             errors    (mW)
=== =========================================================== ============ ========= ==========
1   bias 1.9 Cu driven and 2.1 Cu grounded, 2 Cu step capacitor 6            15        0.854
2   bias 0.5 and 0.5 Cu, 2 Cu step capacitor                    9            3         not run
3   as 2, quarter-unit step capacitor (kept)                    12           0         not run
4   Cu 323 fF (every unit, element and driver scaled by 1.3),   12           0         0.974
    bias 0.5 Cu driven and 0.5 Cu falling from VDD, 2 Cu step
5   as 4, quarter-unit step capacitor                           13           0         0.974
6   as 5, bow fingers held neutral at span word 0 (engine)      14           15        0.974
=== =========================================================== ============ ========= ==========

Attempt 1 is the CI run on 2553202. In attempts 2 to 5 the upper counts read one low (counts 10 to
15 and count 0 in attempt 2, four counts in attempts 3 and 4, three in attempt 5), and in attempt 6
counts 0 and 1 read one high instead, so the error is a span that is short, not a bow. From the end
errors the column at ff needs about 1.65x (an estimate), against the 1.56x of the bank's static
points. The line at gain code 0 holds the 15.5 Cu of cells, the 19.1 Cu of the offset DAC and
about 11.7 Cu of load, and the offset range needs the mid-scale word near 92, so each Cu of load
to ground needs a driven Cu beside it. Reaching 1.65x that way takes a Cu some three times larger,
past the power row. Attempt 4 also raised the own rail ripple at tt from 101 to 125 mV and left one
code wrong under the aggressor at tt before the step capacitor was cut, so attempt 3 is kept.

codes_after_calibration and codes_under_aggressor at ss. At ss, -40 C counts 4 and 5 read one low
in every attempt above (14 codes, 13 or 14 with the aggressor). The schematic bank's static points
with the drawn line's constants calibrated with every code right in the engine's testbench (worst
0.20 LSB), which pointed at the clocked decisions: comparators 4 and 5 are still deciding at the
sampling edge when the level sits within about 0.2 LSB of them, which is the decision time of the
next row. The column model of ss, with the extracted bank's points at every bow code and the line
as measured, also converts 14 codes (worst transition 0.78 LSB off at gain code 25, ``make
logic``), so a static part is in the miss too; the model's own error at ss is 0.17 LSB.

codes_after_calibration and memory_readback at sf. In the CI run named in the README count 0 reads 1
at sf, -40 C, and one stored 0 reads back wrong through it, while attempt 2 (2 Cu step capacitor)
had every code right there. T(1) lies within the residual of calibration of level 0 at sf, so 1%
of line capacitance moves the result.

code_valid_time and bank_code_valid_time at ss, -40 C. Three designs of the bank were run (bank
section above): without precharge 95.9 ns, precharged with a late footer and body-tied pfets 25.8
ns, the same drawn with fingers up to 6 um 22.4 ns, at 0.15 LSB on the bank alone. The column read
20.9 ns with the 1.9/2.1 Cu bias, 22.4 ns with attempt 2 and 20.9 ns with attempt 4; the figure is
the slowest decision over the conversions and moves with the residual of calibration. A faster
decision at 2 mV of overdrive needs a regenerative stage, which the bank does not have.

dnl_after_calibration at ss. Three sizes of the bank are recorded in the mismatch table above.

Column model
------------

The model bench (``signoff sim signoff/frost_tally.toml model --corner X``) fits the model's line to
41 levels of the extracted bank's line, takes the bank's switching points at all 16 bow codes from
one DC deck, calibrates the model with cal_fsm in Icarus, and compares the model's transitions with
those of the transistors' levels at the trims that the model chose. The error is in LSB at the
input (one product).

= ================================================================ ===== ===== ===== ===== =====
# model                                                            tt    ss    ff    sf    fs
= ================================================================ ===== ===== ===== ===== =====
1 DACs at their drawn binary weights (six constants), switching    0.075 0.341 0.652 not   0.084
  points moved by a straight step per bow code from codes 3 and 15                   run
2 as 1, switching points measured at every bow code (kept)         0.118 0.187 0.276 0.406 0.148
3 as 2, line model changed, fitted and tested on the levels of the 0.076 0.074 0.202 0.167 0.144
  runs of attempt 2 outside the bench (best of each column, level
  error at the final trims)
= ================================================================ ===== ===== ===== ===== =====

Attempt 1 missed by up to 0.55 LSB in the end switching points alone at ff (bow code 0), because
the fingers' effect is far from straight in the code. A logarithm of the finger width, fitted to
codes 0, 3 and 15, still missed the measured curves by 0.15 to 0.71 LSB, so the model takes the
whole table.

In attempt 3 the line models tried were: every element fitted on its own (25 constants), a charge
for each comparator that has switched, a charge quadratic in the line level, the bank's input charge
measured as a table (a 10 mV staircase on the bank alone, from the reset state), the fit restricted
to levels inside the bank's window, and 16-level ramps at gain codes 0, 8, 16 and 31 in place of
the staircases. Each column above is the best of these at that corner (at sf only the restricted
fit was tried), and no single model was best at every corner, so none was kept. With the line
deck on the KLU solver the kept model reads 0.105, 0.172, 0.273, 0.405 and 0.148 LSB (CI run on
85db0a0); the table gives the runs before that change.

The cause is in the line itself. With the bank on it, the line is not additive in its trim
elements: gain group 0 adds 2.01 Cu of charge alone and 1.82 Cu beside group 2 (tt, four-row
levels). The bank's incremental input capacitance runs from 5.8 Cu at 0.2 V to 11 Cu inside its
window (0.8 to 1.0 V) and back to 7.2 Cu at 1.6 V, so the line's capacitance depends on where its
level sits against the switching points, which a model with charges and capacitances fixed per
element cannot follow to 0.1 LSB. model_agreement stays pending with the figures of attempt 2.

A line level near a switching point still moves up to 0.028 LSB in the last ns of its 8 ns step
(sf), because the comparator near it keeps resolving. Holding the final levels for 20 ns instead of
8 ns moved them by at most 0.012 LSB (tt), so the model's error is not a settling effect. The
bench's line deck runs with the time-step control relaxed (xtrtol 7). Without that, its levels
moved by at most 0.027 LSB and the transition error by at most 0.01 LSB (tt and ff, before the
KLU change).

The first level of each phase was read 10 ns after the evaluate edge, as in the trim search. With
the latched bank it was still moving at ss and sf: pre falls 5.9 ns after the edge at ss and the
bank's gates then load the line, and the first level of the gain staircase moved 0.051 LSB in its
last ns against the bench's 0.05, so the bench gave no value there (CI run on 32ad89c). Steps of
10 ns in place of 8 left it at 0.0505 LSB, so it is not the step. The bench now reads the first
level 14 ns after the edge, after the latch at every corner (13.6 ns at ss, -40 C), where the
bank decides; every corner then gives a value (``signoff sim signoff/frost_tally.toml model`` on
the benches of 9bd04bc): 0.127, 0.186, 0.301, 0.482 and 0.164 LSB at tt, ss, ff, sf and fs, with
the levels settled to 0.022 to 0.032 LSB in their last ns. At tt the figure was 0.080 with the
10 ns read: the level that the latch meets lies after the bank's load has appeared, and the
model's fixed constants do not follow that load, which is the charge balance of R32 that was not
built.

Planted faults
--------------

Each fault is a patch under tests/faults that ``signoff run`` applies to a copy of the project.

========================= ============================================ ==============================
fault                     slip                                         caught by
========================= ============================================ ==============================
bank_missing_contact      one licon fewer in each contacted row of the LVS of the drawn bank
                          bank's layout script
encoder_swapped_mux       the b2 multiplexer's inputs swapped          encoder block testbench
cal_fsm_midscale_side     mid-scale trial bit kept while the code      engine testbench (86 failures)
                          reads 8
offset_element_undersized offset DAC element 3 drawn with element 2's  offset DAC block testbench
                          side                                         (worst DNL 4.2 codes)
========================= ============================================ ==============================

The undersized offset element also moves the model's figures. With it, the model bench at tt
(``signoff sim signoff/frost_tally.toml model --corner tt`` on a patched copy) fitted 0.1485 Cu for
one offset code instead of 0.1532 Cu, its line fit missed by 0.256 LSB instead of 0.239 LSB, its
transition error rose from 0.118 to 0.128 LSB (both before the line deck moved to the KLU solver),
and the model's own calibration left 4 codes right instead of 16. model_agreement misses at every
corner without the fault, so the fault is aimed at the shorter block testbench.

Crossings
---------

``make crossings`` runs every block testbench of ``make blocks`` at ss, 85 C, ff, -40 C and fs, -40 C, each at
1.71 and 1.89 V, and at ss, -40 C, 1.71 V with low and ff, 85 C, 1.89 V with high resistors and
capacitors. None of these benches holds a kit resistor or capacitor, so the two passive runs equal
the transistor corners. Times in ns:

================ ============================ ============ ============ ============ ============ ============ ============ ============ ============
block            figures                      ss 85 1.71   ss 85 1.89   ff -40 1.71  ff -40 1.89  fs -40 1.71  fs -40 1.89  ss -40 low   ff 85 high
================ ============================ ============ ============ ============ ============ ============ ============ ============ ============
code_register    clock to q                   0.359        0.308        0.249        0.208        0.308        0.259        0.364        0.214
encoder          code valid                   0.617        0.510        0.363        0.282        0.471        0.383        0.594        0.316
phase_generator  foot delay                   4.99         4.16         3.31         2.57         3.56         2.80         4.18         3.24
row_driver       a delay                      0.165        0.143        0.134        0.113        0.142        0.121        0.171        0.118
write_drivers    bit-line delay               0.209        0.181        0.151        0.127        0.179        0.152        0.197        0.141
================ ============================ ============ ============ ============ ============ ============ ============ ============ ============

All 40 runs pass (42 CPU minutes). The write drivers failed at ff, -40 C and at ff, 85 C, 1.89 V
(and, in a separate run, at sf, -40 C) before their word lines were gated with wen (failure notes);
the figures above are after that fix, whose bench also passes at the five locked corners. The phase
generator's drive-to-reset margin is smallest at ff, 85 C, 1.89 V (0.037 ns). The comparator bank
at the crossings is covered by ``make bank-corners`` and by the engine's testbench on the column
model of every crossing. The offset DAC's block testbench was added after this table, and ``make
crossings`` has not been run with it. The line bench was not run at the crossings. Its passives move with the
MIM corner, which scales every unit alike, and the worst case for the span (ff with low
capacitance) is the locked ff corner.

Quantizer revision
------------------

The review of the drawn bank (cases R28 to R39 below) found that the bank loads the line when its
header and footer turn on and that nothing in it regenerates. The revision adds a latch behind the
second stage, keepers on the first stage's inner nodes, a delayed release of the equalizer and two
phases (settle and latch) from the phase generator. The first stage is unchanged.

Line load. Line bench (``signoff sim signoff/frost_tally.toml line --corner C``, drawn bank
extracted). The bank's load is the capacitance that appears when pre falls, from the LSBs just
before pre's fall and at the end of evaluate at gain codes 0, 8 and 31. The kept bank was read 0.2
ns before pre's midpoint, by which time the jump has begun (read 0.5 ns before, the same runs give
7.52, 6.73 and 8.67 Cu); the revised bank is read 0.5 ns before, as the bench now does.

=========================== ============ ============ ============ ============ ============
figure                      kept, tt     kept, ss     kept, ff     revised, tt  revised, ff
=========================== ============ ============ ============ ============ ============
lsb_gain0_mv                36.81        36.36        36.92        36.25        36.40
lsb_gain8_mv                21.97        21.45        22.52        21.75        22.35
lsb_gain31_mv               10.46        10.07        10.77        10.42        10.74
bank_load_cu                7.29         6.52         8.45         4.20         5.00
line_kick_max_lsb           1.29         1.19         1.54         0.67         1.07
=========================== ============ ============ ============ ============ ============

The keepers turn the stacks' channels on while the line settles, so part of the bank's load is in
place before pre falls: the jump at pre's fall is about half as large, but the LSB at gain code 0
fell by 0.5 mV at both corners, so the bank's whole load did not shrink. The line at ss was not
run on the revised bank. lsb_gain0_mv at ff stays 36.4 mV against the 42 mV that the span at ff
needs (R30): the bow fingers are still on the line.

Comparator attempts. Each row is the clocked minus the static switching point at ss, 1.71 V, -40
C, nominal devices, the decision read 19 ns after the footer as the register takes it: runs of the
clocked deck of ``tools/bank_study.py`` on variants of the bank's schematic, comparators 1, 8, 14
and 15, in mV. The calibrated LSB at ss is 11.6 mV.

==== ======================================================== ====== ====== ====== ====== ==========
#    bank                                                     1      8      14     15     bank at tt
                                                                                          (uA, mean)
==== ======================================================== ====== ====== ====== ====== ==========
0    kept bank, no latch                                      +1.98  -0.99  -5.54  -8.39  163
1    equalizer released 3 ns after pre, latch 8 ns after the  +4.27  -3.72  -11.04 -9.87  183
     footer
2    as 1 without the latch                                   +1.59  -1.51  -7.20  -10.15
3    as 2, keepers on p1 and n1 on the precharge phase        +1.75  -0.05  -0.05  -2.04  317
4    as 1, keepers on the settle phase                        +2.24  -0.07  -6.79  -12.31 214
5    as 4, 1 um pfet keeper, the latch's forward inverter on  -1.94  -0.85  +0.11  +1.49  245
     a footer of its own, keepers on the bow fingers
6    as 5 with the drawn buses' loads and the equalizer       +0.13  -0.01  +4.64  +7.10
     buffered, latch 7.3 ns after the footer
7    as 6 with a 0.6 um pfet keeper (kept)                    -0.46  -0.07  +0.07  -0.44
==== ======================================================== ====== ====== ====== ====== ==========

The bank current is the mean over a 50 ns cycle with the line at 0.9 V in evaluate (bank alone,
tt). Attempt 3 drew 307 uA in reset alone (see the failure notes). With attempt 7 the clocked points
lie from -1.0 to +1.5 mV of the static ones at ss, -2.2 to +0.2 mV at tt and -2.0 to +1.2 mV at ff
(latch 6.4 and 5.7 ns after the footer), a difference that grows nearly in step with the
comparator's index, so calibration's span takes most of it. With a 1 um keeper comparator 15 sat at
+7.1 mV, with a 0.42 um one at -6.2 mV. The latch's time constant at ss, -40 C, comparator 8, from
the resolution time below the clocked point against ln(1/dv): 0.52 ns (above the point) and 0.25 ns
(below) with the latch at the second stage's width, 0.41 and 0.34 ns at twice it, 0.36 and 0.37 ns
at three times (kept). The bank delay bench on the kept schematic reads 0.29 ns from 100 uV to 1 uV
and decides at 0.1 LSB in 7.6 ns after the footer.

Drawn and extracted, the clocked points move further than in the schematic: at ss, -40 C
comparators 1, 8 and 15 sit +9.7, +8.5 and +22.1 mV above their static points with the latch 7.3 ns
after the footer, +6.4, +5.8 and +15.6 mV at 9.3 ns and +4.5, +4.3 and +11.7 mV at 11.3 ns (bisections
on the bank delay bench's extracted deck, static points from a 1 mV sweep). The first stage's
nodes hold 20 to 25 fF of wiring each once drawn, so at ss, -40 C it is still moving when the latch
closes. At ss, 85 C the extracted bank decides at 0.15 LSB in 5.5 ns after the footer and its
clocked points lie within 4.8 mV of the static ones (latch 7.3 ns after the footer). With the latch
at 9.4 ns the bank delay bench reads, drawn, at ss, -40 C: clocked points up to 15.3 mV from the
static ones, 9.7 ns at 0.1 LSB and 9.6 ns at 0.15 LSB after the footer, and a time constant of 0.38
ns (``signoff sim signoff/comparator_bank.toml bank_delay --corner ss`` on 23e6a01); at 85 C 3.3 mV,
7.0 and 6.2 ns (on a0c8e59).

The latch's delay was then set from the column at ss, -40 C (``signoff sim
signoff/frost_tally.toml column --corner ss --at temp=-40``, drawn bank extracted):

=============================================== ========== ========== =========== ==========
latch after the footer (ss, -40 C)              codes      read-back  code valid  gain code
                                                right      errors     (ns)
=============================================== ========== ========== =========== ==========
none (kept bank, CI run on bbc1ad7)             14         0          23.3        
7.3 ns (chain of 2 um devices)                  13         6          15.2        25
9.4 ns (chain of 2.3 um devices, kept)          15         0          15.8        25
=============================================== ========== ========== =========== ==========

With the latch at 7.3 ns counts 0, 1 and 5 read one off and count 15 read 14. At 9.4 ns only count
5 reads 4. The latch closes 9.4 ns after the footer at ss, -40 C, 11.1 ns at ss, 85 C, 8.2 ns at tt
and 7.4 ns at ff (phase generator block bench), and the code is valid 15.8 ns after the evaluate edge
at ss, -40 C. The other corners were run with the 7.3 ns latch: 16 codes at tt (16 at 85 C, 15 at -40 C,
16 with the aggressor), 16 at ss, 85 C, 11 at ff, 15 at sf and 16 at fs, every weight read back right
but at ss, -40 C.

The cause of the drawn bank's clocked offset was then measured on a cut-down copy of the bank delay
bench (static sweep and clocked bisection, 0.5 mV steps, ss, 1.71 V, -40 C, latch at 9.4 ns), with
one class of the extracted capacitors removed or moved to ground at a time. Clocked minus static
(mV):

============================================ ====== ====== ====== ====== ====== ======
variant                                      1      4      8      12     14     15
============================================ ====== ====== ====== ====== ====== ======
schematic                                    -0.25  -1.25  0.25   1.75   -0.25  -1.25
drawn                                        6.25   4.25   5.75   10.25  12.25  15.75
drawn, no capacitors                         -0.75  -0.75  0.25   1.25   -0.75  -0.25
drawn, phase buses to comparator nodes       5.25   3.25   4.25   9.25   10.25  13.25
moved to ground
drawn, line to phase buses moved to ground   5.75   4.25   5.25   10.25  12.25  15.75
drawn, every capacitor on out2 removed       2.25   1.25   2.75   6.75   7.75   10.75
drawn, every capacitor on s removed          1.25   0.25   1.25   3.75   3.75   5.75
drawn, every capacitor on s, p1, h removed   1.25   0.25   1.25   2.75   2.25   2.75
drawn, those on s, p1, h halved              3.25   2.25   2.75   5.75   5.75   7.75
============================================ ====== ====== ====== ====== ====== ======

No kick from a clock bus explains it: it is the load on the first stage's output s, about 25 fF in
every comparator (7.5 fF to the line, 6.6 fF to vss, 4.7 fF to p1, 3.2 fF to out2), and in
comparators 12 to 15 on p1 and h (p1 about 23 fF). At the static point s relaxes slowly through the
settle phase and still sits about 0.1 V high at the latch (comparator 15: 0.888 V against 0.783 V
without the capacitors), so out2 lies below the latch's trip point and the latch decides low. The s
track runs 67.6 um, the whole height of the slot, beside the line's gate track and the vss rail,
because the blocks that touch s lie on both sides of the island. The remedy is in the drawing: the
blocks that touch s beside the island, and the header and upper pfet beside the lower one.

That redraw was tried (rows from the bottom: foot, nout, ncopy, nfeedback, bow fingers, nstack,
nkeep, nsecond, neq, the island, then peq, psecond, pkeep, pupper, pfeedback, pcopy, pout; the s
track 0.15 um further from its neighbours; same size, DRC clean, LVS match). The s track fell from
67.6 to 58.7 um in the comparators with bow fingers and 17.0 um in the others, s from 21 to 15 fF
(comparator 1), 20 to 9 fF (8) and 25 to 20 fF (15), while out2, out3 and tb, now crossing the
slot, doubled (comparator 1: out2 13.5 to 31.5 fF). Clocked minus static fell to 0.25 to 6.25 mV
(worst from 15.75). The bank delay bench at ss, -40 C (``signoff sim signoff/comparator_bank.toml
bank_delay --corner ss --at temp=-40``) read 8.5 ns at 0.1 LSB and 8.2 ns at 0.15 LSB (9.8 and
9.7 before), but a latch time constant of 0.58 ns against 0.37 ns, past the 0.5 ns that calibration's
metastability needs (R37), from the doubled load on out2 and out3. The column at ss, -40 C still
read count 5 as 4 (15 codes, every weight right, code valid 16.1 ns), so the drawn offset is not
the cause of that miss, and the redraw was not kept. Variants with the latch beside the island
(out2 and out3 as before) left a worst offset of 9.25 mV.

Drawn against schematic in dc. The model bench's bank deck sweeps the drawn bank; the same deck
with the schematic bank in its place (neutral bow code, run outside CI with the benches of
9bd04bc) shows the drawn static points above the schematic's at every comparator, in mV:

=== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ====
    1    2    3    4    5    6    7    8    9    10   11   12   13   14   15
=== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ====
tt  +1.5 +2.9 +4.2 +8.0 +8.0 +1.1 +1.5 +2.7 +2.6 +3.8 +4.6 +5.3 +5.5 +6.1 +6.2
ss  +2.0 +3.2 +4.5 +9.3 +9.2 +2.3 +2.0 +3.5 +2.9 +3.7 +4.2 +4.3 +4.2 +4.6 +4.7
sf  +1.0 +2.0 +2.9 +6.3 +6.4 +1.1 +0.8 +1.7 +1.3 +1.7 +1.9 +2.0 +2.1 +2.2 +2.3
=== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ====

The layout draws no finger wider than 6 um, so a first-stage device wider than that becomes two
narrower ones (the extracted netlist: comparator 4's pfets at 3.23 um and nfets at 3.39 um,
comparator 5's at 3.955 and 3.215 um), and narrower devices switch elsewhere. Comparators 1 to 3
split only their nfets, 6 to 15 only their pfets; 4 and 5 are the only ones that split both, and
they sit about 5 mV above their neighbours' offset at ss, -40 C, where the calibrated LSB is about
11.6 mV. That places transition 5 about 0.4 LSB high, which fits count 5 reading 4 there in
the CI runs on 32ad89c and 8a73d77 and with the redraw above, while the clocked offset was shown
above not to be the cause.

The schematic now writes each first-stage and bow device wider than 6 um as the layout folds it,
m fingers of w/m with the kit's mult set to m, so that a device's mismatch is that of its whole
width; the layout reads the fingers back from it (the layout from the old sizes came out identical,
and LVS matches). With the old sizes this schematic put the neutral points 0.8 to 8.1 mV above
T(i) at tt, as the drawn bank had. ``python3 tools/bank_study.py fit`` then fitted the pfet widths
alone to T(i) at tt (the nfets keep their widths and areas), within 0.06 mV, in three rounds: from
3.43, 4.26, 5.28, 6.46, 7.91, 9.50, 11.42, 13.72, 16.56, 20.32, 25.02, 31.16, 39.08, 49.40, 63.03 um
to 3.34, 4.06, 4.93, 5.95, 6.87, 9.36, 11.17, 13.12, 15.87, 18.79, 23.25, 28.76, 35.38, 44.23, 55.84
um (comparator 4's pfets are now one finger each). The drawn bank's extracted netlist, swept the
same way, lies within 0.06 mV of T(i) at tt. On 15c9312 (``signoff sim`` outside CI, ss): the
column at ss, -40 C converted each of the 16 codes once and right, though count 5 still sat on its
threshold (R46), read every weight back and was valid 16.6 ns after the edge (16.8 before), offset,
gain and bow codes 38, 26 and 6; at ss, 85 C all 16 codes, valid at 11.2 ns; the bank delay bench
reads 9.71 and 6.15 ns at 0.15 LSB at -40 and 85 C (9.6 and 6.2 before), a latch time constant of
0.377 ns and clocked minus static up to 14.75 mV (15.25 before); the drawn bank is 15,791 um2
(16,031 before). Two linearity samples at ss read a worst DNL of 0.44 and 0.49 LSB: the
schematic's new parameters draw other mismatch numbers, so these are other samples, not a pairing
with the old ones.

Mismatch. ``make bank-mismatch`` (30 seeds, schematic, ideal two-point calibration on comparators 2
and 14), the kept bank (run with the tool and the bank of commit 1489e5e) and the revised bank:

=========== ============================================================================ =========
bank        sigma of switching points 1 to 15 at tt (mV)                                 ideal DNL
                                                                                         tt / ss
=========== ============================================================================ =========
kept        1.51 1.63 1.78 2.06 2.16 1.82 1.62 2.01 2.00 2.06 2.12 2.58 1.90 1.84 1.36   0.337 /
                                                                                         0.957
revised     1.92 1.54 2.01 1.68 1.89 1.84 1.76 2.08 1.90 1.98 2.04 2.30 1.74 1.97 1.81   0.289 /
                                                                                         0.902
=========== ============================================================================ =========

The revision adds devices ahead of the first stage in the netlist, so the same seeds draw other
numbers for every device and the two columns are two samples of the same spread, not a pairing.
The sigma of an estimate from 30 samples is itself uncertain by about 13%. Three switching points
rose by more than 10% (comparators 1, 3 and 15, by 27%, 13% and 33%) and six fell by more than
10%; the largest sigma fell from 2.58 to 2.30 mV and the worst ideal DNL from 0.337 to 0.289 LSB at
tt. A paired comparison would need the latch added without moving the draws, which was not run.

Clocked against static over mismatch. ``make bank-clocked SEEDS=8`` on the kept bank (before the
revision; 30 seeds take about 2 CPU hours) printed each comparator's clocked and static points for
8 seeds: at ss the mean difference ran from +1.9 mV (comparator 1) to -8.2 mV (comparator 15), with
a sigma over the seeds of 0.2 to 0.5 mV, and the largest difference was 8.7 mV. The specification's
linearity bench sweeps the bank in DC; the clocked and static points do not agree within 0.2 mV
at ss, on either bank, and the linearity bench was not made clocked. The revised bank was not run
with ``make bank-clocked``.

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

Review of the first circuit
---------------------------

The first column was read bench by bench from one run of the CI, and the bank was swept alone at
the corners and crossings. These cases changed the calibration, the bank and the benches.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R16
     - The bank's transfer bows: +0.82 and +1.09 LSB at T(1) and T(15) at ss, -0.36 and -0.57 at
       ff, after a fit anchored at T(8) and sloped by T(2) and T(14).
     - serious
     - Bow fingers on comparators 1 to 4 and 12 to 15, set from the bow code that the engine
       derives from its words (see the bank section above).
     - ``make bank-corners`` and ``make logic`` (measured curves of every corner and crossing);
       codes_after_calibration in the column bench at the five corners.
   * - R17
     - The alternating gain look read the bow as two opposite span errors (gain code 1 at ff,
       14 at ss).
     - serious
     - The span is decided on T(14) alone, with the comparator 2 word held in volts through the
       gain trials.
     - ``make logic``; gain_code printed by the column bench at every corner.
   * - R18
     - Code valid 24.4 ns at ss, -40 C, so the clocked switching points were not the static ones.
     - serious
     - Precharged decisions with a late footer and body-tied lower pfets (bank section above).
       Not closed: the drawn bank decides in 25.8 ns at 0.15 LSB (ss, -40 C).
     - bank_code_valid_time (comparator_bank configuration, drawn bank); code_valid_time in the
       column bench at ss, -40 and 85 C.
   * - R19
     - Sigma of each switching point 2.1 to 3.2 mV at tt and 2.5 to 4.1 mV at ss; worst DNL after
       an ideal two-point calibration 0.44 LSB at tt and 1.66 LSB at ss.
     - serious
     - Widths doubled (sigma 1.4 to 2.6 mV at tt, 1.7 to 2.7 mV at ss). Three recorded attempts
       (the mismatch table above) show that ss cannot reach 0.5 LSB within the line's capacitance.
     - ``make bank-mismatch``; dnl_after_calibration, 30 samples at tt and ss.
   * - R20
     - The switching points follow VDD by 0.30 to 0.79 V/V and the line by 0.41 to 0.59, so 30
       mV of rail moves them apart by up to 0.25 LSB at tt and 0.33 LSB at ss.
     - serious
     - No filter can remove 37 MHz at the rail node. The column bench converts every count with the
       rail in both states at the decision.
     - codes_under_aggressor at tt and ss.
   * - R21
     - The column draws about 18 pC from the shared rail within 0.5 ns of each evaluate edge.
     - minor
     - 20 pF of nfet gate decoupling (about 3000 um2). Slower plate drivers only delayed the charge
       by 0.1 to 0.2 ns, because a pfet dumps it once on, and were not kept; 40 pF of decoupling
       let the line miss its 0.05 LSB settling at 3 ns. The 30 mV goal is not met (about 100 to
       125 mV); the floor is near 5 ohm x 18 pC / 1.5 ns.
     - rail_ripple_mv printed by the column bench.
   * - R22
     - CI took 93 minutes on 8 cores, about 650 CPU minutes.
     - serious
     - Linearity as a trim search (R27); the column bench shortened and run with xtrtol = 7 and
       KLU (about 6 CPU minutes a plain run at ss, schematic bank).
     - The timed run in the README.
   * - R23
     - The offset word alone cannot split the bow and hold the mid-scale row.
     - serious
     - Bow fingers (R16); no pre-distortion of the ratio series.
     - As R16; midscale_error at every corner.
   * - R24
     - The gain half-step group switched on at cal_done diluted the offset charge.
     - serious
     - The half-step group is the last bit of the gain search and the quarter-step group goes on
       before the last offset pass, so nothing changes the line's capacitance after it.
     - ``make logic`` (protocol checks of every trial); midscale_error at every corner.
   * - R25
     - One rail state cannot be held through a calibration: the states at the decisions repeat
       every 20 cycles.
     - serious
     - The aggressor's phase is chosen so that the last offset trials meet one state and the first
       conversions of counts 0, 1, 14 and 15 the other; every count is converted a second time, in
       the other state. One calibration sees one sign of the rail offset only; a second one through
       recal was not added.
     - codes_under_aggressor at tt and ss.
   * - R26
     - The bank's delay row at half an LSB passes a bank that fails in the column.
     - serious
     - bank_delay prints the delay at 0.1, 0.15, 0.25 and 0.5 LSB and is judged at 0.15.
     - bank_code_valid_time.
   * - R27
     - 60 transistor transients of the calibrated line cannot fit the CPU budget.
     - serious
     - The linearity bench is a trim search: the bank's switching points from DC sweeps with the
       sample's mismatch (schematic bank; its drawn netlist adds capacitance only, which a DC sweep
       does not see), the line's constants from a short transient, the engine in Icarus, and the
       16 levels at the chosen trims from another short transient.
     - dnl_after_calibration and its stretch rows; CPU minutes in the run times below.

Review of the drawn bank
------------------------

The column with the drawn bank was read from one CI run and from the line bench with pre, foot and
drive saved beside the line. These cases led to the quantizer revision above.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R28
     - The line jumps toward mid-scale when pre falls, by up to 1.5 LSB at gain code 0, as the
       bank's gates load it with about 8 Cu once header and footer conduct.
     - serious
     - Measured as a figure of its own. Keepers now set the first stage's inner nodes while the line
       settles, which halves the jump at pre's fall; the bank's whole load is unchanged, since the
       bow fingers are still on the line.
     - Line bench: bank_load_cu and line_kick_max_lsb at tt and ff, before and after (quantizer
       revision above). Not run on the revised bank at ss.
   * - R29
     - Nothing regenerates: comparators at 0.15 LSB decide in 22.4 ns at ss, -40 C, alone, and 23.3
       ns in the column.
     - serious
     - A latch behind the second stage (a forward copy at three times its width on its own footer,
       a feedback copy switched by latch), closed by a phase 9.4 ns after the footer at ss, -40 C.
     - bank_code_valid_time and code_valid_time in CI; the attempt table above.
   * - R30
     - The line at gain code 0 holds about 51 Cu at ff where the span needs about 45.
     - serious
     - Not fixed: the bow trim was not moved off the line and the gain groups' junctions were not
       changed. lsb_gain0_mv at ff reads 36.4 mV against 42.
     - Line bench at ff; codes_after_calibration at ff, pending.
   * - R31
     - The DNL row at ss is out of reach for this bank.
     - serious
     - The row stays pending with the records of its three attempts (doc/attempts).
     - dnl_after_calibration at tt and ss in CI; ``make bank-mismatch`` before and after the
       revision (above).
   * - R32
     - The model's line is not additive, because the bank's gate charge depends on the level and
       appears when header and footer conduct.
     - serious
     - Not done in this revision: the model keeps its six line constants and the table of switching
       points, now of the latched bank's static points.
     - model_agreement at the five corners in CI, pending.
   * - R33
     - The mid-scale figure is read on a staircase of twelfths of an LSB, so 0.042 LSB is its
       floor.
     - minor
     - Stated in the datasheet. The staircase now runs from 3/12 to 9/12 of an LSB, which decides
       the row either way, for a shorter column bench.
     - midscale_error in CI.
   * - R34
     - The column's own rail ripple is three to four times the specified aggressor.
     - minor
     - Stated in the datasheet with the decoupling it assumes (20 pF of nfet gate); the design
       goal of 30 mV stays open.
     - rail_ripple_mv in the column bench.
   * - R35
     - Header and footer on from the evaluate edge with the equalizer closed draw about 1 mA for 4
       ns and bias the decision at ss.
     - serious
     - Not adopted: header and footer still switch when pre falls. The keepers run only while the
       line settles, after it has left ground, and the equalizer opens 2.8 ns after pre at ss.
     - Bank current per variant in the attempt table; supply_power in CI.
   * - R36
     - A latch's offset is invisible to the DC benches that make the mismatch figures.
     - serious
     - The latch sits behind the second stage. ``make bank-clocked`` prints the clocked and static
       points side by side; they differ by up to 8.7 mV at ss on the kept bank (8 seeds), so they
       do not agree within 0.2 mV, and the linearity bench stays static. Drawn, the latched bank's
       clocked points lie up to 15.75 mV above the static ones at ss, -40 C; the cause was measured
       to the wiring load on each first stage's output (review of the drawn bank), and a redraw
       that cut it to 6.25 mV was not kept, as it raised the latch's time constant to 0.58 ns.
     - ``make bank-clocked`` (kept bank, 8 seeds); ``make bank-mismatch`` before and after.
   * - R37
     - Calibration meets zero overdrive; one late decision could reach several flops of cal_fsm
       and leave a word that is neither outcome.
     - serious
     - cal_fsm registers each trial's decision in one flop and selects both stored outcomes from
       it; the latch's time constant at ss, -40 C is 0.36 ns in the schematic and 0.38 ns drawn
       (bank delay bench, 100 uV to 1 uV).
     - Engine testbench case with code_d moved inside the setup window (200 trials, no mixed word);
       the stock flow with code_d reaching one flop; latch_tau_ns in bank_delay.
   * - R38
     - 0.26 mW is left under the power row, and every new phase and device draws current.
     - serious
     - Each variant's bank current is in the attempt table; the bank's mean current at tt rose
       from 163 to about 245 uA.
     - supply_power in CI.
   * - R39
     - The latch moves the decision 15 to 18 ns earlier in the aggressor's period, and a
       single-ended latch rejects nothing of the rail while it regenerates.
     - minor
     - The aggressor's phase is now worked out at the latch, 11.9 ns after the clock's fall at tt
       and 13.6 ns at ss, -40 C (phase generator block bench). With the old phase the last offset
       trials met both rail states at ss. The new phase puts the last offset trials in one state
       and the first conversions of counts 0, 1, 14 and 15 in the other at both corners, each at
       least 1.8 ns from an edge, and puts an aggressor edge within 2 ns after the latch is
       enabled at counts 8 and 10 (tt) and 5 and 11 (ss), in both of their conversions, and at
       some mid-scale steps and read-backs (benches/stimulus.py prints the table). The CI run on
       32ad89c converted every count at tt; at ss count 0 read 1 once and three weights read back
       one high, in the rail state that calibration did not meet (R25), besides count 5.
     - codes_under_aggressor at tt and ss in CI.
   * - R46
     - Code 5 was 0.55 LSB wide at ss, -40 C: only comparator 5 folded both its pfets and nfets,
       which set its drift from tt.
     - serious
     - Comparator 5 folds as comparator 6 does.
     - Bank dc bench steps; codes_after_calibration, every count twice.
   * - R47
     - At ss, -40 C count 15 read 14 after a power-up calibration ended at bow code 5.
     - serious
     - Open: ties move the bow code, and the bow fingers pull the ends unequally.
     - codes_at_tie_words; held_bow5_count15.

Run times
---------

Minutes of each bench in the CI run on 32ad89c, read from its run folders (each run's start and end,
one thread a run, eight runs at a time on this 8-core machine, so a little above the CPU time):

================ ====== ======= ===================================================================
bench            runs   minutes note
================ ====== ======= ===================================================================
column           9      115.4   3.0 us plain, 3.8 us with the aggressor; ss at -40 C runs twice, as
                                the corner and as code_valid_time's point
linearity        60     65.2    about a minute a sample: two dc decks of the schematic bank, two
                                line transients, the engine in Icarus
model            5      19.2    the bank at two bow codes, two line transients
bank_delay       2      17.3    ss at -40 and 85 C, drawn bank
power            1      8.0     1.76 us at tt
flow             1      8.9     the stock flow on 2 threads, wall time
================ ====== ======= ===================================================================

The run took 240.9 CPU minutes in all (``time``, user plus system), against 270.1 on 8b9ea21.
What changed since, in order of the minutes saved: the model bench sweeps the bank at two bow
codes where it swept sixteen (about 3 GB a run; the kernel killed its run at tt on 8b9ea21); the mid-scale staircase has seven steps where it had thirteen, which decide the 0.25 LSB
row either way (six slots, 300 ns, less in every column run); the bank's dc decks run on KLU, and
the second dc deck of a linearity sample proves its mismatch with a seven-point fingerprint in
place of a repeated 385-point sweep, with fine windows of 1.1 mV on the same 0.1 mV grid; the
bank delay bench runs on KLU (the drawn bank's 2,775 capacitors); and the flow holds met1 back in
global routing (detailed routing 565 against 711 CPU seconds). Device bypass, which took another
15% off the column, was tried and dropped (failure notes): the run on d7d607a, with it in the bank's
dc decks and the bank delay bench only, took 207.1 CPU minutes, its bank delay bench 10.2 minutes
and its linearity samples 56.2. The column's runs took 105.0 minutes there with the same decks, so
the machine's speed varies by about 10% between runs.

The CI run on 15c9312 (the bank sized on its drawn fingers; the linearity and model benches load
the bank once a sample; the model bench reads the first level at 14 ns) took 370.2 CPU minutes
(365.0 user plus 5.2 system) and 64.3 minutes on 8 cores:

================ ====== ======= ===================================================================
bench            runs   minutes note
================ ====== ======= ===================================================================
column           9      166.5   115.4 on 32ad89c
linearity        60     108.5   65.2
model            5      34.8    19.2
bank_delay       2      31.4    17.3; a run on the old bank (9bd04bc), stopped after 10.5 minutes,
                                had done 121 and 94 of its 202 analyses, as slow
power            1      11.0    8.0
flow             1      10.5    8.9, wall time on 2 threads
================ ====== ======= ===================================================================

Every bench ran 1.2 to 1.8 times longer than on 32ad89c, the unchanged flow and power bench too, so
this machine was slower on this day, and the budget's figure moves with it. On this machine a
deck's CPU time scattered by up to a factor of two between runs in a row (the linearity bank deck's
load, ten runs: 3.9 to 9.0 s), so only counts that do not depend on the machine separate small
changes. Tried here, each on one bench at one corner:

- One load of the bank a linearity sample (the trim search keeps ngspice open for the final code's
  sweeps, and the fingerprint deck is gone): the same points and figures for two samples at tt and
  two at ss, and 7,038 Newton iterations for the neutral deck at tt where it was 7,772 with the
  fingerprint. Two samples at tt in a row took 150 against 138 CPU s with the old code, within the
  scatter; kept, as it does less work, though the CI run shows no saving (linearity 1.7 times the
  old minutes where the column took 1.4 times).
- Two fine windows a comparator (0.4 mV, then 0.1 mV steps): the same points, but 9,391 Newton
  iterations against 7,038; not kept.
- The column's largest time step at 1 ns in place of 0.5 ns (tt): 16,432 time points against
  16,513 (13,375 accepted and 3,057 rejected, against 14,027 and 2,486), and the engine chose gain
  code 6 in place of 5; not kept. With no largest step the runs at tt and ss had not finished when
  the ones with 0.5 ns had.
- The model bench's bank sweeps on the schematic (as the linearity bench does): at sf, -40 C the
  schematic's neutral deck took as long as the drawn one (234 CPU s), and before the bank was written
  as drawn the two differed by up to 9.3 mV; not kept.

The CI run on 591c528 (comparator 5 refolded; every count converted twice in every column run, and
the code-valid row's cold point read from the ss corner's own run; both configurations without the
kit's hspice compatibility mode) took 443.0 CPU minutes (436.9 user plus 6.2 system) and 70.6
minutes on 8 cores, against the measured budget of 428.9, which it misses. Minutes of each bench,
from the first to the last file written in each run folder:

================ ====== ======= ===================================================================
bench            runs   minutes note
================ ====== ======= ===================================================================
column           8      200.3   166.5 for nine on 15c9312; 3.8 us in every run, where the plain
                                runs were 3.0 us
linearity        60     153.6   108.5; the bench did not change
model            5      32.1    34.8; sf stopped after 10.0 minutes with no value
bank_delay       2      20.8    31.4
power            1      12.6    11.0
flow             1      12.4    10.5, wall time on 2 threads
================ ====== ======= ===================================================================

The second conversions lengthen each plain column run by 16 slots, about a quarter, and are paid for
by the column run dropped with the code-valid row's cold point and by the bank delay bench without
the compatibility mode. The linearity bench, unchanged, ran 1.4 times its minutes on 15c9312, where
the unchanged power bench and flow ran 1.15 and 1.2 times theirs; one tt sample alone took 1.75 CPU
minutes with this bank and 1.62 with the bank of 15c9312. Tried here, each on one bench at one
corner:

- ngspice without the compatibility mode (``[spice] init``): the bank delay bench at ss, -40 C took
  11.6 against 18.8 CPU minutes (code valid 9.68 against 9.70 ns), the bank dc bench a seventh of
  its time with the same points, and the column at tt the same figures in 25.8 against 25.4 CPU
  minutes; kept.
- The linearity line deck with trtol restored to 7 or 3, as the column deck does: tt sample 1 ran in
  1.0 against 1.75 CPU minutes at 7 but stopped on a level still moving 0.040 LSB in its last ns, and
  at 3 read a worst INL of 0.49 against 0.64 LSB, and ss sample 26 stopped at both; not kept.

The CI run on ba04749 (every count converted once more at the tie words in the plain column runs,
the held bench) took 218.5 CPU minutes (214.3 user plus 4.2 system) and 35.9 minutes on 8 cores.
Minutes of each bench, from the writing of each run's deck or command file to its log's last line:

================ ====== ======= ===================================================================
bench            runs   minutes note
================ ====== ======= ===================================================================
column           8      113.5   plain runs 13.3 to 17.5 with the 16 tie slots (4.6 us), aggressor
                                runs 11.7 and 12.2 without them (3.8 us)
column_held      1      2.7     0.57 us at ss
linearity        60     56.0    153.6 on 591c528; the bench did not change
model            5      15.6    32.1; sf stopped after 5.0 minutes with no value
bank_delay       2      8.5     20.8
power            1      6.9     12.6
flow             1      8.2     12.4, wall time on 2 threads
================ ====== ======= ===================================================================

The machine ran faster on this day: the unchanged linearity bench took 0.36 of its minutes on
591c528 and the unchanged power bench 0.55. The tie slots lengthen each plain column run by about a
fifth and the held bench adds 2.7 minutes, and no saving pays for them; at the speed of the day of
591c528 this run would have taken about 480 CPU minutes.
