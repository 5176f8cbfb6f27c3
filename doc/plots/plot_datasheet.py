# ------------------------------------------------------------------------------
# plot_datasheet.py : datasheet figures from the tables of one run
# ------------------------------------------------------------------------------

# Usage: python3 doc/plots/plot_datasheet.py SPEC OUT
# SPEC is the spec folder of a whole signoff run (build/signoff/hairline_vref/spec),
# OUT the folder the PNGs are written to.

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = [
    ("tt_1p20V_27C", "tt", "1.20 V", "27 °C"),
    ("ss_1p08V_0C", "ss", "1.08 V", "0 °C"),
    ("ff_1p32V_70C", "ff", "1.32 V", "70 °C"),
]

STARTUP_VDD = "1.08"
RAMP_END_S  = 10e-6
TRIP_VDD_V  = (0.75, 1.10)


def refuse(message):
    sys.exit(f"plot_datasheet: {message}")


def read_table(path, needed):
    if not os.path.exists(path):
        refuse(f"no table {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        refuse(f"{path} has fewer than two rows of data")
    names = lines[0]
    for name in needed:
        if name not in names:
            refuse(f"{path} has no column {name}")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            refuse(f"{path} line {number} has {len(row)} values for {len(names)} columns")
        for name, text in zip(names, row):
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                refuse(f"{path} line {number} has {text!r}, not a number")
            columns[name].append(value)
    return columns


# The start-up runs every corner at one supply, so its labels leave out the
# corner's own VDD.
def corner_tables(spec, bench, needed, supply=None):
    tables = []
    for corner, process, vdd, temperature in CORNERS:
        folder = corner if supply is None else f"{corner}_vdd_{supply}"
        label = f"{process}, {temperature}" if supply else f"{process}, {vdd}, {temperature}"
        path = os.path.join(spec, bench, folder, f"{bench}.txt")
        tables.append((label, read_table(path, needed)))
    return tables


# Every table is read and checked before the first PNG is written.
def read_run(spec):
    run = {
        "tc": corner_tables(spec, "tc", ["temp-sweep", "v(vref)"]),
        "psrr": corner_tables(spec, "psrr", ["frequency", "gain_db"]),
        "startup": corner_tables(spec, "startup", ["time", "v(vref)"], STARTUP_VDD),
        "bod": corner_tables(spec, "bod", ["v(vdd)", "v(pg)"]),
    }
    for label, table in run["startup"]:
        if max(table["time"]) <= 0:
            refuse(f"start-up table for {label} has no time after 0")
    for label, table in run["bod"]:
        peak = table["v(vdd)"].index(max(table["v(vdd)"]))
        if peak == 0 or peak == len(table["v(vdd)"]) - 1:
            refuse(f"PG table for {label} has no ramp up and down")
    return run


def new_figure():
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    axes.grid(True, linewidth=0.3)
    return figure, axes


def finish(figure, axes, title, out, name):
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, name))
    plt.close(figure)


# ---- Figures -------------------------------------------------------------------

def plot_tc(tables, out):
    figure, axes = new_figure()
    for label, table in tables:
        axes.plot(table["temp-sweep"], [1e3 * value for value in table["v(vref)"]], label=label)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("VREF (mV)")
    finish(figure, axes, "VREF over temperature", out, "datasheet_tc.png")


# The bench writes the gain from VDD to VREF, so PSRR is its negative.
def plot_psrr(tables, out):
    figure, axes = new_figure()
    for label, table in tables:
        axes.semilogx(table["frequency"], [-value for value in table["gain_db"]], label=label)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    finish(figure, axes, "PSRR from VDD to VREF", out, "datasheet_psrr.png")


# A log time axis cannot show t = 0, so the first row is dropped.
def plot_startup(tables, out):
    figure, axes = new_figure()
    for label, table in tables:
        points = [(time, value) for time, value in zip(table["time"], table["v(vref)"]) if time > 0]
        axes.semilogx([1e3 * time for time, _ in points], [1e3 * value for _, value in points],
                      label=label)
    axes.axvline(1e3 * RAMP_END_S, color="0.5", linestyle=":", linewidth=1, label="end of ramp")
    axes.set_xlabel("Time from the start of the supply ramp (ms)")
    axes.set_ylabel("VREF (mV)")
    finish(figure, axes, f"Start-up after a {RAMP_END_S * 1e6:.0f} µs ramp to {STARTUP_VDD} V", out,
           "datasheet_startup.png")


# The bench ramps VDD up to 1.32 V and back, so the rows split at the peak.
# The axis shows the trip region only. Trips of two corners can lie within a
# millivolt, so each corner is drawn thinner than the one before.
def plot_pg(tables, out):
    figure, axes = new_figure()
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    widths = [3.0, 2.0, 1.0]
    for (label, table), color, width in zip(tables, colors, widths):
        vdd = table["v(vdd)"]
        pg = table["v(pg)"]
        peak = vdd.index(max(vdd))
        axes.plot(vdd[: peak + 1], pg[: peak + 1], color=color, linewidth=width, label=f"{label}, up")
        axes.plot(vdd[peak:], pg[peak:], color=color, linewidth=width, linestyle="--",
                  label=f"{label}, down")
    axes.set_xlim(*TRIP_VDD_V)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("PG (V)")
    finish(figure, axes, "Power-good trip and hysteresis", out, "datasheet_pg.png")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_datasheet.py SPEC OUT")
    spec, out = sys.argv[1:]
    if not os.path.isdir(spec):
        refuse(f"no spec folder {spec}")
    run = read_run(spec)
    os.makedirs(out, exist_ok=True)
    plot_tc(run["tc"], out)
    plot_psrr(run["psrr"], out)
    plot_startup(run["startup"], out)
    plot_pg(run["bod"], out)


main()
