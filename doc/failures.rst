Design failures
===============

Each entry gives what was seen, its cause and the fix. Runs are named by the make target or the
``signoff sim`` command that showed them.

Encoder outputs shorted to row lines
------------------------------------

Seen in ``signoff sim signoff/frost_tally.toml column --corner tt``: every code read 0 and the
encoder bits b3, b2 and b1 sat at 1.68 V in evaluate, while comparator 8 had not switched.

Cause: in the column netlist the row drivers' second outputs were named ``b0`` to ``b14``, the
same names as the encoder outputs ``b0`` to ``b3``. Four row lines were tied to the code bus.

Fix: the row lines are named ``ra*`` and ``rb*`` in the column and in the linearity testbench.
A stand-alone DC run of bank, encoder and register gave the right code afterwards.

Comparisons in ngspice control blocks
-------------------------------------

Seen in the same run: a file named ``half)`` appeared in the run folder and the trim codes read 0.

Cause: in an ngspice control block ``>`` is output redirection, not a comparison, so
``(ov6 > half)`` wrote a file.

Fix: control blocks use ``gt``, ``lt``, ``ge``, ``le``, ``eq`` and ``ne``.

Co-simulation time reversal voided the column runs
--------------------------------------------------

Seen in the same run: ``Error: time reversal (...) in Icarus Shim VPI!`` at each clock edge, and
``signoff`` voided every column run on the word Error.

Cause: ngspice rejects a time step after the co-simulated engine has already advanced, by a few
picoseconds. The Icarus shim reports any step back longer than its time precision, which was 1 ps.

Fix: the engine is compiled with a time precision of 100 ps (``timescale 1ns/100ps``), so steps back
shorter than the transient step (0.1 ns) are absorbed. The engine only acts on 50 ns clock
edges, so the coarser precision changes none of its decisions.

Line parasitics larger than budgeted
------------------------------------

Seen in a debug run of the column deck at tt: with 7 forced products, the half unit, offset word 64
and gain word 8 the line settled at 0.743 V against 0.817 V from the capacitance budget, which
puts the line's own load near 9.5 Cu where 2.3 Cu had been assumed. The neutral offset word moved
from 87 to about 111, which left too little range above it.

Cause: the comparator inputs (about 3 Cu of gate charge), the floating plates and drivers of the
off gain groups (about 1.8 Cu), the line wiring (0.8 Cu) and the reset switch were under-estimated,
and the testbench's mid-scale step capacitor adds 1 Cu.

Fix: the 3 Cu held at ground in the bias array was removed, the driven bias fell from 1.35 Cu to
0.5 Cu, and the neutral offset word became 97 (see the offset range below).

Offset range split between the two offset passes
------------------------------------------------

Seen in the engine's testbench (``make logic``) after the neutral word moved to 97: the fast and
hot drift point (T(8) 5.0 LSB high, span 1.27) failed with the first offset pass at the nominal
gain code.

Cause: the first pass runs at the nominal line capacitance, where the fast and hot corner needs
about 40 codes above the neutral word, while the last pass at slow and cold needs 98 codes below
it at the final, larger capacitance. Seven bits cannot hold both.

Fix: the first offset pass runs at gain code 0, where the line capacitance is smallest, and its
word is rescaled from its centre (word plus half a code) for every gain trial. All five measured
drift points then calibrate with every code correct in ``make logic``.

Bank sweep window at the fast corner
------------------------------------

Seen in ``make drift``: at ff the measure of T(14) failed. The threshold sits near 1.28 V there and
the DC sweep stopped at 1.2 V. The sweep now runs from 0.2 V to 1.5 V.

Off gain groups loaded the line
-------------------------------

Seen in the line bench at tt (``signoff sim signoff/frost_tally.toml line --corner tt``): the line
measured 68 Cu at gain code 0 against about 45 Cu, the LSB from the unit steps and from the offset
span disagreed by 27%, and mid-scale moved with the gain code.

Cause: the off groups' plates were released by an inverter chain from drive, and the low half's
chain started with a weak NOR driving a large taper. Plates that rose before the release saw the
off groups as capacitance to ground, so the result depended on which driver was faster.

Fix: the gain DAC releases its plates on rst, which falls before drive rises, through a tapered
chain, and the phase generator waits two more inverter delays (l = 0.5 um) after rst before raising
drive. The line bench then gave 45.1, 76.9 and 166.9 Cu at codes 0, 8 and 31.

Mid-scale moved with the gain code
----------------------------------

