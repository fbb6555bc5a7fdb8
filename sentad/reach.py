"""Trim reach of each stage against its untrimmed error plus three sigma of mismatch, from a signoff run of the macro."""

import argparse
import math
import re
import sys
from pathlib import Path

from . import plots
from .bench import TARGETS

STAGES = len(TARGETS)
SIGMAS = 3
# the stretch rows hold the thresholds' sigma over mean at code 8 under mismatch
SIGMA_ROW = "thr{stage}_sigma"
FIGURE = re.compile(r"^(thr(\d)_(untrimmed_err|reach)_pct) = (\S+)\s*$")


class ReachError(ValueError):
    """An input of the reach table is missing or cannot be read."""


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReachError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ReachError(f"{what} is {text!r}, not a finite number")
    return value


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReachError(f"cannot read {path}: {error.strerror}") from None


def sigmas(values_csv):
    """Sigma over mean of each stage's threshold from the run's values.csv, as shares."""
    try:
        rows = plots.read_values(values_csv)
    except plots.PlotError as error:
        raise ReachError(str(error)) from None
    names = {SIGMA_ROW.format(stage=stage): stage for stage in range(1, STAGES + 1)}
    found = {names[row["row"]]: row["value"] for row in rows if row["row"] in names}
    missing = [SIGMA_ROW.format(stage=stage) for stage in range(1, STAGES + 1) if stage not in found]
    if missing:
        raise ReachError(f"{values_csv} has no row {', '.join(missing)}")
    return found


def corner_figures(log):
    """Each stage's untrimmed error and trim reach, in %, from the rejection bench's log at one corner."""
    found = {}
    for line in _read(log).splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name, stage, kind, text = match.groups()
            found[int(stage), kind] = _number(text, f"{name} in {log}")
    missing = [f"thr{stage}_{kind}_pct" for stage in range(1, STAGES + 1) for kind in ("untrimmed_err", "reach")
               if (stage, kind) not in found]
    if missing:
        raise ReachError(f"{log} prints no {', '.join(missing)}")
    return found


def table(sigma, figures, sigmas_taken=SIGMAS):
    """Rows of (stage, untrimmed %, sigma %, need %, reach %, margin in points). A stage is met where margin >= 0."""
    rows = []
    for stage in range(1, STAGES + 1):
        untrimmed, reach = figures[stage, "untrimmed_err"], figures[stage, "reach"]
        spread = 100 * sigma[stage]
        need = untrimmed - sigmas_taken * spread
        rows.append((stage, untrimmed, spread, need, reach, need - reach))
    return rows


def report(spec, corner):
    rows = table(sigmas(Path(spec) / "values.csv"), corner_figures(Path(spec) / "rejection" / corner / "command.log"))
    lines = [f"trim reach at {corner} against the untrimmed error less {SIGMAS} sigma of mismatch (sigma from the 30 samples at tt)",
             "stage  untrimmed %  sigma %  need %  reach %  margin"]
    for stage, untrimmed, spread, need, reach, margin in rows:
        lines.append(f"{stage:5d}  {untrimmed:11.1f}  {spread:7.1f}  {need:6.1f}  {reach:7.1f}  "
                     f"{margin:+6.1f} {'met' if margin >= 0 else 'missed'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sentad.reach", description=__doc__)
    parser.add_argument("spec", help="the spec folder of a signoff run of the macro, such as build/signoff/sentad/spec")
    parser.add_argument("--corner", default="ff_hot")
    args = parser.parse_args(argv)
    try:
        print("\n".join(report(args.spec, args.corner)))
    except ReachError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
