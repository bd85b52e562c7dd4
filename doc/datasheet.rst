frost-tally datasheet
=====================

frost-tally is one charge-domain compute-in-memory column for SKY130 (sky130A, nfet_01v8, pfet_01v8,
cap_mim_m3_1). In every 50 ns clock cycle it counts the products x(i) AND w(i) of 15 rows and returns
the count as a 4-bit code. The line is reset while clk is high; when clk falls, each product drives
the bottom plate of one MIM unit to VDD, and the charge shared on the column line sets its level,

    V(k) = VDD (k Cu + C_hi) / C_tot

which 15 stacked threshold-inverter comparators quantize directly, with no ladder and no sample and
hold. The encoder output is registered on the rising edge of clk. An offset DAC and a gain DAC on
the same line trim the mid-scale level and the span to the comparators' switching points, which
drift with process, supply and temperature. The calibration engine (cal_fsm) sets both words on
enable or on request.

::

   x[14:0], force, half -> row drivers -> 16 cells (6T + 2 TG + MIM unit) --+
   wl[15:0], wdata, wen -> write drivers -> bit lines                      |
   offset[6:0] -> offset DAC (0.15 LSB step) ------------------------------+
   gain[4:0] -> gain DAC (split groups, floating when off, half, quarter) -+ column line
   bias array, reset switch -----------------------------------------------+
   column line -> 15 stacked TIQ comparators (precharge, footers, keepers, latches, bow fingers)
               -> multiplexer encoder -> register -> q[3:0]
                                     +-> cal_fsm: offset, gain, bow
   clk, en -> phase generator -> rst, drive, settle, foot, pre, latch

Comparator
----------

Each comparator keeps the specification's technique: two inverter stages of stacked transistor
pairs, the first one's switching point set by its pfet-to-nfet width ratio. Behind the second stage
a latch (a forward copy of the second stage at three times its width and a feedback copy switched
by its own header and footer) turns the second stage's output into a decision a fixed time after
the first stage is powered. A cycle runs in these phases, all from the phase generator:

========== ===================================== ===========================================
phase      when (ss, 1.71 V, -40 C)              what it does
========== ===================================== ===========================================
rst        clk high                              line at ground, every stage unpowered
settle     evaluate edge to 5.8 ns               keepers hold the first stage's inner nodes
                                                 at the rails while the line settles
foot, pre  from 5.8 ns to the rising edge        header and footer power the first stage
eq         until 2.8 ns after pre falls          s held at the second stage's switching point
latch      9.4 ns after foot to the rising edge  the feedback copy closes the latch
========== ===================================== ===========================================

Each first-stage device is drawn in fingers of at most 6 um, and the schematic gives their count.
The split sets how a switching point drifts away from tt, where the widths are fitted, so
comparator 5 is folded as comparator 6 (two pfet fingers, one nfet finger): folded both ways it
left code 5 0.55 LSB wide at ss, -40 C.

The latch's delay after foot is 8.2 ns at tt and 7.4 ns at ff, from a long-channel chain in the
phase generator. The equalizer's release (eq) is made inside the bank from pre. The latch's
switching point is the second stage's, and its own offset is divided by the gain of both stages
ahead of it, so the latched switching points stay within a few millivolts of the static ones (see
the design review for the figures).

Ports
-----

============== ========= =====================================================================
port           direction description
============== ========= =====================================================================
vdd, vss       supply    1.71 to 1.89 V
clk            input     20 MHz; high is reset, low is evaluate
en             input     low holds the column in reset with the footers off
x[14:0]        input     inputs, stable from before the falling edge until the rising edge
wl[15:0]       input     one-hot word lines, used while the column is in reset; a word line acts only while wen is high
wdata, wen     input     write data and write enable
cal            input     from cal_fsm: forces products during calibration
force[14:0]    input     from cal_fsm: forced products
half           input     from cal_fsm: the half unit of the sixteenth row
o[6:0], ohalf  input     offset word and its half-step element
g[4:0], ghalf  input     gain word and its half-step group
gquarter       input     the gain DAC's quarter-step group
bow[3:0]       input     bow code of the end comparators' fingers, neutral 3
b[3:0]         output    encoder output (code_d of cal_fsm), valid at the end of evaluate
q[3:0]         output    registered code, valid after the rising edge
line           analog    the column line, for test access only
============== ========= =====================================================================

The calibration engine cal_fsm (rtl/cal_fsm.sv) drives the column's trim and calibration inputs.