Seen in the same bench after that fix: with equal halves, mid-scale at offset word 97 sat 11 codes
higher at gain code 0 than at 31, and the gain search in the column bench at tt ended at code 5
instead of 7 with 12 of 16 codes right.

Cause: an off group's floating plates keep a few percent of their capacitance on the line, and the
driven half's pfet drain is larger than the held half's nfet drain, so turning a group on added
more charge than half its capacitance.

Fix: the grounded part of every group is 5.7% larger. The line bench then gave mid-scale within
3 mV of VDD/2 at gain codes 0, 8 and 31.

Testbench step capacitor biased the calibration
-----------------------------------------------

Seen in a debug run of the column deck at tt: the first offset pass ended at word 101 where the
line bench put the neutral word near 98, and every gain trial then sat half an LSB high.

Cause: the mid-scale step capacitor of the testbench had its plate at ground outside its steps, so
it acted as 1 Cu of bias to ground and moved the neutral word by about 3 codes.

Fix: the step capacitor is 2 Cu and its plate sits at VDD/2 in every evaluate half-period outside
its steps, where it adds capacitance but no offset, like a split gain group. The column bench at
tt then calibrated to offset 98 and gain 6 with all 16 codes right.

Ramp windows broken by the step capacitor
-----------------------------------------

Seen in the linearity bench at tt: the transition finder refused the rising ramp because the line
turned back by 1.8 mV. The step capacitor's plate returned to ground inside the ramp window, and
the 1 ohm forcing switch did not hold the line against it. The plate now stays at VDD/2 from the
last clocked evaluate to the end of the run.

Bow of the bank's transfer at slow and cold
-------------------------------------------

Seen in the bank alone (bank sized at tt, then an ideal offset and gain fit at T(2), T(8) and
T(14)): the end thresholds sit 0.6 to 1.1 LSB off at ss, -40 C, and the column bench at ss gives 6
of 16 codes right with offset 57 and gain 14.

Cause: the spacing of switching points set by a width ratio follows the devices' operating region.
At slow and cold the nfets of the low comparators approach weak inversion, which compresses the low
end, while the top end widens.

Fix: binary nfet fingers on comparators 1 to 4 and 12 to 15, set after calibration from the
difference between the mid-scale offset word and the comparator 2 word rescaled to the final gain
(the bow code). The engine's testbench on the measured curves (``make logic``) then leaves every
threshold within 0.29 LSB at tt, ss, sf and fs and within 0.47 LSB at the six crossings, every code
right; ff misses for the span limit noted under the offset range below. Longer nfets (0.15, 0.25 and 0.35 um, each refitted) bow as much and were not taken.

Testbench slips in the column deck
----------------------------------

Two slips in the column testbench voided runs at tt. The clock bit was added to the stimulus
source but not to its bridge, so every bridged input moved one place and en never rose; both bit
lists now carry it. The register sample check used -1 as its missing-value mark, and an output at
-1e-9 V tripped it; the mark is now -100 and the check is below -50.

Gain steps too coarse at the fast corner
----------------------------------------

Seen in the engine's testbench on the measured curves of the bank (``make logic``): at ff the
engine chose gain code 0 and T(15) sat 0.53 LSB below its level, with every code but 15 right.

Cause: at gain code 0 one code moves the line capacitance by 8.6%, so level 13.5 moved by 1.1 LSB
between codes 0 and 1 and the half-step group left up to half an LSB at T(14), which the bow code
then read as bow.

Fix: the half-step group became the last bit of the gain search, and a quarter-step group (0.975
Cu, split like the others) is switched on before the last offset pass to centre what the search
leaves. The worst threshold at ff fell to 0.18 LSB, and calibration takes 21 cycles.

Unknown test on wide vectors in Icarus
--------------------------------------

Seen in ``make logic`` after the bow code was added: every calibration reported an unknown engine
output while every output printed known.

Cause: Icarus 13 returns 1 from $isunknown on some known concatenations wider than 32 bits.

Fix: the testbench tests the original 32 bits and the new outputs apart. The co-simulation wrapper
tests one declared vector, which Icarus reads correctly.

Rounding of the rescale reference
---------------------------------

Seen in ``make logic``: the gain-pass offset check failed at every point. The testbench rounded
the rescaled word after subtracting it from 137, the engine before, and at a factor of 1 the two
differ by one code on the exact half. The reference now rounds the scaled distance, as the engine
does.

Carry between bow fingers
-------------------------

Seen in the bank study with the neutral bow code at 4: thresholds after the trim moved unevenly,
and the worst error at sf rose to 0.43 LSB from 0.23 with the neutral code at 3.

