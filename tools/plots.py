#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"
RUNS = ROOT / "build" / "signoff" / "frost_tally" / "spec"
DRIFT_LOG = ROOT / "build" / "model_drift.log"
GDS = ROOT / "build" / "gds" / "comparator_bank.gds"

LEVELS = 16
COMPARATORS = 15
MODEL_CORNERS = ["tt", "ss", "ff"]
LINEARITY_CORNERS = ["tt", "ss"]
SAMPLES = 30
DNL_LIMIT = 0.5
DRIFT_TEMPS = [-40, -15, 10, 27, 35, 60, 85]
DRIFT_REFERENCE = 27

SIZE = (6.4, 4.0)
DPI = 100
LAYOUT_SIZE = (6.4, 3.4)
LAYOUT_PIXELS = (560, 230)

# name, gds layer and datatype, colour and KLayout dither pattern (0 solid, 1 hollow), drawn bottom first
LAYERS = [
    ("diff", 65, 20, "#3cb043", 0),
    ("tap", 65, 44, "#8fd19e", 0),
    ("poly", 66, 20, "#d62728", 0),
    ("li1", 67, 20, "#c08a3e", 1),
    ("met1", 68, 20, "#1f5fd6", 1),
    ("met2", 69, 20, "#c238b5", 1),
    ("met3", 70, 20, "#12a4b8", 1),
    ("met4", 71, 20, "#b8a212", 1),
    ("capm", 89, 44, "#6a3d9a", 1),
]

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.M)
FAILED = re.compile(r"^(frost_tally\.\w+: .*)$", re.M)
DRIFT_LINE = re.compile(r"^tt_(m?)(\d+) switching points at bow code (\d+):(.*)$", re.M)


class PlotError(Exception):
    pass


def read_text(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: {getattr(error, 'strerror', None) or error}") from None


def number(path, name, text):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}: unreadable {name} ({text!r})") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} is {text}")
    return value


def read_figures(path, names):
    text = read_text(path)
    failed = FAILED.search(text)
    if failed:
        raise PlotError(f"{path}: the run failed ({failed.group(1)})")
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(value)
    values = []
    for name in names:
        if name not in found:
            raise PlotError(f"{path}: no {name}")
        if len(found[name]) > 1:
            raise PlotError(f"{path}: {name} is printed {len(found[name])} times")
        values.append(number(path, name, found[name][0]))
    return values


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "figure.titlesize": 9})
    return plt


