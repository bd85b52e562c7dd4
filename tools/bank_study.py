"""Comparator bank alone: switching points at the corners and crossings, the bow left after the
engine's calibration, and the spread of the switching points over fixed mismatch seeds.

    python3 tools/bank_study.py corners            nominal devices, corners and crossings
    python3 tools/bank_study.py mismatch [--seeds 30] [--corners tt,ss]
    python3 tools/bank_study.py clocked [--seeds 30] [--corners tt,ss]
    python3 tools/bank_study.py fit                the pfet widths for T(i) at tt, written as drawn
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "bank_study"

# process, vdd, temp, passives
CONDITIONS = {
    "tt": ("tt", 1.80, 27, "typ"),
    "ss": ("ss", 1.71, -40, "high"),
    "ff": ("ff", 1.89, 85, "low"),
    "sf": ("sf", 1.71, -40, "typ"),
    "fs": ("fs", 1.71, 85, "typ"),
    "ss_85_171": ("ss", 1.71, 85, "high"),
    "ss_85_189": ("ss", 1.89, 85, "high"),
    "ff_m40_171": ("ff", 1.71, -40, "low"),
    "ff_m40_189": ("ff", 1.89, -40, "low"),
    "fs_m40_171": ("fs", 1.71, -40, "typ"),
    "fs_m40_189": ("fs", 1.89, -40, "typ"),
}

OFFSET_STEP_LSB = 0.15
BOW_NEUTRAL = 3


def section(path, name):
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(process, passives, mismatch=False):
    """The kit's section of a process corner, with its resistor and capacitor files swapped for the
    low or high ones: the kit pairs its passive corners (ll, hh) with tt transistors only."""
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    lines = "\n".join(section(library, process + ("_mm" if mismatch else "")))
    if passives != "typ":
        if "res_nom" not in lines or "res_typical__cap_typical" not in lines:
            raise RuntimeError(f"section {process} names no passive corner to replace")
        lines = lines.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        lines = lines.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    for line in lines.split("\n"):
        if line.startswith(".include ") and not Path(line.split()[1]).is_file():
            raise RuntimeError(f"missing model file {line.split()[1]}")
    return lines


def header(condition, seed):
    process, vdd, temp, passives = CONDITIONS[condition]
    lines = models(process, passives, mismatch=bool(seed))
    return f"{lines}\n.option seed={seed or 1}\n.temp {temp}\n.param vdd={vdd}\n"


def bow_levels(code):
    return "\n".join(f"vbow{bit} bow{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(4))


def deck(condition, seed, code=BOW_NEUTRAL):
    tb = " ".join(f"tb{i}" for i in range(1, 16))
    loads = "\n".join(f"ctb{i} tb{i} 0 4f" for i in range(1, 16))
    return f"""* bank study {condition} seed {seed} trim {code}
{header(condition, seed)}
.include {ROOT}/cells/comparator_bank.spice
vsupply vsrc 0 {{vdd}}
rsupply vsrc vdd 5
vfoot foot 0 {{vdd}}
vpre pre 0 0
vline line 0 {{vdd/2}}
{bow_levels(code)}
xdut line foot pre 0 0 {tb} bow0 bow1 bow2 bow3 vdd 0 comparator_bank
{loads}
.control
set num_threads=1
dc vline 0.2 1.5 0.0005
let half = v(vdd)/2
let i = 1
while i le 15
  meas dc t$&i when v(tb$&i)=half fall=1
  let i = i + 1
end
meas dc supply find i(vsupply) at=0.9
.endc
.end
"""


# footer at 4 ns as in the bank delay bench; the decision is read 19 ns later, where the register
# takes it in the column (25 ns of evaluate less the precharge's 5.9 ns at ss, -40 C)
CLOCKED_READ_NS = 23


def clocked_deck(condition, seed):
    tb = " ".join(f"tb{i}" for i in range(1, 16))
    loads = "\n".join(f"ctb{i} tb{i} 0 4f" for i in range(1, 16))
    return f"""* bank clocked {condition} seed {seed}
{header(condition, seed)}
.include {ROOT}/cells/comparator_bank.spice
vsupply vsrc 0 {{vdd}}
rsupply vsrc vdd 5
vsweep sweep 0 0
vstep linesrc sweep pulse(0 0.9 1n 200p 200p 1 2)
rline linesrc line 100
cline line 0 4p
vfoothold foothold 0 0
vfoot footsrc foothold pulse(0 {{vdd}} 4n 200p 200p 1 2)
rfoot footsrc foot 100
vprehold prehold 0 0
vpre presrc prehold pulse({{vdd}} 0 4n 200p 200p 1 2)
rpre presrc pre 100

