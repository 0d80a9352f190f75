"""Datasheet plots from a sign-off run"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ragtempsense.readout import conversion_points  # noqa: E402

MODES_PLOTTED = ("fast", "lowpower")
SIZE = (5.0, 3.4)


def inaccuracy_rows(spec):
    """Error statistics of the model against temperature, for each corner."""
    tables = {}
    for path in sorted((spec / "model").glob("*/inaccuracy.csv")):
        with path.open() as handle:
            lines = [line for line in handle if not line.startswith("#")]
        rows = [{key: float(value) for key, value in row.items()}
                for row in csv.DictReader(lines)]
        if not rows:
            raise ValueError(f"{path} has no rows")
        tables[path.parent.name] = rows
    if not tables:
        raise FileNotFoundError(f"no model results under {spec}")
    return tables


def budget_rows(spec):
    """Error budget rows of the model for each corner."""
    tables = {}
    for path in sorted((spec / "model").glob("*/budget.csv")):
        with path.open() as handle:
            lines = [line for line in handle if not line.startswith("#")]
        rows = list(csv.DictReader(lines))
        if not rows:
            raise ValueError(f"{path} has no rows")
        try:
            for row in rows:
                row["temperature_c"] = float(row["temperature_c"])
                row["spread_c"] = float(row["spread_c"])
        except (KeyError, ValueError) as error:
            raise ValueError(f"{path}: unreadable budget ({error})") from None
        tables[path.parent.name] = rows
    if not tables:
        raise FileNotFoundError(f"no model budget under {spec}")
    return tables


def plot_budget(rows, corner, out):
    sources = list(dict.fromkeys(row["source"] for row in rows))
    series = sorted({(row["temperature_c"], row["reading"]) for row in rows},
                    key=lambda item: (item[0], item[1] != "fast"))
    spread = {(row["source"], row["temperature_c"], row["reading"]): row["spread_c"]
              for row in rows}
    figure, axis = plt.subplots(figsize=(SIZE[0] * 1.6, SIZE[1]))
    width = 0.8 / len(series)
    for number, (temperature, reading) in enumerate(series):
        label = f"{temperature:g} C, {'DEM pair' if reading == 'dem' else 'one conversion'}"
        axis.bar([k + (number - (len(series) - 1) / 2) * width for k in range(len(sources))],
                 [spread[(source, temperature, reading)] for source in sources], width,
                 label=label)
    axis.set_xticks(range(len(sources)))
    axis.set_xticklabels(sources, fontsize=8)
    axis.set_ylabel("|mean| + 3 sigma (C)")
    axis.set_title(f"Error budget at {corner}, each source with noise and quantisation",
                   fontsize=9)
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_codes(points, out):
    figure, (codes, errors) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    series = sorted({(corner, mode) for corner, mode, *_ in points})
    markers = "osd^v"
    for number, (corner, mode) in enumerate(series):
        chosen = sorted(p for p in points if p[0] == corner and p[1] == mode)
        temps = [p[2] for p in chosen]
        style = markers[number % len(markers)] + "-"
        codes.plot(temps, [p[3] for p in chosen], style, label=f"{corner}, {mode}")
        errors.plot(temps, [p[3] - p[4] for p in chosen], style, label=f"{corner}, {mode}")
    for limit in (-4, 4):
        errors.axhline(limit, color="k", linewidth=0.8, linestyle="--")
    codes.set_ylabel("Code")
    errors.set_ylabel("Code - 6144 dV_EB/V_EB2 (LSB)")
    for axis in (codes, errors):
        axis.set_xlabel("Temperature (C)")
        axis.grid(True, alpha=0.3)
    codes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_inaccuracy(tables, out):
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]), sharey=True)
    for axis, mode in zip(axes, MODES_PLOTTED):
        for corner, rows in tables.items():
            temps = [row["temperature_c"] for row in rows]
            mean = [row[f"mean_{mode}_c"] for row in rows]
            sigma = [row[f"sigma_{mode}_c"] for row in rows]
            line, = axis.plot(temps, mean, label=corner)
            axis.fill_between(temps, [m - 3 * s for m, s in zip(mean, sigma)],
                              [m + 3 * s for m, s in zip(mean, sigma)],
                              color=line.get_color(), alpha=0.15)
        for limit in (-2.5, 2.5):
            axis.axhline(limit, color="k", linewidth=0.8, linestyle="--")
        axis.set_title("fast mode" if mode == "fast" else "low-power mode", fontsize=9)
        axis.set_xlabel("Temperature (C)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("Error after trim at 35 C (C)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        print("usage: python3 -m ragtempsense.plots RUN_FOLDER OUT_FOLDER")
        return 2
    spec = Path(sys.argv[1]) / "spec"
    out = Path(sys.argv[2])

    # code against temperature
    points = conversion_points(spec)
    print(f"plots: {len(points)} conversion runs")
    plot_codes(points, out / "datasheet_code.png")

    # error after trim
    tables = inaccuracy_rows(spec)
    print(f"plots: model results at {', '.join(tables)}")
    plot_inaccuracy(tables, out / "datasheet_inaccuracy.png")

    # error budget at the typical corner
    budgets = budget_rows(spec)
    corner = "tt" if "tt" in budgets else sorted(budgets)[0]
    print(f"plots: error budget at {corner}")
    plot_budget(budgets[corner], corner, out / "datasheet_budget.png")
    print(f"plots: wrote {out / 'datasheet_code.png'}, {out / 'datasheet_inaccuracy.png'} "
          f"and {out / 'datasheet_budget.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