Cause: the finger units below 0.42 um are drawn longer rather than narrower, so the fingers of
bits 0 and 1 together do not equal the finger of bit 2, and a code step across that carry is not
one unit. With the neutral code at 4 the first step up crossed it.

Fix: the neutral code is 3 (0011), so the steps used at every corner stay below the carry to 4 or
only add fingers above it.

Slow decisions at slow and cold
-------------------------------

Seen in the bank delay bench at ss, 1.71 V, -40 C: at 0.15 LSB of overdrive comparators 1 and 15
took 47 ns on the schematic and the drawn bank 96 ns, against 20 ns, and at 0.5 LSB comparator
15 still took 52 ns.

Cause: at ss and -40 C the window VDD - Vtn - abs(Vtp) is near 0.2 V, so the weak device of each
end comparator works in weak inversion (the pfet of comparator 15 at about 0.86 V of gate drive,
the nfet of comparator 1 at about 0.68 V), and its current must first pull s from VDD through
the whole swing to the second stage's threshold. A second stage two and four times larger slowed
the decision further (22 and 32 ns at comparator 8), and nfets at 0.25 and 0.35 um gained under
1 ns.

Fix: the lower pfet of each stack has its well on its source (comparator 15 from 52 to 28 ns at 0.5
LSB), and each decision now starts from the second stage's threshold. In reset the first stage is
cut off by a header and the footer and an equalizing gate shorts s to the second stage's output;
the phase generator holds this precharge until 3 to 4 ns into evaluate, when the line has
settled. The bank delay bench then gives 20.5 ns on the schematic and 25.8 ns drawn at ss, -40 C
(5.4 ns at 85 C), and 22.4 ns once the bank was drawn with fingers up to 6 um (CI run of the README). The row stays pending: comparator 1, limited by its nfet, is the slowest.

Precharge gained nothing with the footer on at the edge
-------------------------------------------------------

Seen in a first try of the precharge, with the footer and header turned on at the evaluate edge:
delays at ss, -40 C were unchanged (47 ns at comparator 1).

Cause: the line starts at ground, so the first stage sees a low input for the first nanoseconds and
runs s to VDD before the line arrives, which undoes the precharge.

Fix: the phase generator delays the footer's rise by a chain of long-channel inverters (3.2 to 4.2
ns over the corners, block bench of the phase generator) and ends the precharge with it.

Line source that hid the comparator delay
-----------------------------------------

Seen while sizing the bank for speed: the delay at 0.15 LSB hardly moved with the comparator's
sizes. The test line was driven through 100 ohm into 19 pF, a 1.9 ns time constant, so the line
itself needed 11 ns to come within 0.15 LSB of its level. The bank delay bench drives 4 pF, which
settles within 0.01 LSB in 3 ns.

Co-simulation stalled by a wide output vector
---------------------------------------------

Seen in the column bench after the bow code and the quarter group were added to the engine's
co-simulation wrapper: the transient took over 30 CPU minutes a run and did not finish, at tt and
ss, and a 3 ns run did not finish in 5 minutes.

Cause: the wrapper's output vector grew from 32 to 37 bits. With the same cells, a 3 ns run took
0.5 s with the 32-bit wrapper and stalled with the 37-bit one, whatever the engine inside (a
module with constant outputs stalled too), so the Icarus shim of d_cosim mishandles vectors wider
than 32 bits.

Fix: the wrapper has a second output vector for the new outputs (gain_quarter and the bow code),
and no vector is wider than 32 bits.

Offset range used up by the larger bank
---------------------------------------

Seen in the column bench with the drawn bank: at ff 9 and at fs 4 of 16 codes were right, with the
mid-scale error at 0.46 and 0.5 LSB, while tt and ss calibrated with every code or all but one
right. At tt the mid-scale word had moved from 97 to 106.

Cause: the bank of this review loads the line with about 8 Cu to ground, which pulls every level
down by about 1.4 LSB at mid-scale. At fs and ff the bank's switching points sit about 5 LSB high,
and the mid-scale word then needs more than the 30 codes above 97, so it saturated at 127.

Fix: the bias array drives 1.9 Cu to VDD and holds 2.1 Cu at ground (it drove 0.5 Cu and held
3.5 Cu), which raises every level by about 1.4 LSB and brought the word to 93 at tt and 119 at ff
and fs. The engine's constants follow the line (53.1 Cu at gain code 0, its comparator 2 word
scaled about 133). Not fixed: the same 8 Cu caps the span at gain code 0 at 1.41x, short of the
1.56x that ff needs, so ff keeps 6 codes right in the column bench (pending). Freeing that
capacitance (a smaller grounded bias part and Cu) is the next step.