============================= ========= ==========================================================
port                          direction description
============================= ========= ==========================================================
clk                           input     the column's clock; the code is sampled on its rising edge
rst_n                         input     asynchronous reset, active low
en, recal                     input     a rising en, or recal high for one cycle, starts a calibration
code_d[3:0]                   input     the encoder's code, valid 20 ns after the falling edge
cal, force_rows[14:0], half   output    to cal, force[14:0] and half of the column
offset[6:0], offset_half      output    offset word and its half-step element
gain[4:0], gain_half          output    gain word and its half-step group
gain_quarter, bow[3:0]        output    quarter-step group and bow code
cal_done                      output    high from the end of a calibration until the next starts
============================= ========= ==========================================================

Trims
-----

=========== ===================================================== =====================================
trim        element                                               range at tt
=========== ===================================================== =====================================
offset      7 bits of 0.15 Cu x 2^j, plus 0.075 Cu after cal_done mid-scale at VDD/2 near word 92
gain        5 binary groups of 3.9 Cu x 2^j, a half and a quarter   line 48.9 Cu (code 0) to 172 Cu (code 31)
bow         4 binary nfet fingers on comparators 1-4 and 12-15    code 0 to 15, neutral 3
bias        0.5 Cu driven to VDD, 0.5 Cu held at ground           fixed
=========== ===================================================== =====================================

A gain group that is on takes one part to VDD and holds the other at ground; a group that is off
floats both plates, released when the reset ends and before any plate is driven. The grounded part is
5.7% larger than the driven one, which keeps mid-scale still as groups switch.

Calibration
-----------

On a rising en, or on recal, cal_fsm runs 20 conversions and raises cal_done 21 cycles after en.
Each pass is a binary search of one word, one trial a cycle, with forced products and the half
unit on the line.

=========== ====== ========================== ================= ======================================
pass        trials line                       bit kept when     word
=========== ====== ========================== ================= ======================================
anchor      7      1 product + half unit      code below 2      offset, at gain code 16, so that level
                                                                1.5 sits at T(2)
span        6      13 products + half unit    code 14 or more   gain and its half-step group; each
                                                                trial's offset word is the anchor word
                                                                scaled about word 132 to the trial's
                                                                line capacitance, held within 0 to 127
mid-scale   7      7 products + half unit     code below 8      offset, at the final gain with the
                                                                quarter-step group on
=========== ====== ========================== ================= ======================================

With cal_done the offset half-step element turns on and the bow code is set: three quarters of the
difference between the anchor word scaled to the final gain and the mid-scale word, rounded, added
to the neutral code 3 and held within 0 to 15. An unknown code never reaches a stored bit.

The code is sampled on the rising edge of clk and is valid only 20 ns after the falling edge. Both
outcomes of every trial (the next offset word, the rescaled word and the bow code) are therefore
worked out from the registered words during the cycle and stored in pairs on the rising edge, where
the trial's decision is taken by one flop alone. Every word is then selected from its pair by that
flop while clk is high, so a late or undecided code can move the whole set of words to one outcome or
the other, never to a mix. Calibration meets zero overdrive on every pass, and at ss, -40 C the
latch's time constant is about 0.3 ns (bank delay bench), so a decision left open at the rising
edge needs the latch to stay within about 6 uV of its trip point for the 6 ns from its closing to
the edge.

Comparator drift and design notes
---------------------------------

The drift of the bank's switching points, the pfet length study and the trim and Cu choices are in the
design review, with the runs that made them. In short: T(8) moves from -6.3 LSB (sf, -40 C) to +5.0
LSB (fs, 85 C) about VDD/2 and the span from 0.49x to 1.55x of nominal (``make drift``, schematic),
pfets are 0.15 um long, and Cu is 248.6 fF.

Column model
------------

model/column_model.sv is a real-number SystemVerilog model of the column for records too long for
transistors. With charges and capacitances in units of one cell (Cu), the line settles in evaluate
to

    V = VDD (k + Q_hi + Q_half h + Q_off(o) + Q_gain(g)) / (C_line + C_gain(g))

for k products, and comparator j decides V > T(b, j), its static switching point at bow code b.
The bank's code is valid 20 ns after the falling edge of clk and clears 2 ns after the rising edge,
the multiplexer encoder follows the thermometer code, and the register takes it on the rising edge.

==================================== ========================================================
parameter                            source
==================================== ========================================================
vdd                                  the corner
switching_point_B_J                  the bank, one DC sweep at every bow code B
line_capacitance                     line at gain code 0, bank and wiring included
gain_capacitance_J, _half, _quarter  one gain code's capacitance times the group's weight
high_charge                          charge driven high at count 0 (bias array, gain groups)
half_charge                          the calibration half unit
offset_charge_J, offset_half_charge  one offset code's charge times the element's weight
gain_charge_J, _half, _quarter       one gain code's charge times the group's weight
==================================== ========================================================