* keepers while the line settles, latch 9.4 ns after the footer as the phase generator drives them
* at ss, -40 C; both held low in the dc sweep
vsettle settlesrc 0 pulse(0 {{vdd}} 1n 200p 200p 2.8n 100n)
rsettle settlesrc settle 100
vlatch latchsrc 0 pulse(0 {{vdd}} 13.4n 200p 200p 1 2)
rlatch latchsrc latch 100
{bow_levels(BOW_NEUTRAL)}
xdut line foot pre settle latch {tb} bow0 bow1 bow2 bow3 vdd 0 comparator_bank
{loads}
.csparam vddc={{vdd}}
.control
set num_threads=1
let half = vddc/2
setplot const
let static = vector(16)*0
let low = 0
let high = 0
let middle = 0
let final = 0
let point = 0
alter vfoothold dc = $&vddc
alter vprehold dc = -$&vddc
dc vsweep 0.3 1.6 0.0005
let i = 1
while i le 15
  let point = -1
  meas dc point when v(tb$&i)=$&half fall=1
  if point lt 0
    echo "error: comparator $&i does not switch in the dc sweep"
    quit 1
  end
  let static[i] = point
  let i = i + 1
end
destroy
let i = 1
while i le 15
  let from = static[i] - 0.001
  let to = static[i] + 0.001
  dc vsweep $&from $&to 0.00001
  let point = -1
  meas dc point when v(tb$&i)=$&half fall=1
  if point lt 0
    echo "error: comparator $&i does not switch in its fine dc sweep"
    quit 1
  end
  let static[i] = point
  destroy
  let i = i + 1
end
alter vfoothold dc = 0
alter vprehold dc = 0

* clocked points by bisection over +-20 mV about the static ones, to 20 uV
let i = 1
while i le 15
  let low = static[i] - 0.02
  let high = static[i] + 0.02
  let step = 0
  while step lt 11
    let middle = (low + high)/2
    alter @vstep[pulse] = [ 0 $&middle 1n 200p 200p 1 2 ]
    tran 0.1n {CLOCKED_READ_NS}n
    let final = v(tb$&i)[length(time) - 1]
    destroy
    if final lt half
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let middle = (low + high)/2
  let point = static[i]
  echo "comparator $&i static $&point clocked $&middle"
  let i = i + 1
end
.endc
.end
"""


def simulate_clocked(job):
    condition, seed = job
    folder = RUNS / f"clocked_{condition}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"seed{seed}.sp"
    path.write_text(clocked_deck(condition, seed))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=1800)
    rows = re.findall(r"^comparator (\d+) static (\S+) clocked (\S+)", result.stdout, re.M)
    if result.returncode or len(rows) != 15 or "error:" in result.stdout:
        raise RuntimeError(f"{path}: simulation failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return [(float(static), float(clocked)) for _, static, clocked in rows]


def simulate(job):
    condition, seed, code = job
    folder = RUNS / condition
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"seed{seed}_bow{code}.sp"
    path.write_text(deck(condition, seed, code))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=600)
    values = dict(re.findall(r"^(t\d+|supply)\s+=\s+(\S+)", result.stdout, re.M))
    points = [float(values.get(f"t{i}", "nan")) for i in range(1, 16)]
    if result.returncode or any(not (point > 0) for point in points):
        raise RuntimeError(f"{path}: simulation failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return points, -float(values["supply"]) * 1e6


def calibrate(points):
    """Thresholds against the levels after the engine's passes, in calibrated LSB, and its bow code."""
    lsb = (points[13] - points[1]) / 12
    anchor = points[7] - 7.5 * lsb
    bow = ((points[1] - points[7]) / lsb + 6) / OFFSET_STEP_LSB
    errors = [(point - anchor) / lsb - (index + 0.5) for index, point in enumerate(points)]
    return lsb, errors, bow


