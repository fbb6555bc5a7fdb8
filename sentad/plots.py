"""Datasheet plots from a signoff output folder and from the model records."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from .bench import TARGETS

STAGES = len(TARGETS)
LIMIT_PCT = 20.0
CORNERS = ("tt", "ss_cold", "ff_hot")
COLUMNS = ("row", "where", "value", "unit", "netlist")

# rows that hold the trim bench's thrN_err_pct at each corner, supply and temperature
TRIMMED_ROWS = tuple(f"thr{stage}_trimmed" for stage in range(1, STAGES + 1))
MONOTONIC_ROW = "code_monotonic"
# rows of the width bench, whose run at WIDTH_CORNER prints the transistors' thresholds at each width
WIDTH_ROWS = ("width_thr1", "width_thr4")
WIDTH_CORNER = "tt"
WIDTH_STAGES = (0, 3)
WIDTHS_NS = (25, 50)

CODE_LINE = re.compile(r"^(\d+\.\d+) V: ([01]{4})$")
CODE_LIKE = re.compile(r"^[-+]?[\d.]+ V:")
WHERE = re.compile(r"^(\S+) temp=(\S+) vdd=(\S+)$")
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

SIZE = (6.0, 4.0)
DPI = 100
GENERATOR = "sentad/plots.py"


class PlotError(ValueError):
    """An input of a plot is missing, empty or cannot be read."""


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{what} is {text!r}, not a finite number")
    return value


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


# signoff output

def read_values(path):
    """Rows of signoff's values.csv as dicts, with each value a number."""
    lines = _read(path).splitlines()
    reader = csv.DictReader(lines)
    missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or any(row[column] is None for column in COLUMNS):
            raise PlotError(f"line {number} of {path} does not have {len(COLUMNS)} fields")
        row["value"] = _number(row["value"], f"the value of {row['row']} at {row['where']} (line {number} of {path})")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path} holds no values")
    return rows


def trimmed_errors(rows):
    """Trimmed threshold errors as {(stage, corner, vdd): [(temp, error)]}, with the netlists that they come from."""
    found, netlists = {}, set()
    for row in rows:
        if row["row"] not in TRIMMED_ROWS:
            continue
        match = WHERE.match(row["where"])
        if not match:
            raise PlotError(f"{row['row']} is given at {row['where']!r}, not at a corner, temperature and supply")
        corner, temp, vdd = match.groups()
        key = (TRIMMED_ROWS.index(row["row"]), corner, _number(vdd, f"the supply of {row['where']!r}"))
        found.setdefault(key, []).append((_number(temp, f"the temperature of {row['where']!r}"), row["value"]))
        netlists.add(row["netlist"])
    missing = [name for index, name in enumerate(TRIMMED_ROWS) if not any(key[0] == index for key in found)]
    if missing:
        raise PlotError(f"the values hold no {', '.join(missing)}")
    return {key: sorted(points) for key, points in found.items()}, sorted(netlists)


def code_trials(lines, source="the log"):
    """(amplitude, code text) of each positive trial that a monotonic run logged, Q[3] first in the text."""
    trials = []
    for number, line in enumerate(lines, start=1):
        line = line.strip()
        if not CODE_LIKE.match(line):
            continue
        match = CODE_LINE.match(line)
        if not match:
            raise PlotError(f"line {number} of {source} reads {line!r}, not an amplitude and a 4-bit code")
        trials.append((float(match.group(1)), match.group(2)))
    if not trials:
        raise PlotError(f"{source} logs no amplitude with its code")
    return sorted(trials)


def monotonic_runs(folder, rows):
    """Code trials of the monotonic bench at each corner that the values name, with their netlists."""
    runs = {}
    for row in rows:
        if row["row"] == MONOTONIC_ROW and " " not in row["where"]:
            log = Path(folder) / "monotonic" / row["where"] / "command.log"
            runs[row["where"]] = (code_trials(_read(log).splitlines(), str(log)), row["netlist"])
    if not runs:
        raise PlotError(f"the values of {folder} hold no {MONOTONIC_ROW} row at a corner")
    return runs


