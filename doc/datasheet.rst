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

Ports
-----

============== ========= =====================================================================
port           direction description
============== ========= =====================================================================
vdd, vss       supply    1.71 to 1.89 V
clk            input     20 MHz; high is reset, low is evaluate
en             input     low holds the column in reset with the footers off
x[14:0]        input     inputs, stable from before the falling edge until the rising edge
wl[15:0]       input     one-hot word lines, used while the column is in reset
wdata, wen     input     write data and write enable
cal            input     from cal_fsm: forces products during calibration
force[14:0]    input     from cal_fsm: forced products
half           input     from cal_fsm: the half unit of the sixteenth row
o[6:0], ohalf  input     offset word and its half-step element
g[4:0], ghalf  input     gain word and its half-step group
b[3:0]         output    encoder output (code_d of cal_fsm), valid at the end of evaluate
q[3:0]         output    registered code, valid after the rising edge
line           analog    the column line, for test access only
============== ========= =====================================================================

cal_fsm (rtl/cal_fsm.sv) has the ports clk, rst_n, en, recal and code_d[3:0] in, and cal,
force_rows[14:0], half, offset[6:0], gain[4:0], offset_half, gain_half and cal_done out.

Trims
-----

=========== ===================================================== =====================================
trim        element                                               range at tt
=========== ===================================================== =====================================
offset      7 bits of 0.15 Cu x 2^j, plus 0.075 Cu after cal_done neutral word 97; 14.55 Cu below, 4.5 Cu above
gain        5 binary groups of 3.9 Cu x 2^j, plus half a group    line 45.1 Cu (code 0) to 166 Cu (code 31)
bias        0.5 Cu driven to VDD, 3.5 Cu held at ground           fixed
=========== ===================================================== =====================================

A gain group that is on takes one part to VDD and holds the other at ground; a group that is off
floats both plates, released when the reset ends and before any plate is driven. The grounded part is
5.7% larger than the driven one, which keeps mid-scale still as groups switch.

Calibration
-----------

On a rising en, or on recal, cal_fsm runs 19 conversions and raises cal_done 20 cycles after en.

1. Offset, 7 trials at gain code 0: 7 forced products plus the half unit, a trial bit kept when the
   code is below 8.
2. Gain, 5 trials: bits 4, 2 and 0 force 13 products plus the half unit and keep the bit when the
   code is 14 or more; bits 3 and 1 force 1 product plus the half unit and keep the bit when the code
   is below 2. For every trial the offset word is the pass-1 word rescaled from its centre to the
   trial's line capacitance, and saturates at 0 and 127.
3. Offset again, 7 trials at the final gain code.

The half-step elements turn on with cal_done. An unknown code never reaches a stored bit.

Comparator drift and design notes
---------------------------------

The drift of the bank's switching points, the pfet length study and the trim and Cu choices are in the
design review, with the runs that made them. In short: T(8) moves from -6.3 LSB (sf, -40 C) to +5.0
LSB (fs, 85 C) about VDD/2 and the span from 0.49x to 1.55x of nominal (``make drift``, schematic),
pfets are 0.15 um long, and Cu is 248.6 fF.

Performance
-----------

The figures, with the runs that made them, are in the results table of the README. They come from
the schematic with estimated wire loads; the comparator bank is not drawn yet.