def corners(arguments):
    jobs = [(name, 0, BOW_NEUTRAL) for name in CONDITIONS]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        nominal = dict(zip(CONDITIONS, pool.map(simulate, jobs)))
    codes = {}
    for name in CONDITIONS:
        _, _, bow = calibrate(nominal[name][0])
        codes[name] = max(0, min(15, BOW_NEUTRAL + round(bow)))
    jobs = [(name, 0, codes[name]) for name in CONDITIONS if codes[name] != BOW_NEUTRAL]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        trimmed = dict(zip([job[0] for job in jobs], pool.map(simulate, jobs)))
    print("condition   lsb_mv  t8-vdd/2  bow  I_uA  errors before trim (LSB) | after trim")
    for name in CONDITIONS:
        points, current = nominal[name]
        vdd = CONDITIONS[name][1]
        lsb, errors, bow = calibrate(points)
        after = errors
        if name in trimmed:
            # the engine's words were found with the trim off, so the levels stay put
            after = [(point - (points[7] - 7.5 * lsb)) / lsb - (index + 0.5) for index, point in enumerate(trimmed[name][0])]
        worst = max(abs(error) for error in after)
        print(f"{name:11s} {lsb*1e3:6.2f} {(points[7]-vdd/2)/(vdd/75):+7.2f} {bow:+5.1f} {current:6.1f} "
              + " ".join(f"{error:+.2f}" for error in errors)
              + f" | code {codes[name]:2d} worst {worst:.2f}: " + " ".join(f"{error:+.2f}" for error in after))


def mismatch(arguments):
    for name in arguments.corners.split(","):
        jobs = [(name, seed, BOW_NEUTRAL) for seed in range(1, arguments.seeds + 1)]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            samples = list(pool.map(simulate, jobs))
        count = len(samples)
        sigma = []
        for index in range(15):
            values = [points[index] for points, _ in samples]
            mean = sum(values) / count
            sigma.append((sum((value - mean) ** 2 for value in values) / (count - 1)) ** 0.5)
        worst = 0.0
        for points, _ in samples:
            # ideal two-point calibration on comparators 2 and 14
            lsb = (points[13] - points[1]) / 12
            steps = [(points[index + 1] - points[index]) / lsb - 1 for index in range(14)]
            worst = max(worst, max(abs(step) for step in steps))
        current = sum(value for _, value in samples) / count
        print(f"{name}: sigma mV " + " ".join(f"{value*1e3:.2f}" for value in sigma))
        print(f"{name}: worst dnl after ideal two-point calibration = {worst:.3f} LSB over {count} seeds, "
              f"bank current at mid-supply {current:.1f} uA")


def clocked(arguments):
    for name in arguments.corners.split(","):
        seeds = list(range(1, arguments.seeds + 1))
        with ThreadPoolExecutor(arguments.jobs) as pool:
            samples = list(pool.map(simulate_clocked, [(name, seed) for seed in seeds]))
        print(f"{name}: comparator, static and clocked switching points (V), clocked minus static (mV), each seed")
        for seed, points in zip(seeds, samples):
            for index, (static, clocked) in enumerate(points):
                edge = " at the search's edge" if abs(clocked - static) > 0.0199 else ""
                print(f"{name} seed {seed:2d} comparator {index + 1:2d} {static:.5f} {clocked:.5f} "
                      f"{(clocked - static) * 1e3:+7.3f}{edge}")
        count = len(samples)
        print(f"{name}: per comparator over {count} seeds, mean and sigma of clocked minus static (mV), "
              f"sigma of static and clocked (mV)")
        worst = 0.0
        for index in range(15):
            differences = [(points[index][1] - points[index][0]) * 1e3 for points in samples]
            mean = sum(differences) / count
            spread = (sum((value - mean) ** 2 for value in differences) / max(1, count - 1)) ** 0.5
            sigmas = []
            for column in (0, 1):
                values = [points[index][column] * 1e3 for points in samples]
                average = sum(values) / count
                sigmas.append((sum((value - average) ** 2 for value in values) / max(1, count - 1)) ** 0.5)
            worst = max(worst, max(abs(value) for value in differences))
            print(f"{name} comparator {index + 1:2d} mean {mean:+7.3f} sigma {spread:6.3f} "
                  f"static sigma {sigmas[0]:6.3f} clocked sigma {sigmas[1]:6.3f}")
        print(f"{name}: largest clocked minus static = {worst:.3f} mV over {count} seeds")

