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
 gain[4:0] ───► gain DAC (split groups, floating when off) ────────────────┤ column line
 bias array, reset switch ─────────────────────────────────────────────────┘
 column line ─► 15 stacked TIQ comparators + footers ─► encoder ─► register ─► code[3:0]
                                                               └─► cal_fsm (rtl/)
 clk, en ─► phase generator ─► rst, drive, foot
```

The design, its trims and calibration are described in [the datasheet](doc/datasheet.rst). The
review of the plan, the comparator drift table and the trim choices are in
[the design review](doc/design_review.rst), and each design failure met so far is in
[the failure notes](doc/failures.rst).

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine with the project's tools (ngspice, Icarus
Verilog and `signoff`) and the SKY130 kit under `$PDK_ROOT`:

```
make sim     # builds the engine and runs the column at tt, printing its codes and figures
make test    # pytest, then signoff run signoff/frost_tally.toml
```

`make test` builds a Python environment in `build/venv` with pytest and NumPy, which the
transition finder uses. `.ci/run` installs the system packages it needs and calls `make test`.

Other targets, outside CI: `make drift` (bank switching points at the corners and crossings),
`make length-study` (pfet length study), `make line` (line levels and settling at ss and ff),
`make blocks` (block testbenches of the logic cells), `make logic` and `make reset` (the engine's
testbenches in Icarus).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs
every bench of `signoff/frost_tally.toml` at the corners of the locked limits and judges each figure.
Its last line is the verdict, and only SIGNOFF PASS is signed off. Rows and parts not met or not
built yet are listed, each with its reason, in `signoff/pending`.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the column top |
| benches/ | ngspice testbenches; `stimulus.py` writes their stimulus files |
| rtl/ | cal_fsm, its co-simulation wrapper and its Icarus testbenches |
| python/frost_tally/ | the transition finder and the linearity figures |
| tests/ | pytest tests, their cases and the planted fault |
| tools/ | the block-bench runner and the pfet length study |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | datasheet, design review and failure notes |