Bit lines pulled down by a word line outside a write
----------------------------------------------------

Seen in the write drivers' block bench at the crossings (``make crossings``): at ff, -40 C (1.71
and 1.89 V), ff, 85 C, 1.89 V and sf, -40 C, 1.71 V one error each. While wen was low and word0
high, bl fell 0.20 to 0.28 V below vdd against 10% allowed, and 0.57 V with the real cell's access
device at sf, -40 C. The stored bit held.

Cause: a word line could rise without wen, and the selected cell's access and pull-down devices
then fought the bit-line holders, which are sized for leakage only.

Fix: each word line is gated with wen (a nand in place of the buffer's first inverter), so a cell
is never opened outside a write. The bench checks that word0 stays low in its hold slot. Writes and
bit-line delay are unchanged, and the word line's rising edge is up to 12 ps faster. The column's
stimulus raises wen at least 1 ns before any word line and drops it at least 1 ns after.

Engine testbench reference at an exact half code
------------------------------------------------

Seen in ``make logic`` with the line constants moved to 50.0 Cu: six drift points failed the check
of the gain-pass offset, all at the span word of the anchor pass, where the rescaled word must equal
the anchor word.

Cause: there the scaled distance is an exact half. The engine's integer division rounds it up, and
the testbench's real product lands a few ulp either side of the half, so it rounded down in some
cases.

Fix: at an exact half the testbench accepts either neighbour. Elsewhere the check is unchanged.

Span at ff short at gain code 0
-------------------------------

Seen in the column bench at ff with the drawn bank: 6 of 16 codes right and 15 weights read back
wrong, with the gain word at 0 (CI run on 2553202). The line bench measured the line at 52.0 Cu at
tt and 54.2 Cu at ff for gain code 0 (``signoff sim signoff/frost_tally.toml line``), a span of 1.38x
at ff against the bank's 1.56x.

Cause: the bank's 8 Cu of load and the bias array's 4 Cu sat on the line at every gain code, and the
column bench's own mid-scale step capacitor added 2 Cu more. Because the offset range must keep the
mid-scale word near 92, every grounded unit on the line needs a driven one beside it, so each Cu of
load costs about two of span.

Fix, in part: the bias array holds 0.5 Cu driven and 0.5 Cu grounded (line at 48.9 Cu at tt), and the
bench's step capacitor is a quarter unit whose plate swings beyond the rails. ff then had 12 codes
right and no read-back error (``signoff sim ... column --corner ff``). Not fixed: the upper four
counts still read one low at ff. A Cu of 323 fF (all units, elements and drivers scaled by 1.3)
reached 13 codes for 0.974 mW at tt and 25% more rail ripple and was not kept; the attempts are
recorded in the design review.

Count 0 reading 1 at sf
-----------------------

Seen in the CI run on a562dc1: at sf, -40 C count 0 read 1 and one stored 0 read back wrong through
it, with 15 codes right. The same design with the bench's 2 Cu step capacitor had every code right
at sf (``signoff sim ... column --corner sf``).

Cause: at sf the bow code 5 lowers T(1) to within the residual of calibration of level 0, so the
1% of line capacitance that the smaller step capacitor removed moved the result.

Not fixed: memory_readback and codes_after_calibration at sf are pending. The bow code is set alike
for both ends; a separate code for each end was not tried.

Column model codes one count off after calibration
--------------------------------------------------

Seen in the first run of the model with cal_fsm in Icarus: count 0 read 2 while every later count
was right, and an earlier build read codes that were not monotonic in the count.

Cause: Icarus 13 returned a stale value for ``cal ? $countones(a) : $countones(b)`` in a function,
so the model counted products that were no longer forced. Its string ``case``, associative arrays,
``$sscanf`` with literal text between fields and method calls on ``substr()`` also fail there, the
first silently.

Fix: the model selects the row vector first and counts it once, and reads its parameter names with
plain comparisons. Every count then converted right at tt (``make model``, model bench at tt).

Column model's end switching points
-----------------------------------

Seen in the model bench at ff: transition error 0.65 LSB, of which up to 0.55 LSB in the end
switching points at bow code 0 (``signoff sim signoff/frost_tally.toml model --corner ff``).

Cause: the model moved each switching point by a straight step per bow code, taken between codes 3
and 15, while the fingers' effect on the threshold bends strongly with their width.

Fix: the model bench measures the bank at all 16 bow codes in one DC deck and the model reads the
table. The error at ff fell to 0.28 LSB, all of it in the line's levels (design review, column
model).

