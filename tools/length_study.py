"""Stacked threshold-inverter switching points against the pfet length, at the corners and crossings.

For each pfet length the widths that put T(2), T(8) and T(14) on their typical targets are found
at tt, then the three switching points are swept at every corner. Runs go to build/length_study/.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

LIBRARY = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
FOLDER = Path("build/length_study")
NFET_WIDTH, NFET_LENGTH = 2.0, 0.5
LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5]
CORNERS = [("tt", 1.8, 27), ("ss", 1.71, -40), ("ff", 1.89, 85), ("sf", 1.71, -40), ("fs", 1.71, 85),
           ("ss", 1.71, 85), ("ss", 1.89, 85), ("ff", 1.71, -40), ("ff", 1.89, -40),
           ("fs", 1.71, -40), ("fs", 1.89, -40)]
WIDTHS = np.geomspace(0.42, 200, 70)


def switching_points(corner, vdd, temp, length, widths, tag):
    lines = ["* stacked inverters", f'.lib "{LIBRARY}" {corner}', f".temp {temp}", f"vdd vdd 0 {vdd}", "vin in 0 0.9"]
    for index, width in enumerate(widths):
        lines += [f"xp1_{index} m1_{index} in vdd vdd sky130_fd_pr__pfet_01v8 w={width:.4f} l={length}",
                  f"xp2_{index} o{index} in m1_{index} vdd sky130_fd_pr__pfet_01v8 w={width:.4f} l={length}",
                  f"xn2_{index} o{index} in m2_{index} 0 sky130_fd_pr__nfet_01v8 w={NFET_WIDTH} l={NFET_LENGTH}",
                  f"xn1_{index} m2_{index} in 0 0 sky130_fd_pr__nfet_01v8 w={NFET_WIDTH} l={NFET_LENGTH}"]
    lines += [".control", "set num_threads=1", "dc vin 0.4 1.4 0.0005"]
    lines += [f"meas dc vm{index} when v(o{index})=v(in)" for index in range(len(widths))]
    lines += [".endc", ".end"]
    deck = FOLDER / f"{tag}.sp"
    deck.write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, capture_output=True, text=True, check=False).stdout
    found = []
    for index in range(len(widths)):
        match = re.search(rf"^vm{index}\s*=\s*(\S+)", out, re.M)
        found.append(float(match.group(1)) if match else float("nan"))
    return np.array(found)


def sizes(length):
    points = switching_points("tt", 1.8, 27, length, WIDTHS, f"fit_{length}")
    valid = ~np.isnan(points)
    result = []
    for count in (1.5, 7.5, 13.5):
        target = 1.8 * (count + 30) / 75
        if not points[valid].min() <= target <= points[valid].max():
            result.append(None)
        else:
            result.append(float(np.exp(np.interp(target, points[valid], np.log(WIDTHS[valid])))))
    return result


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    with ThreadPoolExecutor(4) as pool:
        fitted = dict(zip(LENGTHS, pool.map(sizes, LENGTHS)))
    for length, widths in fitted.items():
        if widths[1] is None:
            print(f"l = {length}: T(8) out of reach with pfet widths 0.42 to 200 um")
            continue
        reach = widths[0] is not None and widths[2] is not None
        shown = " ".join("-" if width is None else f"{width:.2f}" for width in widths)
        print(f"l = {length}: pfet widths {shown} um, stack area at T(8) {2 * widths[1] * length:.2f} um2"
              + ("" if reach else ", T(2) or T(14) out of reach so the span is not given"))
        used = [width if width is not None else widths[1] for width in widths]
        jobs = [(length, used, corner) for corner in CORNERS]
        with ThreadPoolExecutor(4) as pool:
            for corner, points in zip(CORNERS, pool.map(
                    lambda job: switching_points(*job[2], job[0], job[1], f"run_{job[0]}_{job[2][0]}_{job[2][1]}_{job[2][2]}"), jobs)):
                name, vdd, temp = corner
                lsb = vdd / 75
                span = f"  span = {(points[2] - points[0]) / (12 * lsb):.3f}" if reach else ""
                print(f"  {name} {vdd} V {temp:4d} C  T(8) - vdd/2 = {(points[1] - vdd / 2) / lsb:+.2f} LSB{span}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
