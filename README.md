# frost-tally

frost-tally is a charge-domain compute-in-memory column for a keyword-spotting accelerator on SKY130.
Sixteen cells (6T storage, two transmission gates and a MIM unit each), a bias array and two trim DACs
share one column line. Each 50 ns cycle the line settles to a level set by the count of 15 binary
products, and a flash quantizer of 15 stacked threshold-inverter comparators with footers, a
multiplexer encoder and a register return the count as a 4-bit code. A SystemVerilog engine
calibrates the quantizer's offset and span on enable. The column runs from 1.71 to 1.89 V and from
-40 to 85 C.

```
 x[14:0], force, half ─► row drivers ─► 16 cells (6T + 2 TG + MIM unit) ──┐
 wl[15:0], wdata, wen ─► write drivers ─► bit lines                        │
 offset[6:0] ─► offset DAC (0.15 LSB step) ────────────────────────────────┤
 gain[4:0] ───► gain DAC (split groups, floating when off, half and quarter) ┤ column line
 bias array, reset switch ─────────────────────────────────────────────────┘
 column line ─► 15 stacked TIQ comparators, precharged, with footers, keepers, latches and bow fingers ─► encoder ─► register ─► q[3:0]
                                                               └─► cal_fsm (rtl/): offset, gain, bow
 clk, en ─► phase generator ─► rst, drive, settle, foot, pre, latch
```

The design, its trims and calibration are described in [the datasheet](doc/datasheet.rst). The
review of the plan, the comparator drift table and the trim choices are in
[the design review](doc/design_review.rst), and each design failure met so far is in
[the failure notes](doc/failures.rst).

## Results

Every figure below is from one run of `.ci/run` (`make test`: pytest, then `signoff run` on both
configurations) in a fresh clone with an empty HOME on 2026-12-27, on commit ba04749. It exited 0
with SIGNOFF PASS for the comparator bank and SIGNOFF OPEN for the column: every row that misses
stands in `signoff/pending`. The comparator bank is drawn, and every bench that names it simulates
its extracted netlist ("extracted"); the linearity bench takes the bank's switching points from DC
sweeps of its schematic ("schematic"), which writes every device as the layout draws it; every
other block is a schematic with estimated wire loads. "Model" is the column model of model/,
"flow" the stock OpenROAD flow of cal_fsm on sky130hd. Corners are those of the locked limits: tt
(1.8 V, 27 C), ss (1.71 V, -40 C), ff (1.89 V, 85 C), sf (1.71 V, -40 C) and fs (1.71 V, 85 C). The
datasheet holds the same table with the records on the model and the plots.

| row | limit | tt | ss | ff | sf | fs | source | status |
|---|---|---|---|---|---|---|---|---|
| codes right after calibration (function_typical, codes_after_calibration) | 16 | 16 | 16, but count 15 reads 14 when calibration ends at bow code 5, as it did after a power-up | 12 | 16 | 16 | extracted | met at tt, sf and fs, and at ss in this run; pending |
| codes right at the words of the other side of the last span and mid-scale ties (codes_at_tie_words) | 16 | 16 | 15 | 10 | 16 | 16 | extracted | met at tt, sf and fs; pending |
| count 15 at offset 39, gain 26 (half-step group off), bow code 5 (held_bow5_count15) | 14 | | 14 | | | | extracted | met |
| weights read back wrong (memory_readback) | 0 | 0 | 0 | 0 | 0 | 0 | extracted | met |
| mid-scale threshold error, clocked (midscale_error) | 0.25 LSB | 0.042 | 0.042 | 0.042 | 0.042 | 0.042 | extracted | met |
| calibration cycles from enable (calibration_cycles) | 24 | 21 | 21 | 21 | 21 | 21 | extracted | met |
| codes right with the rail aggressor (codes_under_aggressor) | 16 | 16 | 14 | | | | extracted | met at tt; pending |
| code valid after the evaluate edge (code_valid_time, code_valid_time_hot, ss at -40 / 85 C) | 20 ns | | 16.6 / 12.7 | | | | extracted | met |
| bank alone, decision at 0.15 LSB (bank_code_valid_time, ss at -40 / 85 C) | 20 ns | | 9.7 / 6.2 | | | | extracted | met |
| worst DNL after calibration, 30 samples (dnl_after_calibration) | 0.5 LSB | 0.44 | 1.01 | | | | schematic | met at tt; out of reach at ss, pending |
| worst DNL before calibration, same samples (stretch) | 0.5 LSB | 0.35 | 0.91 | | | | schematic | printed |
| worst INL after calibration, same samples (stretch) | 0.2 LSB | 0.72 | 1.28 | | | | schematic | printed |
| supply power, random patterns (supply_power) | 1.1 mW | 0.960 | | | | | extracted | met |
| disabled bank current (stretch, ff at 85 C) | 1 uA | | | 0.17 | | | extracted | printed |
| model against transistors (model_agreement) | 0.1 LSB | 0.101 | 0.220 | 0.277 | none | 0.165 | model, extracted | pending |
| engine testbench failures (logic_bench) | 0 | 0 | | | | | Icarus, model | met |
| engine outputs unknown after reset (logic_reset) | 0 | 0 | | | | | Icarus | met |
| route violations (flow_route) | 0 | 0 | | | | | flow | met |
| setup / hold slack at the slow corner (flow_setup_slow, flow_hold_slow) | 0 ns | 2.56 / 0.35 | | | | | flow | met |
| setup / hold slack at the fast corner (flow_setup_fast, flow_hold_fast) | 0 ns | 4.08 / 0.077 | | | | | flow | met |
| bank DRC errors and LVS | 0, match | 0, match | | | | | drawn | met |