def save(figure, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.png"
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    pyplot().close(figure)
    print(f"{os.path.relpath(path)}: {path.stat().st_size / 1000:.1f} kB")


# levels and switching points

def read_levels(arguments):
    data = {}
    for corner in MODEL_CORNERS:
        path = arguments.runs / "model" / corner / "command.log"
        levels = read_figures(path, [f"level_{count}_v" for count in range(LEVELS)])
        points = read_figures(path, [f"threshold_{index}_v" for index in range(1, COMPARATORS + 1)])
        if any(upper <= lower for lower, upper in zip(levels, levels[1:])):
            raise PlotError(f"{path}: the levels do not rise with the count")
        data[corner] = levels, points
    return data


def draw_levels(data, folder):
    plt = pyplot()
    figure = plt.figure(figsize=SIZE)
    grid = figure.add_gridspec(2, len(MODEL_CORNERS), height_ratios=[3, 2], hspace=0.55, wspace=0.3,
                               left=0.09, right=0.98, top=0.89, bottom=0.11)
    figure.suptitle("Line levels and switching points after calibration")
    counts = range(LEVELS)
    between = [index - 0.5 for index in range(1, COMPARATORS + 1)]

    for column, corner in enumerate(MODEL_CORNERS):
        levels, points = data[corner]
        axes = figure.add_subplot(grid[0, column])
        axes.plot(counts, levels, "o", markersize=3, color="tab:blue", label="level")
        axes.hlines(points, [x - 0.35 for x in between], [x + 0.35 for x in between],
                    color="tab:red", linewidth=1.2, label="switching point")
        axes.set_title(corner)
        axes.set_xlabel("count")
        axes.set_xticks(range(0, LEVELS, 5))
        axes.grid(alpha=0.3)
        if column == 0:
            axes.set_ylabel("line (V)")
            axes.legend(loc="upper left", fontsize=7, frameon=False)

    # placement of switching point k between levels k-1 and k
    axes = figure.add_subplot(grid[1, :])
    for corner, marker in zip(MODEL_CORNERS, "os^"):
        levels, points = data[corner]
        placement = [(point - levels[index]) / (levels[index + 1] - levels[index])
                     for index, point in enumerate(points)]
        axes.plot(range(1, COMPARATORS + 1), placement, marker, markersize=4, fillstyle="none",
                  linestyle="-", linewidth=0.6, label=corner)
    axes.axhline(0.5, color="gray", linestyle="--", linewidth=0.8, label="centred")
    low, high = min(0.0, axes.get_ylim()[0]), max(1.0, axes.get_ylim()[1])
    axes.set_ylim(low, high + 0.35 * (high - low))
    axes.set_xticks(range(1, COMPARATORS + 1))
    axes.set_xlabel("switching point k")
    axes.set_ylabel("placement (LSB)")
    axes.set_title("switching point k placed between levels k-1 and k")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", ncol=len(MODEL_CORNERS) + 1, fontsize=7, frameon=False)
    save(figure, folder, "levels_thresholds")


# dnl over the mismatch samples

def read_dnl(arguments):
    folder = arguments.runs / "linearity"
    data = {}
    for corner in LINEARITY_CORNERS:
        expected = {f"{corner}_sample_{sample}" for sample in range(1, SAMPLES + 1)}
        present = {path.name for path in folder.glob(f"{corner}_sample_*")}
        if present != expected:
            missing = sorted(expected - present, key=lambda name: int(name.rsplit("_", 1)[1]))
            extra = sorted(present - expected)
            raise PlotError(f"{folder}: {corner} needs exactly samples 1 to {SAMPLES}"
                            + (f", missing {' '.join(missing)}" if missing else "")
                            + (f", unexpected {' '.join(extra)}" if extra else ""))
        data[corner] = [read_figures(folder / f"{corner}_sample_{sample}" / "command.log", ["dnl_max_lsb"])[0]
                        for sample in range(1, SAMPLES + 1)]
    return data


def draw_dnl(data, folder):
    plt = pyplot()
    figure, panels = plt.subplots(len(LINEARITY_CORNERS), 1, figsize=SIZE, sharex=True)
    figure.subplots_adjust(left=0.09, right=0.97, top=0.88, bottom=0.12, hspace=0.35)
    figure.suptitle(f"Worst DNL after calibration over {SAMPLES} mismatch samples")
    width = 0.05
    top = max(DNL_LIMIT + 2 * width, max(max(values) for values in data.values()) + width)
    bins = [index * width for index in range(math.ceil(top / width) + 1)]

    for axes, corner in zip(panels, LINEARITY_CORNERS):
        values = data[corner]
        over = sum(value > DNL_LIMIT for value in values)
        axes.hist(values, bins=bins, color="tab:blue", edgecolor="white")
        axes.axvline(DNL_LIMIT, color="tab:red", linestyle="--", linewidth=1)
        axes.set_ylim(0, 1.3 * axes.get_ylim()[1])
        axes.text(DNL_LIMIT, 0.96, f" limit {DNL_LIMIT} LSB", color="tab:red", ha="left", va="top",
                  transform=axes.get_xaxis_transform())
        axes.set_title(f"{corner}: worst {max(values):.2f} LSB, {over} of {len(values)} above the limit")
        axes.set_ylabel("samples")
        axes.yaxis.get_major_locator().set_params(integer=True)
        axes.grid(alpha=0.3)
    panels[-1].set_xlabel("worst DNL (LSB)")
    panels[-1].set_xlim(0, bins[-1])
    save(figure, folder, "dnl_distribution")


# switching points over temperature

def read_drift(arguments):
    path = arguments.drift
    text = read_text(path)
    found = {}
    codes = set()
    for minus, degrees, code, values in DRIFT_LINE.findall(text):
        temp = -int(degrees) if minus else int(degrees)
        if temp in found:
            raise PlotError(f"{path}: switching points at {temp} C are printed twice")
        fields = values.split()
        if len(fields) != COMPARATORS:
            raise PlotError(f"{path}: {len(fields)} switching points at {temp} C, not {COMPARATORS}")
        found[temp] = [number(path, f"switching point at {temp} C", field) for field in fields]
        codes.add(int(code))
    missing = [temp for temp in DRIFT_TEMPS if temp not in found]
    if missing:
        raise PlotError(f"{path}: no switching points at {', '.join(f'{temp} C' for temp in missing)}")
    if len(codes) != 1:
        raise PlotError(f"{path}: the switching points are at different bow codes")
    return codes.pop(), {temp: found[temp] for temp in DRIFT_TEMPS}


def draw_drift(data, folder):
    plt = pyplot()
    code, points = data
    figure, axes = plt.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.1, right=0.93, top=0.9, bottom=0.12)
    colours = plt.get_cmap("viridis")
    reference = points[DRIFT_REFERENCE]
    # 15 antialiased lines took the PNG past 60 kB, so they are drawn aliased
    for index in range(COMPARATORS):
        shift = [1000 * (points[temp][index] - reference[index]) for temp in DRIFT_TEMPS]
        axes.plot(DRIFT_TEMPS, shift, linewidth=1, antialiased=False,
                  color=colours(index / (COMPARATORS - 1)))
    axes.axhline(0, color="gray", linewidth=0.6)
    axes.set_xticks(DRIFT_TEMPS)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel(f"shift from {DRIFT_REFERENCE} °C (mV)")
    figure.suptitle(f"Switching points over temperature at tt (bow code {code})")

    scale = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(0.5, COMPARATORS + 0.5))
    bar = figure.colorbar(scale, ax=axes, pad=0.02, fraction=0.04,
                          boundaries=[index + 0.5 for index in range(COMPARATORS + 1)])
    bar.set_ticks([1, 5, 10, 15])
    bar.set_label("switching point")
    save(figure, folder, "drift")


