#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bank_study import models

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "crossings"
BLOCKS = ["code_register", "encoder", "offset_dac", "phase_generator", "row_driver", "write_drivers"]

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
PASSIVE = re.compile(r"sky130_fd_pr__(?:res|cap)_\w+|\bcmim\b|\b(?:rsil|rppd|rhigh)\b", re.I)


def run(job):
    block, condition = job
    process, temp, vdd, passives = CONDITIONS[condition]
    command = [str(ROOT / "tools" / "run_block_bench.sh"), block, process, str(temp), str(vdd)]
    if passives != "typ":
        command.append(str(RUNS / f"rc_{passives}_{process}.lib"))
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            capture_output=True, text=True)
    lines = result.stdout.strip().split("\n")
    problems = [] if result.returncode == 0 and lines[-1] == "PASS" else [lines[-1] or "no verdict"]
    return block, condition, FIGURE.findall(result.stdout), problems


def shorten(value):
    try:
        return f"{float(value):.4g}"
    except ValueError:
        return value


def main():
    RUNS.mkdir(parents=True, exist_ok=True)
    try:
        for process, _, _, passives in CONDITIONS.values():
            if passives != "typ":
                (RUNS / f"rc_{passives}_{process}.lib").write_text(models(process, passives) + "\n")
    except (KeyError, OSError, RuntimeError) as failure:
        print(f"FAIL: cannot write the passive models: {failure}")
        return 1

    jobs = [(block, condition) for block in BLOCKS for condition in CONDITIONS]
    with ThreadPoolExecutor(4) as pool:
        results = list(pool.map(run, jobs))

    failed = 0
    for block, condition, figures, problems in results:
        failed += bool(problems)
        values = " ".join(f"{name}={shorten(value)}" for name, value in figures)
        print(f"{block:15s} {condition:19s} {'FAIL' if problems else 'PASS'}  {values}"
              + (f"  [{problems[0]}]" if problems else ""))

    # a block without kit passives sees its passive-extreme run as the plain transistor corner
    passive_free = [block for block in BLOCKS
                    if not PASSIVE.search((ROOT / "benches" / "blocks" / f"{block}.sp").read_text()
                                          + (ROOT / "cells" / f"{block}.spice").read_text())]
    if passive_free:
        print("no kit resistor or capacitor in the bench or cell of: " + ", ".join(passive_free))
    print(f"{len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