The column bench converts every count twice in each run, in different patterns and after different
counts, and a count is right only when both conversions are. Count 5 at ss, -40 C reads 5 in both.
At ss, -40 C the column's calibration ends at offset 38, gain 26 and bow code 6 and every count is
right, but count 15 reads 14 when calibration ends at bow code 5, as it did in a run with the rail
ramped at power-up (offset 39, gain 26 with the half-step group off). The held bench holds those
words and reads count 15 as 14 in its first conversion. In its plain runs the column bench also
converts every count at the words of a second engine whose last span and last mid-scale decisions
fell the other way: at ss that engine ends at bow code 5 (offset 39, gain 26 with the half-step
group) and count 0 reads 1, and at sf and fs it ends two bow codes lower with every count right. The
cause is in the failure notes (Count 15 on its threshold at ss, -40 C after a power-up
calibration) and is not repaired. At ff counts 12 to 15 read one low in both conversions (gain code
0, span short), and 10 codes are right at the tie words; the mid-scale figure there, 0.042 LSB, is
read where the column converts 12 codes of 16. With the rail aggressor at ss count 0 reads 1 in
both of its conversions, count 1 reads 2 in its second, and four weights read back one high in that
run (the memory_readback row, on the plain runs, reads 0 at every corner). The model bench gave no
value at sf, where a line level still moved 0.054 LSB in the last ns before it was read, 14 ns after
the evaluate edge; tt, ss, ff and fs read as in the table. Code valid at 85 C covers the tie
conversions too (11.1 ns on 591c528 without them).

The bank's schematic writes each first-stage and bow device as the layout draws it, in fingers of
at most 6 um, with each comparator's finger counts, and its pfet widths are fitted on those devices
at tt. The split sets how a switching point drifts away from tt: comparator 5, once folded both in
its pfets and its nfets, left code 5 0.55 LSB wide at ss, -40 C, where count 5 read 4 in most
conversions, and now folds as comparator 6 does (failure notes, Count 5 on a narrow code at ss,
-40 C).

Beside the rows: the bank decides at 0.1 LSB in 9.8 ns after the footer at ss, -40 C, and its
latch's time constant there is 0.380 ns (bank delay bench, overdrives from 100 uV to 1 uV below the
clocked point); the latch closes 9.4 ns after the footer at ss, -40 C, 11.9 ns after the clock's
fall at tt and 13.6 ns at ss. Its clocked switching points lie up to 14.75 mV above the static ones
at ss, -40 C, which was measured to the wiring load on each first stage's output (design review).
The line bench (not rerun since 8b9ea21) reads a bank load appearing at pre's fall of 4.2 Cu at tt
and 5.0 Cu at ff and lsb_gain0_mv of 36.4 mV at ff, against the 42 mV that the span at ff needs.
The column's own rail ripple is 105 mV peak to peak at tt and 141 mV at ss against the 30 mV
design goal. Offset, gain and bow codes at tt are 93, 6 and 3.

