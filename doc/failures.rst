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

Fix: the engine is compiled with a time precision of 100 ps (`timescale 1ns/100ps), so steps back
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
