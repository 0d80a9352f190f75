"""Temperature read from the conversion runs"""

import re
import sys
from pathlib import Path

from ragtempsense import backend

TRIM_C = 35.0
FIGURE = re.compile(r"^(\w+) = (\S+)$")
RUN_NAME = re.compile(r"^(?P<corner>[a-z_]+?)_lpmode_(?P<lpmode>[01])(\.0)?_temp_(?P<temp>[0-9.]+)$")
SAMPLE_NAME = re.compile(r"^[a-z_]+?_lpmode_[01](\.0)?_sample_[0-9]+$")
MODES = {"0": "fast", "1": "low-power"}


def run_figures(log):
    """Every "name = number" line of one run's log, the last one of each name."""
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"unreadable figure in {log}: {line!r}") from None
    return figures


def conversion_points(spec):
    """(corner, mode, temperature, code, ideal code) of every conversion run."""
    folders = sorted((spec / "conversion").glob("*"))
    if not folders:
        raise FileNotFoundError(f"no conversion runs under {spec}")
    points = []
    for folder in folders:
        # skip the mismatch samples, which are no point of the nominal curve
        if SAMPLE_NAME.match(folder.name):
            continue
        match = RUN_NAME.match(folder.name)
        if not match:
            raise ValueError(f"unexpected run folder {folder.name}")
        figures = run_figures(folder / "run.log")
        for name in ("code", "ideal_code"):
            if name not in figures:
                raise ValueError(f"no {name} in {folder / 'run.log'}")
        points.append((match["corner"], MODES[match["lpmode"]], float(match["temp"]),
                       figures["code"], figures["ideal_code"]))
    return points


def readout(points):
    """Trim each corner and mode at 35 C and read every code back as a temperature.

    A transistor run has no noise, so its one 35 C code stands for the host's sixteen.
    """
    rows = []
    for corner, mode in sorted({(p[0], p[1]) for p in points}):
        chosen = sorted(p for p in points if p[0] == corner and p[1] == mode)
        trims = [p for p in chosen if p[2] == TRIM_C]
        if len(trims) != 1:
            raise ValueError(f"{corner}, {mode}: no single conversion at {TRIM_C:g} C to trim from")
        delta = backend.trim([int(round(trims[0][3]))] * 16)
        for _, _, temperature, code, _ in chosen:
            read = float(backend.temperature(int(round(code)), delta))
            rows.append((corner, mode, temperature, int(round(code)), delta, read))
    return rows


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m ragtempsense.readout RUN_FOLDER")
        return 2
    points = conversion_points(Path(sys.argv[1]) / "spec")
    print("corner   mode       set (C)  code  trim (mV)  read (C)  error (C)")
    for corner, mode, temperature, code, delta, read in readout(points):
        print(f"{corner:8} {mode:9} {temperature:8.1f} {code:5d} {1e3 * delta:10.3f}"
              f" {read:9.2f} {read - temperature:10.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