# sizing: the neutral points at tt, 1.8 V, 27 C on T(i) = vdd (i + 29.5)/75, by the pfet width
# alone (the nfet keeps its width and with it the area that sets the spread)
FIT_TOLERANCE_V = 50e-6
FIT_ROUNDS = 8


def fit_deck(bank, name):
    tb = " ".join(f"tb{i}" for i in range(1, 16))
    loads = "\n".join(f"ctb{i} tb{i} 0 4f" for i in range(1, 16))
    return f"""* bank fit {name}
{header("tt", 0)}
.include {bank}
vsupply vsrc 0 {{vdd}}
rsupply vsrc vdd 5
vfoot foot 0 {{vdd}}
vpre pre 0 0
vline linesrc 0 {{vdd/2}}
rline linesrc line 100
{bow_levels(BOW_NEUTRAL)}
xdut line foot pre 0 0 {tb} bow0 bow1 bow2 bow3 vdd 0 comparator_bank
{loads}
.csparam vddc={{vdd}}
.control
set num_threads=1
let half = vddc/2
dc vline 0.5 1.3 0.002
set coarse = $curplot
foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot $coarse
  let crossing = -1
  meas dc crossing when v(tb$i)=half fall=1
  let start = crossing - 1.1e-3
  let stop = crossing + 1.1e-3
  dc vline $&start $&stop 2e-5
  let crossing = -1
  meas dc crossing when v(tb$i)=half fall=1
  echo "point $i $&crossing"
end
.endc
.end
"""


def fit_points(widths, name):
    folder = RUNS / "fit"
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "cells" / "comparator_bank.spice").read_text()
    for index, wp in enumerate(widths, start=1):
        text, count = re.subn(rf"^(x{index} line .* tiq_comparator) wp=\S+", rf"\g<1> wp={wp:.4f}", text, flags=re.M)
        if count != 1:
            raise RuntimeError(f"comparator {index} not found in the bank's schematic")
    bank = folder / f"{name}.spice"
    bank.write_text(text)
    path = folder / f"{name}.sp"
    path.write_text(fit_deck(bank, name))
    result = subprocess.run(["ngspice", "-b", "-n", str(path)], capture_output=True, text=True, cwd=folder, timeout=900)
    found = dict(re.findall(r"^point (\d+) (\S+)", result.stdout, re.M))
    try:
        points = [float(found[str(index)]) for index in range(1, 16)]
    except (KeyError, ValueError):
        points = []
    if result.returncode or len(points) != 15 or min(points) <= 0:
        raise RuntimeError(f"{path}: simulation failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return points


def fit(arguments):
    text = (ROOT / "cells" / "comparator_bank.spice").read_text()
    widths = [float(re.search(rf"^x{index} line .* tiq_comparator wp=(\S+)", text, re.M)[1]) for index in range(1, 16)]
    vdd = CONDITIONS["tt"][1]
    targets = [vdd * (index + 29.5) / 75 for index in range(1, 16)]
    points = fit_points(widths, "round0")
    print("round 0 errors (mV): " + " ".join(f"{(p - t) * 1e3:+.2f}" for p, t in zip(points, targets)))
    nudged = [w * 1.03 for w in widths]
    moved = fit_points(nudged, "slope")
    slopes = [(b - a) / math.log(1.03) for a, b in zip(points, moved)]
    tried = {tuple(widths)}
    for round_ in range(1, FIT_ROUNDS + 1):
        if max(abs(p - t) for p, t in zip(points, targets)) < FIT_TOLERANCE_V:
            break
        rounded = [round(w * math.exp((t - p) / s), 2) for w, p, t, s in zip(widths, points, targets, slopes)]
        # rounding to 0.01 um can leave the error above the tolerance with the widths going round
        if tuple(rounded) in tried:
            break
        tried.add(tuple(rounded))
        widths = rounded
        points = fit_points(widths, f"round{round_}")
        print(f"round {round_} errors (mV): " + " ".join(f"{(p - t) * 1e3:+.2f}" for p, t in zip(points, targets)))
    print("wp " + " ".join(f"{w:.2f}" for w in widths))
    print(f"largest error {max(abs(p - t) for p, t in zip(points, targets)) * 1e3:.3f} mV")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=["corners", "mismatch", "clocked", "fit"])
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()
    {"corners": corners, "mismatch": mismatch, "clocked": clocked, "fit": fit}[arguments.study](arguments)


if __name__ == "__main__":
    sys.exit(main())
