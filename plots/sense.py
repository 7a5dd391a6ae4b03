#!/usr/bin/env python3
# ------------------------------------------------------------------
# sense.py  sense sweep and stress-voltage projection plots
# ------------------------------------------------------------------
import argparse
import csv
import math
import os
import re
import sys
import tempfile

# Matplotlib writes a font cache on first use; without MPLCONFIGDIR it
# would go to the home folder, so a temporary folder is used instead.
os.environ.setdefault("MPLCONFIGDIR", os.path.join(tempfile.gettempdir(), "hedrift-matplotlib"))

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

# decimal numbers only, as hedrift reads them: float() would also take
# 1_000, " 1.5", nan and inf
DECIMAL = re.compile(r"[+-]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?")


class Garbled(Exception):
    pass


class Missing(Exception):
    pass


# ------------------------------------------------------------------
# reading
# ------------------------------------------------------------------
def read_table(path, columns, numeric):
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise Garbled(f"{path}: cannot open ({error.strerror})")
    rows = []
    with handle:
        reader = csv.reader(handle, strict=True)
        try:
            header = next(reader, None)
            if header is None:
                raise Garbled(f"{path}: empty file")
            missing = [column for column in columns if column not in header]
            if missing:
                raise Garbled(f"{path}: missing columns {', '.join(missing)}")
            if len(set(header)) != len(header):
                raise Garbled(f"{path}: a column is repeated in the header")
            for fields in reader:
                line = reader.line_num
                if len(fields) != len(header):
                    raise Garbled(f"{path} line {line}: {len(fields)} fields, the header has {len(header)}")
                row = dict(zip(header, fields))
                for column in numeric:
                    if not DECIMAL.fullmatch(row[column]):
                        raise Garbled(f"{path} line {line}: {column} '{row[column]}' is not a decimal number")
                    value = float(row[column])
                    if not math.isfinite(value):
                        raise Garbled(f"{path} line {line}: {column} '{row[column]}' is not finite")
                    row[column] = value
                row["line"] = line
                rows.append(row)
        except csv.Error as error:
            raise Garbled(f"{path} line {reader.line_num}: {error}")
    if not rows:
        raise Garbled(f"{path}: no rows")
    return rows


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


# Written to a temporary name and renamed, so that a run ended part way
# leaves the old file or none
def replace_file(path, write):
    temporary = os.path.join(os.path.dirname(path) or ".", f".{os.path.basename(path)}.{os.getpid()}.tmp")
    try:
        write(temporary)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)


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
