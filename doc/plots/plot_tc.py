# ------------------------------------------------------------------------------
# plot_tc.py : VREF over temperature at the three corners
# ------------------------------------------------------------------------------

# Usage: python3 doc/plots/plot_tc.py RUNS OUT.png
# RUNS holds one signoff sim output folder per corner, tc_CORNER, each with
# spec/tc/CORNER/tc.txt as bench tc writes it.

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = [
    ("tt_1p20V_27C", "tt, 1.20 V"),
    ("ss_1p08V_0C", "ss, 1.08 V"),
    ("ff_1p32V_70C", "ff, 1.32 V"),
]


def read_table(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        sys.exit(f"plot_tc: {path} has no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for row in lines[1:]:
        if len(row) != len(names):
            sys.exit(f"plot_tc: {path} has a short row")
        for name, text in zip(names, row):
            columns[name].append(float(text))
    return columns


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tc.py RUNS OUT.png")
    runs, out = sys.argv[1:]
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner, label in CORNERS:
        path = os.path.join(runs, f"tc_{corner}", "spec", "tc", corner, "tc.txt")
        if not os.path.exists(path):
            sys.exit(f"plot_tc: no table {path}")
        table = read_table(path)
        axes.plot(table["temp-sweep"], [1e3 * v for v in table["v(vref)"]], label=label)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("VREF (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


main()
