#!/usr/bin/env python3
# ------------------------------------------------------------------
# sense.py  sense sweep and stress-voltage projection plots
# ------------------------------------------------------------------
import argparse
import os
import sys

from tables import Garbled, Missing, read_table, replace_file

# ------------------------------------------------------------------
# settings
# ------------------------------------------------------------------
SWEEP_COLUMNS = ["supply_v", "fresh_period_ns", "aged_period_ns", "added_delay_ns"]
PROJECTION_COLUMNS = [
    "kind", "stress_voltage", "dvth_p", "dvth_n", "sense_supply_v", "fresh_period_ns", "aged_period_ns",
    "added_delay_ns", "fit_ns", "residual", "alpha", "beta",
]
PROJECTION_NUMERIC = PROJECTION_COLUMNS[1:]
KINDS = ["stress", "nominal"]
LEAST_STRESS = 3
PS_PER_NS = 1000.0

# ------------------------------------------------------------------
# reading
# ------------------------------------------------------------------
def read_sweep(path):
    rows = read_table(path, SWEEP_COLUMNS, SWEEP_COLUMNS)
    if len(rows) < 2:
        raise Garbled(f"{path}: a sweep needs at least two supplies")
    supplies = [row["supply_v"] for row in rows]
    if len(set(supplies)) != len(supplies):
        raise Garbled(f"{path}: a supply appears twice")
    for row in rows:
        if row["supply_v"] <= 0:
            raise Garbled(f"{path} line {row['line']}: supply_v must be above 0")
    return sorted(rows, key=lambda row: row["supply_v"])


def read_projection(path):
    rows = read_table(path, PROJECTION_COLUMNS, PROJECTION_NUMERIC)
    for row in rows:
        if row["kind"] not in KINDS:
            raise Garbled(f"{path} line {row['line']}: kind '{row['kind']}' is not one of {', '.join(KINDS)}")
        for column in ("stress_voltage", "added_delay_ns", "fit_ns", "alpha"):
            if row[column] <= 0:
                raise Garbled(f"{path} line {row['line']}: {column} must be above 0")
    stress = [row for row in rows if row["kind"] == "stress"]
    nominal = [row for row in rows if row["kind"] == "nominal"]
    if len(stress) < LEAST_STRESS:
        raise Garbled(f"{path}: {len(stress)} stress rows, at least {LEAST_STRESS} are needed")
    if len(nominal) > 1:
        raise Garbled(f"{path}: more than one nominal row")
    for column in ("alpha", "beta", "sense_supply_v"):
        if len({row[column] for row in rows}) != 1:
            raise Garbled(f"{path}: {column} differs between rows")
    return sorted(stress, key=lambda row: row["stress_voltage"]), nominal


# ------------------------------------------------------------------
# plots
# ------------------------------------------------------------------
# Plot modules are loaded only after every file is read, so that a
# garbled file is reported even where matplotlib is missing.
def load_plotting():
    global np, plt, NullFormatter, ScalarFormatter
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        import numpy as np
        from matplotlib.ticker import NullFormatter, ScalarFormatter
    except ImportError as error:
        raise Missing(f"cannot load {error.name or 'matplotlib'} ({error}); python3 -m pip install numpy matplotlib")


def png_path(folder, source):
    return os.path.join(folder, os.path.splitext(os.path.basename(source))[0] + ".png")


def save(figure, path):
    figure.tight_layout()
    replace_file(path, lambda name: figure.savefig(name, dpi=100, format="png"))
    plt.close(figure)
    return path


def plot_sweep(rows, path):
    supplies = [row["supply_v"] for row in rows]
    added = [PS_PER_NS * row["added_delay_ns"] for row in rows]
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.plot(supplies, added, marker="o")
    axes.set_xlabel("sense supply (V)")
    axes.set_ylabel("apparent added delay per gate (ps)")
    axes.set_title("sense sweep")
    axes.grid(True, linewidth=0.3)
    return save(figure, path)


def plot_projection(stress, nominal, path):
    alpha = stress[0]["alpha"]
    beta = stress[0]["beta"]
    voltages = [row["stress_voltage"] for row in stress]
    low = min(voltages + [row["stress_voltage"] for row in nominal])
    line = np.linspace(0.98 * low, 1.02 * max(voltages), 50)

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.loglog(voltages, [PS_PER_NS * row["added_delay_ns"] for row in stress], "o", label="aged ring runs")
    axes.loglog(line, PS_PER_NS * alpha * line ** beta, "-", linewidth=0.8, label=f"fit, beta {beta:.3f}")
    for row in nominal:
        axes.loglog([row["stress_voltage"]], [PS_PER_NS * row["added_delay_ns"]], "s", label="direct run")
        axes.loglog([row["stress_voltage"]], [PS_PER_NS * row["fit_ns"]], "x", color="black", label="projection")
    # plain tick labels on the short log axes
    ticks = sorted(set(voltages + [row["stress_voltage"] for row in nominal]))
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(ScalarFormatter())
    axes.set_xlabel("stress voltage (V)")
    axes.set_ylabel("apparent added delay per gate (ps)")
    axes.set_title(f"stress-voltage projection at a {stress[0]['sense_supply_v']:g} V sense supply")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    return save(figure, path)


# ------------------------------------------------------------------
# main
# ------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Plots of sense sweep and projection CSV files")
    parser.add_argument("--sweep", action="append", default=[], help="sense sweep CSV file")
    parser.add_argument("--projection", action="append", default=[], help="projection CSV file")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    arguments = parser.parse_args()
    if not arguments.sweep and not arguments.projection:
        print("sense.py: give at least one --sweep or --projection file", file=sys.stderr)
        return 1

    try:
        sweeps = [(path, read_sweep(path)) for path in arguments.sweep]
        projections = [(path, read_projection(path)) for path in arguments.projection]
        load_plotting()
    except (Garbled, Missing) as error:
        print(f"sense.py: {error}", file=sys.stderr)
        return 1

    os.makedirs(arguments.out, exist_ok=True)
    for path, rows in sweeps:
        print(plot_sweep(rows, png_path(arguments.out, path)))
    for path, (stress, nominal) in projections:
        print(plot_projection(stress, nominal, png_path(arguments.out, path)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
