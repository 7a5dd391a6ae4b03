#!/usr/bin/env python3
# ------------------------------------------------------------------
# histogram.py  error histograms of the off-grid validation
# ------------------------------------------------------------------
import argparse
import csv
import math
import os
import re
import sys

from tables import Garbled, Missing, read_table, replace_file

# ------------------------------------------------------------------
# settings
# ------------------------------------------------------------------
COLUMNS = [
    "corner", "cell", "group", "related", "when", "class", "point", "edge", "kind", "table",
    "slew", "load", "table_value", "simulated_value", "error_ns", "error_pct", "bound_ns", "pass",
]
NUMERIC = ["slew", "load", "table_value", "simulated_value", "error_ns", "error_pct", "bound_ns", "pass"]
CLASSES = ["unate", "side_state", "non_unate"]
KINDS   = ["delay", "slew"]

BIN_WIDTH   = 0.5   # %
LEAST_RANGE = 6.0   # %, keeps the 5% lines in view
BOUND_PCT   = 5.0

# ------------------------------------------------------------------
# reading
# ------------------------------------------------------------------
def read_rows(path):
    def check(row, where):
        if row["pass"] not in (0.0, 1.0):
            raise Garbled(f"{where}: pass '{row['pass']:g}' is not 0 or 1")
        if row["class"] not in CLASSES:
            raise Garbled(f"{where}: class '{row['class']}' is not one of {', '.join(CLASSES)}")
        if row["kind"] not in KINDS:
            raise Garbled(f"{where}: kind '{row['kind']}' is not one of {', '.join(KINDS)}")
        if row["corner"] == "":
            raise Garbled(f"{where}: empty corner")
    return read_table(path, COLUMNS, NUMERIC, check)


# ------------------------------------------------------------------
# histograms
# ------------------------------------------------------------------
# Plot modules are loaded only after every file is read, so that a
# garbled file is reported even where matplotlib is missing.
def load_plotting():
    global np, plt, MaxNLocator
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        import numpy as np
        from matplotlib.ticker import MaxNLocator
    except ImportError as error:
        raise Missing(f"cannot load {error.name or 'matplotlib'} ({error}); python3 -m pip install numpy matplotlib")


def bin_edges(errors):
    largest = max(LEAST_RANGE, float(np.max(np.abs(errors))))
    limit = math.ceil(largest / BIN_WIDTH) * BIN_WIDTH
    count = int(round(2 * limit / BIN_WIDTH))
    return np.linspace(-limit, limit, count + 1)


def safe_name(text):
    return re.sub(r"[^A-Za-z0-9_.-]", "_", text)


def write_histogram(folder, corner, arc_class, rows):
    errors = np.array([row["error_pct"] for row in rows])
    edges = bin_edges(errors)
    counts = {}
    for kind in KINDS:
        values = np.array([row["error_pct"] for row in rows if row["kind"] == kind])
        counts[kind], _ = np.histogram(values, bins=edges)
    stem = os.path.join(folder, f"error_{safe_name(corner)}_{arc_class}")

    # bin counts
    def write_counts(path):
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["bin_low_pct", "bin_high_pct"] + KINDS + ["total"])
            for index in range(len(edges) - 1):
                kind_counts = [int(counts[kind][index]) for kind in KINDS]
                writer.writerow([f"{edges[index]:g}", f"{edges[index + 1]:g}"] + kind_counts + [sum(kind_counts)])
    replace_file(stem + ".csv", write_counts)

    # plot
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.hist([errors[[row["kind"] == kind for row in rows]] for kind in KINDS],
              bins=edges, stacked=True, label=KINDS)
    for sign in (-1, 1):
        axes.axvline(sign * BOUND_PCT, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("table minus simulated, % of simulated")
    axes.set_ylabel("values")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(f"{corner}, {arc_class} arcs ({len(rows)} values)")
    axes.legend()
    figure.tight_layout()
    replace_file(stem + ".png", lambda path: figure.savefig(path, dpi=100, format="png"))
    plt.close(figure)
    return [stem + ".png", stem + ".csv"]


# ------------------------------------------------------------------
# main
# ------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Error histograms of validation CSV files")
    parser.add_argument("csv", nargs="+", help="validation CSV files")
    parser.add_argument("--out", required=True, help="folder for the PNG and CSV files")
    arguments = parser.parse_args()

    rows = []
    try:
        for path in arguments.csv:
            rows.extend(read_rows(path))
        load_plotting()
    except (Garbled, Missing) as error:
        print(f"histogram.py: {error}", file=sys.stderr)
        return 1

    os.makedirs(arguments.out, exist_ok=True)
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["class"]), []).append(row)
    for (corner, arc_class), members in sorted(groups.items()):
        for path in write_histogram(arguments.out, corner, arc_class, members):
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