def printed_figures(lines, source="the log"):
    """Figures that a command bench printed as 'name = number'; a name printed twice with two values is an error."""
    figures = {}
    for number, line in enumerate(lines, start=1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name = match.group(1)
        value = _number(match.group(2), f"{name} on line {number} of {source}")
        if figures.get(name, value) != value:
            raise PlotError(f"{source} prints {name} as {figures[name]:g} and as {value:g}")
        figures[name] = value
    return figures


def transistor_widths(folder, rows, corner=WIDTH_CORNER):
    """The transistors' thresholds against pulse width from the width bench at one corner, {stage: [(width in ns, threshold)]}, and the netlists."""
    netlists = sorted({row["netlist"] for row in rows if row["row"] in WIDTH_ROWS and row["where"] == corner})
    if not netlists:
        raise PlotError(f"the values of {folder} hold no {' or '.join(WIDTH_ROWS)} row at {corner}")
    log = Path(folder) / "width" / corner / "command.log"
    figures = printed_figures(_read(log).splitlines(), str(log))
    points = {}
    for stage in WIDTH_STAGES:
        for width in WIDTHS_NS:
            name = f"thr{stage + 1}_{width}_v"
            if name not in figures:
                raise PlotError(f"{log} prints no {name}")
            points.setdefault(stage, []).append((float(width), figures[name]))
    return points, netlists


def level(code):
    """Set bits of a code text."""
    return code.count("1")


def is_thermometer(code):
    """No set bit above a clear one, with Q[3] first in the text."""
    return "10" not in code


# model records

def read_table(path):
    """The header and rows of the one Markdown table in a file."""
    rows, ended = [], None
    for number, line in enumerate(_read(path).splitlines(), start=1):
        line = line.strip()
        if not line.startswith("|"):
            if rows and ended is None:
                ended = number
            continue
        if ended is not None:
            raise PlotError(f"the table in {path} breaks off at line {ended} and goes on at line {number}")
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if all(cell and set(cell) <= set("-: ") for cell in cells):
            continue
        if rows and len(cells) != len(rows[0]):
            raise PlotError(f"line {number} of {path} has {len(cells)} cells, not {len(rows[0])}")
        rows.append(cells)
    if len(rows) < 2:
        raise PlotError(f"{path} holds no table with rows")
    return rows[0], rows[1:]


def _record_curves(path, first, what):
    """Thresholds in V against the first column of a record's table, {stage: [(x, threshold)]}."""
    header, rows = read_table(path)
    columns = [f"Q[{stage}] (V)" for stage in range(STAGES)]
    if header[0] != first or header[1:] != columns:
        raise PlotError(f"{path} has the columns {header}, not {first} and {', '.join(columns)}")
    curves = {stage: [] for stage in range(STAGES)}
    for cells in rows:
        x = _number(cells[0], f"{what} in {path}")
        for stage, cell in enumerate(cells[1:]):
            # thresholds past the searched range and failed cells have no point
            if cell.split()[:1] in (["above"], ["below"], ["failed"]):
                continue
            curves[stage].append((x, _number(cell, f"the threshold of Q[{stage}] at {what} {cells[0]} in {path}")))
    if not any(curves.values()):
        raise PlotError(f"{path} holds no threshold")
    return curves


def trim_curves(path):
    """Thresholds in V at each code, {stage: [(code, threshold)]}, from the trim-curve record."""
    return _record_curves(path, "Code", "code")


def width_curves(path):
    """Thresholds in V against pulse width in ns, {stage: [(width, threshold)]}, from the pulse-width record."""
    return _record_curves(path, "Width (ns)", "width")


# drawing

def _figure():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def _save(pyplot, figure, path, source):
    figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR, "Source": str(source)})
    pyplot.close(figure)


# signoff calls a run schematic when any of its cells is simulated from its schematic, which here is
# the bias block, while the drawn core is always taken from its extracted layout
NETLIST_WORDS = {"schematic": "extracted core, bias schematic"}


def _netlist_words(netlists):
    return ", ".join(NETLIST_WORDS.get(netlist, netlist) for netlist in netlists)


def plot_codes(folder, output):
    rows = read_values(Path(folder) / "values.csv")
    runs = monotonic_runs(folder, rows)
    pyplot = _figure()
    figure, axes = pyplot.subplots(figsize=SIZE)
    for index, (corner, (trials, _)) in enumerate(sorted(runs.items(), key=lambda item: _corner_order(item[0]))):
        amplitudes = [amplitude for amplitude, _ in trials]
        levels = [level(code) + 0.04 * (index - 1) for _, code in trials]
        axes.step(amplitudes, levels, where="post", label=corner)
        bubbles = [(amplitude, value) for (amplitude, code), value in zip(trials, levels) if not is_thermometer(code)]
        if bubbles:
            axes.plot(*zip(*bubbles), "x", color="red", label=f"{corner} bubble")
    for target in TARGETS:
        axes.axvline(target, color="grey", linestyle=":", linewidth=0.8)
    axes.set_yticks(range(STAGES + 1), ["0000", "0001", "0011", "0111", "1111"])
    axes.set_xlabel("VMON excursion (V), 50 ns pulse with 5 ns edges")
    axes.set_ylabel("code Q[3:0]")
    axes.set_title(f"Code against amplitude after trim ({_netlist_words(sorted({run[1] for run in runs.values()}))})")
    axes.legend(loc="lower right")
    figure.tight_layout()
    _save(pyplot, figure, output, folder)


