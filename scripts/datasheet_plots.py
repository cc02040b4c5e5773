#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_plots.py  Datasheet curves from a sign-off run's folders
# ------------------------------------------------------------------------------

"""Usage: python3 scripts/datasheet_plots.py SPEC_DIR OUT_DIR RUN

SPEC_DIR is the spec folder of `signoff run signoff/apatite.toml` (values.csv
and one folder a bench), OUT_DIR takes the PNG files, and RUN names the run in
every title. A file or record that a plot needs and cannot find stops the
script with an error; no plot is drawn from part of its data."""

import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from apatite.trim import code_of_gain  # noqa: E402
from apatite.waves import read_wrdata  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:purple"}
PERIOD = 10e-6
SIZE = (6.4, 3.6)


class PlotError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def values(spec, row):
    """(where, value) of every value of a row in values.csv."""
    path = spec / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as handle:
        found = [(line["where"], float(line["value"])) for line in csv.DictReader(handle)
                 if line["row"] == row and line["value"] not in ("", "-")]
    if not found:
        raise PlotError(f"{path} holds no value of row {row}")
    return found


def corner_of(where):
    corner = where.split()[0].split("_")[0]
    if corner not in CORNERS:
        raise PlotError(f"no corner in '{where}'")
    return corner


def run_folders(spec, bench):
    folders = sorted(path for path in (spec / bench).glob("*") if path.is_dir())
    if not folders:
        raise PlotError(f"{spec / bench} holds no run folder")
    return folders


def conditions(folder):
    """Corner and the at-values of a run folder's name, such as ff_rshunt_11.5_temp_27_vdd_1.8."""
    words = folder.name.split("_")
    found = {"corner": words[0]}
    for key, value in zip(words[1::2], words[2::2]):
        found[key] = value
    return found


def printed(text, name, label):
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not match:
        raise PlotError(f"{label}: no '{name}' line")
    return float(match[1])


def finish(figure, path, title, run):
    figure.suptitle(f"{title}\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

LINE = re.compile(r"^\* (trimmed_line|held_line)\s+([\d.]+) mA at KELV\s+([\d.]+) mV: (\S+) V against (\S+) V$", re.M)


def reading_error(spec, out, run):
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]), sharey=False)
    count = 0
    for folder in run_folders(spec, "trim"):
        text = (folder / "command.log").read_text() if (folder / "command.log").is_file() else ""
        points = LINE.findall(text)
        if not points:
            raise PlotError(f"{folder}: no reading line in command.log")
        where = conditions(folder)
        kind = points[0][0]
        axis = axes[0] if kind == "trimmed_line" else axes[1]
        for kelv, marker in (("0.0", "o"), ("100.0", "^")):
            chosen = sorted((float(ma), 100 * (float(read) - float(ideal))) for name, ma, k, read, ideal in points if k == kelv)
            if chosen:
                x, y = zip(*chosen)
                label = f"{where['corner']} {where.get('rshunt', '10')} ohm" + (f" {where['temp']} C" if kind == "held_line" else "")
                axis.plot(x, y, marker=marker, color=COLOURS[where["corner"]], linewidth=0.8, markersize=3,
                          label=label if kelv == "0.0" else None)
        count += 1
    for axis, limit, title in ((axes[0], 0.5, "trimmed at 27 C, 1.8 V"), (axes[1], 1.5, "code held over supply and temperature")):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        axis.axhline(-limit, color="grey", linestyle="--", linewidth=0.8)
        axis.set_xlabel("shunt current (mA)")
        axis.set_ylabel("error against 200 mV/mA (%FS)")
        axis.set_title(f"{title}; limit +-{limit} %FS, dashed", fontsize=8)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=5, ncol=2)
    finish(figure, out / "reading_error.png",
           f"Reading error against the ideal line, {count} trim runs (circles KELV 0 V, triangles 100 mV)", run)


def trim_codes(spec, out, run):
    figure, axis = plt.subplots(figsize=SIZE)
    for folder in run_folders(spec, "trim"):
        text = (folder / "command.log").read_text()
        where = conditions(folder)
        # each corner a little to the side, as they mostly choose the same code
        offset = 0.04 * (CORNERS.index(where["corner"]) - 2)
        axis.plot(float(where.get("rshunt", "10")) + offset, printed(text, "trim_code", folder.name), "o",
                  color=COLOURS[where["corner"]], markersize=4)
    shunts = np.linspace(8.4, 11.6, 60)
    axis.plot(shunts, [code_of_gain(200 / shunt) for shunt in shunts], color="grey", linewidth=0.8,
              label="code of gain 200 mV/mA / Rshunt")
    for corner in CORNERS:
        axis.plot([], [], "o", color=COLOURS[corner], label=corner)
    axis.set_xlabel("shunt (ohm)")
    axis.set_ylabel("trim code")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    finish(figure, out / "trim_code.png", "Trim code chosen by the production trim against the shunt", run)