Engine setup slack at the slow corner
-------------------------------------

Seen in the stock flow of cal_fsm (``flow/run.sh``) once the code input was constrained as the
column drives it, valid 20 ns after the falling edge and so 45 ns after the rising edge: setup
slack -17.9 ns at the slow corner and -2.7 ns at the fast one. An earlier run with the code at 15 ns
had passed with 1.9 ns.

Cause: the code decided a trial bit, and the new span then went through the rescale divider into
the offset word, and the new offset word through the bow arithmetic, all in the cycle's last 5 ns.
Written as a multiplexer of two precomputed results, the two paths were shared back into one by
synthesis.

Fix: both outcomes of each trial (the rescaled offset word and the bow code) are computed from the
registered words, and the code selects one through and-or logic. Setup slack 2.2 ns slow and 4.0 ns
fast, hold 0.70 and 0.16 ns, no route violation (2.05, 3.91, 0.44 and 0.11 ns after the placement
density was lowered, CI run on 85db0a0). The engine's testbench output is unchanged line
for line. The and-or selection was later replaced by pairs of stored outcomes that one decision flop
selects, so that a late code reaches a single flop (slack 1.98 and 0.41 ns slow, 3.87 and 0.068 ns
fast in the run that made the change).

CI over its CPU budget
----------------------

Seen in ``.ci/run`` on 1de7a1b: exit 0, but 208.5 CPU minutes (204.1 user plus 4.4 system) against
the budget of 200.

Cause: the stock flow took 26 CPU minutes, 21 of them in the detailed router, which started from
about 2,500 shorts on met1, and the model bench took about 4.5 CPU minutes a corner on top of the
earlier 128.

Fix: the flow places at 25% utilisation and 0.35 density (detailed routing 12 CPU minutes, every
slack still met), and the line decks of the trim search and the model bench use the KLU solver
(18% faster, linearity levels within 0.0004 LSB). The run on 85db0a0 took 156.2 CPU minutes.
Relaxing the time-step control (xtrtol 7) as well was tried on the linearity deck and moved a
level by 0.10 LSB, so it was not used there.

Equalizer released with the header and footer
----------------------------------------------