# bank layout

def render_layout(gds, png):
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    box = view.cellview(index).cell.dbbox()
    scale = min(LAYOUT_PIXELS[0] / box.width(), LAYOUT_PIXELS[1] / box.height())
    view.save_image_with_options(png, round(scale * box.width()), round(scale * box.height()), 0, 1, 0,
                                 db.DBox(box), False)
    drawn = {(info.layer, info.datatype) for info in view.cellview(index).layout().layer_infos()}
    print(f"box = {box.left} {box.bottom} {box.right} {box.top}")
    print("layers =", " ".join(name for name, layer, datatype, *_ in LAYERS if (layer, datatype) in drawn))


def read_layout(arguments):
    gds = arguments.gds
    if not gds.is_file():
        raise PlotError(f"{gds}: no such file")
    python = os.environ.get("PYTHON_EXE", "python3")
    with tempfile.TemporaryDirectory() as folder:
        png = Path(folder) / "layout.png"
        result = subprocess.run([python, __file__, "--render-layout", str(gds), str(png)],
                                capture_output=True, text=True)
        found = re.search(r"^box = (\S+) (\S+) (\S+) (\S+)$", result.stdout, re.M)
        drawn = re.search(r"^layers = (.*)$", result.stdout, re.M)
        if result.returncode or not found or not drawn or not png.is_file():
            detail = (result.stderr.strip().splitlines() or ["no image"])[-1]
            raise PlotError(f"{gds}: KLayout in {python} did not render the layout ({detail})")
        pyplot()
        import matplotlib.image
        image = matplotlib.image.imread(png)
    return gds.stem, image, [float(value) for value in found.groups()], drawn.group(1).split()


def draw_layout(data, folder):
    plt = pyplot()
    cell, image, (left, bottom, right, top), drawn = data
    rows, columns = image.shape[:2]
    width, height = LAYOUT_SIZE[0] * DPI, LAYOUT_SIZE[1] * DPI

    # the image is placed pixel for pixel, so it is drawn without resampling
    figure = plt.figure(figsize=LAYOUT_SIZE)
    axes = figure.add_axes([56 / width, 78 / height, columns / width, rows / height])
    axes.imshow(image, extent=[left, right, bottom, top], interpolation="nearest", aspect="auto")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    figure.suptitle(f"Drawn comparator bank ({cell}, {right - left:.1f} µm × {top - bottom:.1f} µm)")
    shown = [(name, colour) for name, _, _, colour, _ in LAYERS if name in drawn]
    handles = [plt.Rectangle((0, 0), 1, 1, color=colour) for _, colour in shown]
    figure.legend(handles, [name for name, _ in shown], loc="lower center", ncol=len(shown), fontsize=7,
                  frameon=False, handlelength=1.2, columnspacing=1.2)
    save(figure, folder, "bank_layout")


PLOTS_MADE = {
    "levels_thresholds": (read_levels, draw_levels),
    "dnl_distribution": (read_dnl, draw_dnl),
    "drift": (read_drift, draw_drift),
    "bank_layout": (read_layout, draw_layout),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="?", type=Path, default=RUNS, metavar="RUNS_FOLDER")
    parser.add_argument("--drift", type=Path, default=DRIFT_LOG, metavar="LOG")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--only", metavar="NAME[,NAME]", help=f"a subset of {','.join(PLOTS_MADE)}")
    parser.add_argument("--out", type=Path, default=PLOTS, metavar="FOLDER")
    parser.add_argument("--render-layout", nargs=2, metavar=("GDS", "PNG"), help=argparse.SUPPRESS)
    arguments = parser.parse_args()

    if arguments.render_layout:
        render_layout(*arguments.render_layout)
        return 0

    names = arguments.only.split(",") if arguments.only else list(PLOTS_MADE)
    unknown = [name for name in names if name not in PLOTS_MADE]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)} (choose from {', '.join(PLOTS_MADE)})")

    # every input is read before any plot is written
    data, problems = {}, []
    for name in names:
        try:
            data[name] = PLOTS_MADE[name][0](arguments)
        except PlotError as error:
            problems.append(f"{name}: {error}")
    if problems:
        for problem in problems:
            print(f"plots: {problem}", file=sys.stderr)
        print("plots: nothing written", file=sys.stderr)
        return 1

    for name in names:
        PLOTS_MADE[name][1](data[name], arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