The aggressor of codes_under_aggressor is phased at the latch's decision: the last offset trials
meet one rail state and the first conversions of counts 0, 1, 14 and 15 the other at tt and ss,
every second conversion meets the other state from its first, and an aggressor edge comes within
2 ns after the latch at counts 8 and 10 (tt) and 5 and 11 (ss), in both of their conversions
(`python3 benches/stimulus.py` prints the table and checks the plan).

The run took 35.9 minutes on 8 cores and 218.5 CPU minutes (214.3 user plus 4.2 system, `time`),
under the measured budget of 428.9, on a day when the unchanged linearity bench took 56.0 minutes
against 153.6 on 591c528. The column bench's eight runs took 113.5 minutes, of which the tie
conversions are about a fifth of each plain run, and the held bench 2.7; the design review lists
each bench's minutes.

The engine testbench lists 26 known misses: drift points that no corner of the drift table shows,
the spans of 1.4 and more that the gain DAC cannot reach with the drawn bank on the line, and the
corner models of ss, ff, sf and fs at -40 C, 1.71 V, whose calibration leaves codes wrong. Its case
with code_d moved inside the setup window ran 200 trials with no word left between its two
outcomes. The four planted faults (the bank's layout, the encoder, the engine's mid-scale decision
and an undersized offset DAC element) are each caught.

## Use

Two commands do all the set-up on a fresh machine with the project's tools (ngspice, Icarus
Verilog, KLayout's Python module in `$PYTHON_EXE`, Magic, netgen, Yosys, OpenROAD with the stock flow
scripts under `$FLOW_HOME`, and `signoff`) and the SKY130 kit under `$PDK_ROOT`:

```
make sim     # builds the engine and runs the column at tt, printing its codes and figures
make test    # pytest, then signoff run on both configurations
```

`make test` builds a Python environment in `build/venv` with pytest and NumPy, which the transition
finder and the trim search use, draws the comparator bank (`make layout`, build/gds) and builds the
engine's co-simulation image and the model's calibration image. `.ci/run` installs the system packages it needs and
calls `make test`.

Other targets, outside CI: `make bank-corners` (the bank's switching points at the corners and
crossings, with the bow left after an ideal calibration), `make bank-mismatch` (30 seeds at tt and
ss, sigma of each switching point and the worst DNL after an ideal two-point calibration), `make
bank-clocked` (the same seeds with each switching point also found clocked, by bisection on the
latched decision, printed beside the static one; `SEEDS=8` for a shorter run), `make
drift` (the drawn bank's switching points and the steps between them at the corners, at ss, -40 C,
1.89 V and at the other crossings), `make length-study`, `make line`, `make blocks` (block testbenches of the logic cells, the
offset DAC and the phase generator), `make crossings` (the same testbenches at the crossings and the
passive extremes), `make logic` and `make reset` (the engine's testbenches in Icarus), `make
model-params` (the model's parameter files), `make model-drift` and `make model-random` (records on
the model), and `make plots` (the datasheet's plots, from a sign-off run named by `RUNS`; it adds
matplotlib to `build/venv`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs
every bench of `signoff/comparator_bank.toml` (the drawn bank: DRC, LVS, extraction and its delay row)
and of `signoff/frost_tally.toml` (the column, with the bank extracted wherever a bench names it) at
the corners of the locked limits and judges each figure. Its last line is the verdict, and only
SIGNOFF PASS is signed off. Rows and parts not met or not built yet are listed, each with its
reason, in `signoff/pending`.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the column top |
| layout/ | the comparator bank's layout script (klayout.db), which reads the bank's sizes from cells/ |
| benches/ | ngspice testbenches; `stimulus.py` writes their stimulus files |
| rtl/ | cal_fsm, its co-simulation wrapper and its Icarus testbenches |
| model/ | the real-number column model, its calibration top, and its parameters at the corners and crossings (generated by `make model-params`) |
| flow/ | the script, configuration and constraints that take cal_fsm through the stock OpenROAD flow on sky130hd |
| python/frost_tally/ | the transition finder, the trim search of the linearity bench and the model bench |
| tests/ | pytest tests, their cases and the planted faults |
| tools/ | the block-bench runner, the crossings runner, the bank study, the pfet length study, the model records and the datasheet plots |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | datasheet, design review and failure notes |