def plot_temperature(folder, output):
    errors, netlists = trimmed_errors(read_values(Path(folder) / "values.csv"))
    pyplot = _figure()
    figure, grid = pyplot.subplots(2, 2, figsize=SIZE, sharex=True, sharey=True)
    supplies = sorted({key[2] for key in errors})
    styles = dict(zip(supplies, (("-", "o"), ("--", "s"), (":", "^"), ("-.", "v"))))
    for stage, axes in enumerate(grid.flat):
        for (index, corner, vdd), points in sorted(errors.items(), key=lambda item: (_corner_order(item[0][1]), item[0][2])):
            if index != stage:
                continue
            # corners are drawn a few degrees apart, because quantised errors often coincide
            shift = 3.0 * (_corner_order(corner)[0] - 1)
            line, marker = styles.get(vdd, ("-", "o"))
            axes.plot([temp + shift for temp, _ in points], [error for _, error in points], line, marker=marker, markersize=3,
                      color=f"C{_corner_order(corner)[0]}", label=f"{corner}, {vdd:g} V")
        for limit in (-LIMIT_PCT, LIMIT_PCT):
            axes.axhline(limit, color="grey", linestyle=":", linewidth=0.8)
        axes.set_ylim(-1.25 * LIMIT_PCT, 1.25 * LIMIT_PCT)
        axes.set_title(f"Q[{stage}], {TARGETS[stage]:.2f} V", fontsize=8)
        if stage % 2 == 0:
            axes.set_ylabel("error (%)")
        if stage >= 2:
            axes.set_xlabel("temperature (C)")
    handles, labels = grid.flat[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=6, loc="lower center", ncol=len(CORNERS) * len(supplies))
    figure.suptitle(f"Threshold error after trim set at 27 C and 1.8 V ({_netlist_words(netlists)})", fontsize=9)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    _save(pyplot, figure, output, folder)


def plot_trim(record, output):
    curves = trim_curves(record)
    pyplot = _figure()
    figure, axes = pyplot.subplots(figsize=SIZE)
    for stage, points in curves.items():
        if points:
            axes.plot(*zip(*points), marker="o", markersize=3, label=f"Q[{stage}]")
        axes.axhline(TARGETS[stage], color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("threshold (V)")
    axes.set_xticks(range(0, 16, 2))
    corner = Path(record).stem.removeprefix("trim_curves").strip("_")
    axes.set_title(f"Threshold against trim code (model, {corner} parameters)" if corner else "Threshold against trim code (model)")
    axes.legend(loc="upper left")
    figure.tight_layout()
    _save(pyplot, figure, output, record)


def plot_width(folder, output, record):
    curves = width_curves(record)
    points, netlists = transistor_widths(folder, read_values(Path(folder) / "values.csv"))
    pyplot = _figure()
    figure, axes = pyplot.subplots(figsize=SIZE)
    for stage, curve in curves.items():
        if curve:
            axes.plot(*zip(*curve), marker="o", markersize=3, color=f"C{stage}", label=f"Q[{stage}] model")
        if stage in points:
            axes.plot(*zip(*points[stage]), "s", markersize=6, markerfacecolor="none", color=f"C{stage}",
                      label=f"Q[{stage}] transistors")
    axes.set_xscale("log")
    widths = sorted({width for curve in curves.values() for width, _ in curve})
    axes.set_xticks(widths, [f"{width:g}" for width in widths])
    axes.minorticks_off()
    axes.set_xlabel("pulse width between the middles of the 5 ns edges (ns)")
    axes.set_ylabel("threshold (V)")
    corner = Path(record).stem.removeprefix("pulse_width").strip("_")
    model = f"model with {corner} parameters" if corner else "model"
    axes.set_title(f"Threshold against pulse width at code 8\nlines: {model}, squares: {_netlist_words(netlists)} at "
                   f"{WIDTH_CORNER}", fontsize=8)
    handles, labels = axes.get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, loc="lower center", ncol=STAGES)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    _save(pyplot, figure, output, f"{record}, {folder}")


def _corner_order(corner):
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner)


PLOTS = {"codes": plot_codes, "temperature": plot_temperature, "trim": plot_trim, "width": plot_width}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sentad.plots")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("source", help="signoff's spec folder (codes, temperature, width) or the trim-curve record (trim)")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--record", help="the pulse-width record (width)")
    options = parser.parse_args(arguments)
    if (options.plot == "width") != bool(options.record):
        parser.error("--record goes with the width plot, which needs it")
    try:
        if options.plot == "width":
            plot_width(options.source, options.output, options.record)
        else:
            PLOTS[options.plot](options.source, options.output)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