Seen on one comparator of the bank at ss, 1.71 V, -40 C (schematic, the line 1.7 mV above comparator
1's static point): s ran 0.2 V the wrong way within a nanosecond of pre's fall and the output
settled 19 ns after the footer.

Cause: the first stage's inner nodes float while header and footer are off, and the charge that
they take when both turn on lands on s, which the equalizer had just released. At ss, -40 C the
first stage needs over 15 ns to return s from that kick.

Fix: the equalizer is released about 3 ns after pre falls (a long-channel pair on local nodes in
the bank, then two plain inverters for the buses), so that the second stage, still shorted to s,
takes up the kick. The same comparator settled in 6.2 ns.

Inner nodes of the upper comparators at ss
------------------------------------------

Seen with the clocked switching points of the bank (``tools/bank_study.py clocked``, schematic, the
decision read 19 ns after the footer): at ss, -40 C the upper comparators' clocked points sat up to
10 mV below their static ones, and comparator 15's p1 was still rising 30 ns after the footer.

Cause: p1 and the well of the lower pfet float near 1.1 V in reset and must reach about 1.6 V. The
wide pfets of the upper comparators sit in weak inversion near their switching points, and about
1 uA charges some 100 fF.

Fix: keepers hold p1 at vdd and n1 (and the bow fingers' inner node) at ground while the line
settles. Started a little past its working level, p1 returns within a nanosecond, since the pfet's
current grows exponentially with it. The clocked points then lay within 1.0 and 1.5 mV of the static
ones at ss with a 0.6 um pfet keeper (a 1 um one overshot the upper comparators by 7 mV, a 0.42 um
one left comparator 15 at -6 mV).

Keepers on for the whole reset
------------------------------

Seen in the bank's supply current at tt (bank alone, line at 0.9 V in evaluate): 307 uA in reset
against 66 uA before, when the keepers were driven from the precharge phase.

Cause: in reset the line is at ground, so every lower pfet is on and the pfet keeper drives s,
which the equalizer ties to the second stage, whose nfets sink it.

Fix: the keepers are driven by a phase of their own, settle, from the evaluate edge until the footer
turns on, when the line has left ground. The bank's mean current fell to 245 uA against 163 uA
before the latch and keepers were added.

Latch stage powered through the first stage's footer
----------------------------------------------------

Seen in the static sweeps of comparator 3 at tt (schematic): the output switched at 0.7818 V
sweeping up and at 0.7805 V sweeping down, 1.3 mV of hysteresis, and the fine sweep lost the
crossing that the coarse one had found.

Cause: the latch's forward inverter took its nfet source from f, the first stage's footer node.
Its current through the footer raised f with out2 and weakened the first stage's pull-down, which
is positive feedback around the two stages.

Fix: the forward inverter has a footer of its own on foot. The hysteresis is gone at the sweep's
0.1 mV resolution.

Equalizer buses driven by the delay pair
----------------------------------------

Seen in the first bank delay run on the drawn bank (ss, -40 C): no comparator had a clocked
switching point within 30 mV of its static one. eq rose to 1.86 V and fell only 8 to 13 ns after
pre, after the latch had closed on the equalized second stage.

Cause: the long-channel delay inverters drove the eq and eq_n buses directly, which hold 58 and 46
fF once drawn, against a few femtofarads of gate in the schematic.

Fix: the delay pair drives local nodes only (about 3 fF drawn), and two plain inverters drive the
buses. eq now falls 2.8 ns after pre at ss, 2.2 at tt and 1.8 at ff with the drawn loads.

Model bench killed for its memory
---------------------------------

Seen in ``.ci/run`` on 8b9ea21: the model bench gave no value at tt, ss and sf. At tt its bank deck
ended with exit -9 (killed), at sf the bench left an empty log, and at ss a level of its line deck
still moved 0.051 LSB in its last ns (still so; see model_agreement in the pending list). The runs
that finished took 7 to 8 minutes a corner.

Cause: the bank deck swept the extracted bank at all 16 bow codes, a coarse sweep and 15 fine
sweeps each, and kept every plot: about 3.2 GB a run, which with eight runs at once exceeded the
machine's memory. Yet the engine holds the neutral code while it searches, and the model's
transitions need the final code only.

Fix: in CI the model bench sweeps the bank at the neutral code, calibrates the model, sweeps the
final code, and runs the engine again with the final code's points, which must leave its trims as
they were; ``make model-params`` still sweeps all 16 codes. At tt the figure is the same, 0.0801
LSB, in 255 against 597 CPU seconds.

Device bypass on the floating line
----------------------------------

Seen in ``.ci/run`` on 0e119df, with ``bypass=1`` in the column configuration's simulator options:
the model bench's transition error at tt rose from 0.080 to 0.116 LSB, and at ss a level of its
line deck still moved 0.069 LSB in its last ns (0.051 without bypass; the limit is 0.05), while
the column bench at tt printed the same codes and trims.

Cause: with bypass a device whose terminal voltages moved less than the Newton tolerances keeps its
last evaluation, charges included. On the line, which floats through evaluate, the charge of every
gate and junction on it is the measurement, and small stale charges add up.

Fix, first: bypass was kept only in the bank's dc sweeps, which gave the same switching points at
ss on the schematic bank, and in the bank delay bench. The CI run on d7d607a then showed that this
too was wrong: the model bench's bank deck at sf, -40 C, on the extracted bank, lost the crossings
of comparators 5 to 15 (its fine sweeps started from operating points that needed gmin stepping and
stayed on one side), and with bypass alone three comparators read the same point. With KLU and no
bypass every point was found, equal to the default solver's.

Fix: no bypass anywhere. KLU stays in the bank's dc sweeps and the bank delay bench.

CI over its CPU budget with the latched bank
--------------------------------------------

Seen in ``.ci/run`` on 8b9ea21: exit 0, but 270.1 CPU minutes (265.2 user plus 4.9 system) against
the budget of 200.

Cause: with the latch, keepers and delayed equalizer the bank switches more nodes every cycle,
and its extracted netlist holds 815 devices (119 of them dummies on the rails) and 2,775
capacitors; each column run took 12 to 14 CPU minutes, and the column runs nine times. The model
bench swept the bank at 16 bow codes (see above), and the linearity bench's second dc deck
repeated a 385-point sweep only to prove its mismatch.

Fix: the model bench sweeps two bow codes; the second linearity deck writes a seven-point
fingerprint instead, with 1.1 mV fine windows on the same grid; the bank's dc decks and the bank
delay bench run on KLU; the mid-scale staircase has the seven steps that decide its row; the flow
holds met1 back in global routing. Device bypass was tried as well and dropped (above). The run
on 32ad89c took 240.9 CPU minutes (207.1 on d7d607a with bypass in the bank's dc decks and bank
delay bench): still over, and listed in the pending list.

Model bench without a value at ss and sf
----------------------------------------

Seen in ``.ci/run`` on 32ad89c and 8a73d77: at ss and sf the model bench's line deck stopped with
a level that still moved 0.051 LSB in its last ns, against the bench's limit of 0.05, so
model_agreement had no value at two of its five corners.

Cause: the moving level was the first of a phase (the gain staircase's), read 10 ns after the
evaluate edge. At ss pre falls 5.9 ns after the edge and the bank's gates then load the line,
which is still relaxing 4 ns later. Steps of 10 ns in place of 8 ns left it at 0.0505 LSB.

Fix: the model bench reads a phase's first level 14 ns after the edge, after the latch at every
corner, where the bank decides. Every corner gives a value (0.127 to 0.482 LSB, levels settled to
0.032 LSB in their last ns or better); at tt the figure rose from 0.080 to 0.127 LSB, since the
level that the latch meets carries the bank's load that the model's constants do not follow.

Drawn bank's switching points away from the schematic's
-------------------------------------------------------

Seen outside CI, with the model bench's bank deck run on the drawn bank and on the schematic bank
at the neutral code (benches and bank of 9bd04bc): the drawn points lay 1.1 to 8.0 mV above the
schematic's at tt, 2.0 to 9.3 mV at ss and 0.8 to 6.4 mV at sf, with comparators 4 and 5 about
5 mV above their neighbours at every corner.

Cause: the layout draws no finger wider than 6 um. A wider first-stage device becomes two narrower
fingers, which switch elsewhere than the single device that the schematic was sized with;
comparators 4 and 5 are the only ones whose pfets and nfets are both split. At ss, -40 C this puts
transition 5 about 0.4 LSB high, which fits count 5 reading 4 there.

Fix: the schematic writes each first-stage and bow-finger device as its drawn fingers (m of w/m,
with the kit's mult for the mismatch of the whole width), the layout reads the fingers from it, and the
pfet widths were fitted again to T(i) at tt on those devices (tools/bank_study.py fit). The drawn
bank's points at tt lie within 0.06 mV of T(i). The column at ss, -40 C then converted each count
once and all 16 right (run on 15c9312), but count 5 still sat on its threshold (next entry).

Count 5 on a narrow code at ss, -40 C
-------------------------------------

Seen in runs of the whole column at ss, -40 C with other sources, edges, weights and clock, and in
repeated conversions on the column bench's own pattern: count 5 read 4 in most of its conversions,
where the CI run on 15c9312 had converted each count once and read count 5 right. The bank DC bench
(``signoff sim signoff/frost_tally.toml bank_dc --corner ss``, extracted, bow code 3, the bench of
591c528 on the bank of 15c9312) gives the steps from T(1) to T(15) as 11.54, 10.96, 10.48, 12.31, 6.29, 10.60, 12.54,
11.51, 12.12, 11.78, 12.40, 13.29, 13.87 and 14.47 mV: code 5 is 0.55 of the mean step wide, while
every step at tt lies within 0.2% of 24 mV. With the engine's trims worked out on the nominal points
(bow code 6), transition 5 lies 0.44 LSB above its place and count 5's level sits on it. The column
bench of 591c528, which converts every count twice, read count 5 right both times on that bank
(``signoff sim signoff/frost_tally.toml column --corner ss``), so a count that sits this close to
its threshold is no reliable test of the column bench alone.

Cause: comparator 5 was the only one whose pfets and nfets both fold into two fingers (3.435 and
3.215 um). The kit's models depend on a finger's width, so the split decides how a switching point
moves away from tt, where the pfet widths are fitted. Each comparator was swept alone with other
splits, fitted at tt, at nine corners and crossings: halving an nfet's fingers raises its point at
ss, -40 C by 0.2 to 0.3 LSB, and halving a narrow pfet's by as much. Comparator 5's two-way split
put it above both neighbours at ss, sf and the -40 C crossings and below them at ff.

Fix: comparator 5 folds as comparator 6 does, its pfets in two fingers and its nfet in one finger of
6 um (6.43 um in two before), with its pfet refitted to 7.08 um at tt (6.87 before). The schematic
gives every first-stage device's finger count, and the layout draws it. At ss the extracted bank's
code 5 is now 0.84 of the mean step at the neutral bow code, and the engine's trims leave transition
5 0.14 LSB above its place, with steps 4 and 5 each within 0.18 LSB of one LSB at all nine
conditions. In the CI run on 591c528 the column at ss, -40 C reads every count right in both of its
conversions, count 5 included.

Also tried, on the bank alone: fingers of at most 2.9 um everywhere (the steps' drift from tt still
varied by up to 0.18 LSB from one comparator to the next), and a split of every comparator chosen
over the corners, which evened the steps at the neutral code but moved the low end's bow, and with
it the engine's bow code, leaving comparator 15 0.50 LSB high at ss (0.22 with the old split).
Neither was kept.

CI over its CPU budget on a slower day
--------------------------------------

Seen in ``.ci/run`` on 15c9312: exit 0, 370.2 CPU minutes (365.0 user plus 5.2 system) and 64.3
minutes on 8 cores, against the budget of 200 (240.9 on 32ad89c).

Cause: every bench ran 1.2 to 1.8 times longer than on 32ad89c, those that did not change too (the
flow, the power bench), and a run on the old bank was as slow in its bank delay bench: the machine
ran slower on this day. The changes made to save time (one load of the bank a linearity sample, no
fingerprint deck) did less work but saved nothing that this machine could measure.

Fix: none that meets the budget. What was tried and not kept is in the design review (Run times);
the row stays in the pending list.

Count 15 on its threshold at ss, -40 C after a power-up calibration
-------------------------------------------------------------------

Seen in a run of the whole column at ss, -40 C with the rail ramped at power-up and other sources
and loads: calibration ended at offset 39, gain 26 with the half-step group off, quarter group on
and bow code 5, and count 15 read 14. A plain run ended at gain 25 with the half-step group on and
bow code 6 and read every count right. With the first words held (bench column_held, count 15 after
count 14), count 15 reads 14 in its first conversion and 15 in its second.

Cause: the bow code is three quarters of the distance between two whole-code words, the anchor
word scaled to the final span and rounded, and the mid-scale word. A tie on the span's last half
code or on the mid-scale word's last bit moves that distance by a code, and the bow code with it,
and at ss, -40 C one bow code moves transition 15 by 0.43 LSB against 0.41 LSB of margin at bow
code 6. The bow fingers limit any estimate as well. In the model parameters of the drawn bank
(model bench with all 16 bow codes, run outside CI on 3aa45f9 at tt, ss and fs, the bank as on
ba04749), going from code 3 to code 6 lowers T(1) and T(2) by 0.75 and 0.70 LSB at ss but T(14)
and T(15) by 0.44 and 0.53 LSB (0.64 and 0.47 LSB for T(2) and T(14) at tt), so every bow code also
changes the span that the gain pass set at the neutral code. From code 3 to 4 the fingers of
comparators 12 to 15, binary in length rather than in repeated units, raise T(14) and T(15) by 0.19
and 0.34 LSB at ss.

Fix: none yet. The column bench converts every count once more at the words of a second engine
whose last span and last mid-scale decisions fall the other way (row codes_at_tie_words), and the
held case is a row (held_bow5_count15). In the CI run on ba04749 the tie words read 16, 15, 10, 16
and 16 codes at tt, ss, ff, sf and fs (at ss the tie engine ends at bow code 5 and count 0 reads 1),
and the held bench reads count 15 as 14. Three changes to the engine were tried and not kept:

1. Both offset passes in half codes, with the half-step element as their last bit, the scaled
   anchor kept to a quarter code and three quarters of the distance taken (23 cycles). On the column
   model with those parameters at tt, ss and fs, with either last decision flipped, ss with the
   span's flipped ended at bow code 5 (worst transition 0.66 LSB from its place) and fs at bow code
   2 (0.68 LSB).
2. The anchor searched again at the final span in half codes, two or three trials about the scaled
   word, in place of the scaling, with the mid-scale pass in whole or half codes (24 cycles). On the
   same models 0.58 to 0.68 LSB at ss and fs.
3. Both offset passes in half codes, the span pass in quarter codes with the quarter group as its
   last bit, one bow code an offset code of distance (24 cycles). On the same models every code was
   right with either decision flipped (worst 0.35 LSB). On transistors at ss, -40 C (column bench,
   bank extracted) the plain run read count 1 as 2 in its second conversion and two weights back
   wrong, the tie words (offset 39 with the half step, gain 26 with the half-step group off, bow
   code 6) read count 0 as 1, and the aggressor run read 12 codes; at 85 C every code and every
   tie code was right. At those tie words the model puts T(1) below count 0's level at bow code 6
   (by 0.08 LSB with the quarter group off and 0.18 with it on), and at the held words, one bow
   code lower, T(1) at -0.01 and T(15) at 14.78, where on transistors count 15 read 14.

The repair is in the bank: bow fingers built from repeated unit devices, so that each code steps
every end comparator the same way, and sized so that the low and high ends move together.