def output_waveform(spec, out, run):
    folder = spec / "dc" / "tt_sample_1"
    data = read_wrdata(folder / "dc.txt")
    time = data["time"]
    chosen = time >= time[-1] - 4 * PERIOD
    micro = (time[chosen] - time[chosen][0]) * 1e6
    figure, (va_axis, out_axis) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for axis, node, label in ((va_axis, "v(xtop.va)", "VA - KELV"), (out_axis, "v(out)", "OUT - KELV")):
        reading = (data[node] - data["v(kelv)"])[chosen]
        level = float(np.mean(reading[micro >= 20]))
        axis.plot(micro, (reading - level) * 1e3, linewidth=0.8, color="black")
        axis.set_ylabel(f"{label} (mV)\nabout {level:.4f} V", fontsize=8)
        axis.grid(alpha=0.3)
    out_axis.set_xlabel("time (us); the last two periods are the read window")
    finish(figure, out / "output_ripple.png",
           "VA and OUT over the last four chop periods at 5.25 mA\n(tt, sample 1, extracted core)", run)


def noise(spec, out, run):
    found = values(spec, "noise")
    figure, axis = plt.subplots(figsize=SIZE)
    for number, (where, value) in enumerate(found):
        axis.bar(number, value, color=COLOURS[corner_of(where)])
        axis.text(number, value + 0.5, f"{value:.1f}", ha="center", fontsize=7)
    axis.set_xticks(range(len(found)), [where for where, _ in found], fontsize=7)
    axis.axhline(50, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(30, color="grey", linestyle=":", linewidth=0.8)
    axis.set_ylabel("nV/rtHz")
    axis.set_title("limit 50 dashed, stretch 30 dotted", fontsize=8)
    finish(figure, out / "noise.png",
           "Input noise estimate: .noise of the unchopped amplifier at fchop times sqrt(pi^2/8)", run)


def offsets(spec, out, run):
    figure, axis = plt.subplots(figsize=(SIZE[0] * 1.3, SIZE[1]))
    groups = defaultdict(list)
    for row in ("offset", "lv_offset"):
        for where, value in values(spec, row):
            sample = re.search(r"sample (\d+)", where)
            if not sample:
                raise PlotError(f"row {row}: no sample in '{where}'")
            groups[re.sub(r"\s*sample \d+", "", where)].append((int(sample[1]), value))
    for number, (group, points) in enumerate(sorted(groups.items())):
        points.sort()
        axis.plot([number + 0.06 * (sample - 5.5) for sample, _ in points], [value for _, value in points], "o",
                  color=COLOURS[corner_of(group)], markersize=3)
    axis.set_xticks(range(len(groups)), sorted(groups), fontsize=7)
    for limit, style in ((100, "--"), (20, ":")):
        axis.axhline(limit, color="grey", linestyle=style, linewidth=0.8)
        axis.axhline(-limit, color="grey", linestyle=style, linewidth=0.8)
    axis.set_ylabel("input offset (uV)")
    axis.set_title("ten fixed-seed mismatch samples each; limit +-100 dashed, stretch +-20 dotted", fontsize=8)
    axis.grid(alpha=0.3, axis="y")
    finish(figure, out / "offset.png", "Chopped input offset over the mismatch samples, extracted core", run)


def loop_gain(spec, out, run):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for folder in run_folders(spec, "stab"):
        data = read_wrdata(folder / "stab_loop.txt")
        where = conditions(folder)
        frequency = data["frequency"]
        highlight = where["corner"] == "tt" and where.get("temp") == "27"
        for gain, phase, style in (("g1", "p1", "-"), ("g2", "p2", ":")):
            gain_axis.semilogx(frequency, data[gain], style, color=COLOURS[where["corner"]],
                               linewidth=1.2 if highlight else 0.5)
            phase_axis.semilogx(frequency, data[phase] + 180, style, color=COLOURS[where["corner"]],
                                linewidth=1.2 if highlight else 0.5)
    gain_axis.axhline(0, color="grey", linewidth=0.8)
    phase_axis.axhline(45, color="grey", linestyle="--", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase + 180 (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_ylim(-40, 100)
    phase_axis.set_ylim(0, 200)
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3)
    for corner in CORNERS:
        gain_axis.plot([], [], color=COLOURS[corner], label=corner)
    gain_axis.legend(fontsize=6, ncol=5)
    gain_axis.set_title("driving state solid, sampling state dotted; tt at 27 C bold; 45 deg dashed", fontsize=8)
    finish(figure, out / "loop_gain.png", "Loop gain of the chopper amplifier, every corner and temperature", run)


def model_law(spec, out, run):
    figure, axis = plt.subplots(figsize=SIZE)
    pattern = re.compile(r"^\* code\s+(\d+): gain (\S+), law (\S+), (\S+) %$", re.M)
    for folder in run_folders(spec, "model_codes"):
        rows = pattern.findall((folder / "command.log").read_text())
        if len(rows) != 128:
            raise PlotError(f"{folder}: {len(rows)} code lines where 128 were expected")
        corner = conditions(folder)["corner"]
        axis.plot([int(code) for code, *_ in rows], [float(error) for *_, error in rows], color=COLOURS[corner],
                  linewidth=0.8, label=corner)
    axis.axhline(1, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-1, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("gain against G(k) (%)")
    axis.set_ylim(-1.2, 1.2)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    finish(figure, out / "model_gain_law.png", "Model's closed-loop gain against the log law, from block runs", run)


PLOTS = [reading_error, trim_codes, output_waveform, noise, offsets, loop_gain, model_law]


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    spec, out, run = Path(argv[1]), Path(argv[2]), argv[3]
    out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in PLOTS:
            plot(spec, out, run)
    except (PlotError, OSError, KeyError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