The model bench (``signoff sim signoff/frost_tally.toml model``) fits the six line constants to 41
levels of the line with the extracted bank and encoder on it (16 counts at the mid trims, an offset
staircase and a gain staircase), writes the model file into its run folder, calibrates the model
with cal_fsm in Icarus, and compares the model's transitions with the transistors' at the trims
that the model chose. In CI it sweeps the bank at the two bow codes that the engine uses, the
neutral code while it searches and the final one, and runs the engine again with the final code's
points, which must leave its trims unchanged; ``make model-params`` sweeps all 16 codes. The engine's testbench runs around the same model with the parameter files
of the five corners and six crossings in model/params, which ``make model-params`` writes from the
model bench. The committed files were written on commit 7365d27, before the model bench's line
deck moved to the KLU solver. That move changed the model bench's transition error by at most 0.015
LSB (0.118 to 0.105 LSB at tt), and the records below use the same parameters.

Results
-------

Every figure below comes from one run of ``.ci/run`` (``make test``: pytest, then ``signoff run`` on
both configurations) in a fresh clone with an empty HOME, on commit ba04749. The source says what
was simulated: "extracted" for benches with the drawn bank's extracted netlist (every other block a
schematic with estimated wire loads), "schematic" for the linearity bench, whose DC sweeps take the
bank's schematic, written device by device as the layout draws it (the drawn bank's points at tt
lie within 0.06 mV of it), "model" for the column model and "flow" for the stock OpenROAD flow.
Corners are tt
(1.8 V, 27 C), ss (1.71 V, -40 C), ff (1.89 V, 85 C), sf (1.71 V, -40 C) and fs (1.71 V, 85 C).

================================= ======== ====== ====== ===== ===== ===== ========= =======
row                               limit    tt     ss     ff    sf    fs    source    status
================================= ======== ====== ====== ===== ===== ===== ========= =======
codes right, typical              16       16                              extracted met
(function_typical)
codes right after calibration     16       16     16 [1] 12    16    16    extracted pending
(codes_after_calibration)
codes right at the tie words      16       16     15     10    16    16    extracted pending
(codes_at_tie_words)
count 15 at the held bow-5 words  14              14                       extracted met
(held_bow5_count15)
weights read back wrong           0        0      0      0     0     0     extracted met
(memory_readback)
mid-scale threshold error,        0.25 LSB 0.042  0.042  0.042 0.042 0.042 extracted met
clocked (midscale_error)
cycles from enable                24       21     21     21    21    21    extracted met
(calibration_cycles)
codes right with the rail         16       16     14                       extracted pending
aggressor (codes_under_aggressor)
code valid after the evaluate     20 ns           16.6 /                   extracted met
edge, ss at -40 / 85 C                            12.7
(code_valid_time,
code_valid_time_hot)
bank alone at 0.15 LSB, ss at     20 ns           9.7 /                    extracted met
-40 / 85 C (bank_code_valid_time)                 6.2
worst DNL after calibration, 30   0.5 LSB  0.44   1.01                     schematic pending
samples (dnl_after_calibration)
worst DNL before calibration,     0.5 LSB  0.35   0.91                     schematic printed
stretch
worst INL after calibration,      0.2 LSB  0.72   1.28                     schematic printed
stretch
supply power, random patterns     1.1 mW   0.960                           extracted met
(supply_power)
disabled bank current, stretch    1 uA                   0.17              extracted printed
(ff at 85 C)
model against transistors         0.1 LSB  0.101  0.220  0.277 none  0.165 model,    pending
(model_agreement)                                                          extracted
engine testbench failures         0        0                               Icarus,   met
(logic_bench)                                                              model
engine outputs unknown after      0        0                               Icarus    met
reset (logic_reset)
route violations (flow_route)     0        0                               flow      met
setup / hold slack, slow corner   0 ns     2.56 /                          flow      met
(flow_setup_slow, flow_hold_slow)          0.35
setup / hold slack, fast corner   0 ns     4.08 /                          flow      met
(flow_setup_fast, flow_hold_fast)          0.077
bank DRC errors, LVS              0, match 0,                              drawn     met
                                           match
================================= ======== ====== ====== ===== ===== ===== ========= =======

[1] At ss, -40 C count 15 reads 14 when calibration ends at bow code 5, as it did after a
power-up (offset 39, gain 26 with the half-step group off); the column bench's own calibration
there ends at offset 38, gain 26 and bow code 6, with every count right.

