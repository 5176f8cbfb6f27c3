# ------------------------------------------------------------------------------
# datasheet_split.py : supply current by block into the datasheet
# ------------------------------------------------------------------------------

# Usage: python3 doc/datasheet_split.py RUNS DATASHEET
# RUNS holds the signoff sim folders of bench split that `make split-record`
# leaves; each run's log carries "name = number" lines. The table replaces
# the lines between ".. split-begin" and ".. split-end" of DATASHEET.

import glob
import os
import re
import subprocess
import sys

from datasheet_block import replace_block

BEGIN = ".. split-begin"
END = ".. split-end"

# ---- Runs and blocks ------------------------------------------------------------
RUNS = [
    ("tt_1p20V_27C", "tt 27 °C"),
    ("tt_1p20V_27C_temp_0.0", "tt 0 °C"),
    ("tt_1p20V_27C_temp_70.0", "tt 70 °C"),
    ("ss_1p08V_0C_temp_0.0", "ss 0 °C"),
    ("ss_1p08V_0C_temp_70.0", "ss 70 °C"),
    ("ff_1p32V_70C_temp_0.0", "ff 0 °C"),
    ("ff_1p32V_70C_temp_70.0", "ff 70 °C"),
]

BLOCKS = [
    ("core_na", "vref_core"),
    ("startup_na", "vref_startup"),
    ("buffer_na", "vref_buf"),
    ("comparator_na", "bod_cmp"),
    ("ladder_na", "bod_ladder"),
    ("pg_gate_na", "pg_logic"),
    ("total_na", "Total"),
]

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def fail(message):
    sys.exit(f"datasheet_split: {message}")


def read_run(runs, name):
    logs = glob.glob(os.path.join(runs, "*", "spec", "split", name, "run.log"))
    if len(logs) != 1:
        fail(f"{len(logs)} logs of run {name} under {runs}, expected 1")
    figures = {}
    for line in open(logs[0]):
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"{logs[0]}: '{line.strip()}' is not a number")
    for key, _ in BLOCKS:
        if key not in figures:
            fail(f"{logs[0]} has no {key}")
    return figures


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        fail("the commit of the runs cannot be read")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"],
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with changes not yet committed" if dirty else "")


def format_current(value):
    if abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 1:
        return f"{value:.1f}"
    return f"{value:.2f}"


def main():
    if len(sys.argv) != 3:
        fail("usage: datasheet_split.py RUNS DATASHEET")
    runs, datasheet = sys.argv[1:]
    figures = [read_run(runs, name) for name, _ in RUNS]

    header = ["Block"] + [label for _, label in RUNS]
    rows = [[block] + [format_current(run[key]) for run in figures] for key, block in BLOCKS]
    widths = [max(len(row[i]) for row in [header] + rows) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    def line(row):
        return " ".join(text.rjust(width) if index else text.ljust(width)
                        for index, (text, width) in enumerate(zip(row, widths))).rstrip()
    block = ["", f"Written by `make split-record` on commit {commit()}.", "",
             rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]
    try:
        replace_block(datasheet, BEGIN, END, block)
    except ValueError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
