#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bank_study import section

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "crossings"
BLOCKS = ["code_register", "encoder", "phase_generator", "row_driver", "write_drivers"]

# process, temp, vdd, passives
CONDITIONS = {
    "ss_85_1v71": ("ss", 85, 1.71, "typ"),
    "ss_85_1v89": ("ss", 85, 1.89, "typ"),
    "ff_m40_1v71": ("ff", -40, 1.71, "typ"),
    "ff_m40_1v89": ("ff", -40, 1.89, "typ"),
    "fs_m40_1v71": ("fs", -40, 1.71, "typ"),
    "fs_m40_1v89": ("fs", -40, 1.89, "typ"),
    "ss_m40_1v71_rc_low": ("ss", -40, 1.71, "low"),
    "ff_85_1v89_rc_high": ("ff", 85, 1.89, "high"),
}

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.M)
PRINTED = re.compile(r'^\s*echo "([a-z][a-z0-9_]*) = ', re.M)
TROUBLE = re.compile(r"error[: ]|failed|fatal|unknown|not found|aborted|too small|singular", re.I)
PASSIVE = re.compile(r"sky130_fd_pr__(?:res|cap)_\w+|\bcmim\b|\b(?:rsil|rppd|rhigh)\b", re.I)


def models(process, passives):
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    text = "\n".join(section(library, process))

    # the kit pairs its passive corners (ll, hh) with tt transistors only, so the passive
    # parameter and rescap files are swapped into the process section here, as signoff does
    if passives != "typ":
        if "parameters_res_nom" not in text or "res_typical__cap_typical" not in text:
            raise RuntimeError(f"section {process} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")

    lines = text.split("\n")
    for line in lines:
        if line.startswith(".include ") and not Path(line.split()[1]).is_file():
            raise RuntimeError(f"missing model file {line.split()[1]}")
    return lines


def run(job):
    block, condition = job
    process, temp, vdd, passives = CONDITIONS[condition]
    figures, problems = [], []
    try:
        bench = (ROOT / "benches" / "blocks" / f"{block}.sp").read_text()
        cell = ROOT / "cells" / f"{block}.spice"
        passive_count = len(PASSIVE.findall(bench + cell.read_text()))
        title, _, rest = bench.partition("\n")
        header = models(process, passives) + [".option seed=1", f".temp {temp}", f".param vdd={vdd}", f'.include "{cell}"']
        deck = RUNS / f"{block}_{condition}.sp"
        deck.write_text("\n".join([title, *header, rest]))

        environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(RUNS))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=RUNS, env=environment, capture_output=True, text=True)
        log = result.stdout + result.stderr
        deck.with_suffix(".log").write_text(log)

        figures = FIGURE.findall(log)
        if result.returncode:
            problems.append(f"ngspice exit status {result.returncode}")
        missing = set(PRINTED.findall(rest)) - {name for name, _ in figures}
        if not figures or missing:
            problems.append("not printed: " + " ".join(sorted(missing) or ["any figure"]))
        for name, value in figures:
            try:
                number = float(value)
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                problems.append(f"{name} unparsed ({value})")
            elif name in ("errors", "violations") and number != 0:
                problems.append(f"{name} = {value}")
        trouble = [line.strip() for line in log.split("\n") if TROUBLE.search(line)]
        if trouble:
            problems.append(f"simulator: {trouble[0][:80]}")
    except Exception as failure:
        passive_count = None
        problems.append(f"cannot run: {failure}")
    return block, condition, figures, problems, passive_count


def shorten(value):
    try:
        return f"{float(value):.4g}"
    except ValueError:
        return value


def main():
    if not shutil.which("ngspice") or "PDK_ROOT" not in os.environ:
        print("FAIL: ngspice or PDK_ROOT missing")
        return 1
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    jobs = [(block, condition) for block in BLOCKS for condition in CONDITIONS]
    with ThreadPoolExecutor(4) as pool:
        results = list(pool.map(run, jobs))

    failed = 0
    passive_free = []
    for block, condition, figures, problems, passive_count in results:
        verdict = "FAIL" if problems else "PASS"
        failed += bool(problems)
        values = " ".join(f"{name}={shorten(value)}" for name, value in figures)
        print(f"{block:15s} {condition:19s} {verdict}  {values}" + (f"  [{'; '.join(problems)}]" if problems else ""))
        if passive_count == 0 and block not in passive_free:
            passive_free.append(block)

    # a block without kit passives sees its passive-extreme run as the plain transistor corner
    if passive_free:
        print("no kit resistor or capacitor in the bench or cell of: " + ", ".join(passive_free))
    print(f"{len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