The column bench converts every count twice in each run, in different patterns and after
different counts, and a count is right only when both conversions are. Its plain runs then convert
every count once more at the words of a second engine in the bench, which takes the same codes but
decides its last span trial and its last mid-scale trial the other way (the tie words): at ss that
engine ends at bow code 5 and count 0 reads 1, at sf and fs two bow codes lower than the column's
with every count right, and at ff 10 codes are right. The held bench (column_held) holds the words
of the power-up case with every weight 1 and converts count 15 after count 14. The cause and the
attempts are in the failure notes (Count 15 on its threshold at ss, -40 C after a power-up
calibration). The model bench reads a
phase's first level 14 ns after the evaluate edge, after the latch at every corner; at sf a level
still moved 0.054 LSB in the ns before, and the bench gave no value there. The mid-scale figure at
ff is read where the column converts 12 codes of 16. With the rail aggressor at ss count 0 reads 1
in both conversions and count 1 reads 2 in its second. Beside the rows: the latch closes 9.4 ns
after the footer at ss, -40 C, the bank decides at 0.1 LSB in 9.8 ns after the footer there, and
the latch's time constant is 0.380 ns (overdrives from 100 uV to 1 uV below the clocked point); its
clocked switching points lie up to 14.75 mV above the static ones. The line bench (run on 8b9ea21)
reads a bank load appearing at pre's fall of 4.2 Cu at tt and 5.0 Cu at ff, and lsb_gain0_mv of
36.4 mV at ff. The rail aggressor is phased at the latch's decision, with an edge within 2 ns after
the latch at counts 8 and 10 (tt) and 5 and 11 (ss).

The mid-scale threshold error is read clocked, after calibration, by stepping a bench capacitor of a
quarter unit across the mid-scale level in twelfths of an LSB, so 0.042 LSB (half a step) is the
smallest figure the bench can print: a reading of 0.042 LSB means an error within 0.083 LSB. The
staircase runs from 3/12 to 9/12 of an LSB above the 7-count level, which decides the 0.25 LSB
row either way; a threshold outside it reads 0.5 LSB.

The column's own supply ripple (rail_ripple_mv, printed by the column bench and not a row) is
about 105 mV peak to peak at tt and 141 mV at ss on the rail that the bench feeds through 5 ohm,
with 20 pF of nfet-gate decoupling inside the column and none outside it. It comes from the line's
charge, about 18 pC a cycle drawn within 0.5 ns of the evaluate edge, and is three to four times the
specified 30 mV aggressor; a system that shares the rail with the CPU must decouple it beside the
column.

The flow rows run once, with the slow (ss, 100 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) Liberty
of sky130hd and a 5% derate, one corner a timing session; they stand in the tt column. Each of the
four planted faults (a missing contact in the bank's layout, swapped encoder inputs, the engine's
mid-scale decision on the wrong side and an undersized offset DAC element) is caught. Every
pending row is listed with its reason in signoff/pending and its attempts in the design review.
The engine testbench lists 26 known misses: drift points beyond the trims' reach and the corner
models of ss, ff, sf and fs at -40 C, 1.71 V, whose calibration leaves codes wrong.

Records on the model
--------------------

These records are too long for CI and run on the column model, with the parameters that the model
bench measured. Their misses are listed with the rest. They were made with the parameter files of
the bank before the latch; ``make model-params``, ``make model-drift`` and ``make model-random``
were not run again on the latched bank, and the engine testbench (``make logic``) still runs on the
committed parameter files of that bank.

=================== ======================================= =======================================
record              what runs                               result (model, ``make`` on 1de7a1b)
=================== ======================================= =======================================
temperature sweep   tt, calibrated at -40 C, then steps to  before each recal 1 to 12 of 16 codes
(make model-drift)  -15, 10, 27, 35, 60 and 85 C and back   right; after it 16 of 16 at all 12
                    down to -40 C, a recal at each step     steps, 21 cycles, worst transition 0.12
                                                            to 0.43 LSB from its ideal place
random patterns     1,000,000 cycles of random products and wrong codes: tt 0, ss 390,275, ff 14,
(make model-random) weights after calibration, at each      sf 164,586, fs 0; at ss, ff and sf the
                    corner                                  model's calibration leaves 14, 12 and
                                                            15 codes right, as the column does
=================== ======================================= =======================================

Plots
-----

``make plots`` draws these from the printed values of a sign-off run and of the drift record
(tools/plots.py). The levels and thresholds, the DNL distribution and the layout were drawn from
the CI run on ba04749. The drift plot is from the drift record made with the CI run on 85db0a0,
before the latch; the drift record was not run again.

.. image:: plots/levels_thresholds.png

The 16 levels of the line against the 15 switching points at the trims that calibration chose, at
tt, ss and ff (model bench, transistor levels and the extracted bank's points).

.. image:: plots/dnl_distribution.png

Worst DNL after calibration of each of the 30 mismatch samples at tt and ss (linearity bench).

.. image:: plots/drift.png

Switching points at the neutral bow code from -40 to 85 C at tt (model bench at each temperature,
``make model-drift``).

.. image:: plots/bank_layout.png

The drawn comparator bank with its latches and keepers (layout/comparator_bank.py, about 182 x 88
um). Every bench that names
the bank simulates its extracted netlist; the other blocks are schematics with estimated wire
loads.
