# ------------------------------------------------------------------------------
# datasheet_rows.py : datasheet row table from a sign-off run
# ------------------------------------------------------------------------------

# Usage: python3 doc/datasheet_rows.py RUN LABEL DATASHEET
# RUN holds one signoff output folder per configuration (hairline_vref,
# vref_core, vref_startup), as `make test` leaves them in build/signoff.
# LABEL names the run in the table's title. The table replaces the lines
# between ".. rows-begin" and ".. rows-end" of DATASHEET.

import os
import re
import sys

from datasheet_block import replace_block

CONFIGS = ["hairline_vref", "vref_core", "vref_startup"]
BEGIN = ".. rows-begin"
END = ".. rows-end"

# ---- Source of each figure ----------------------------------------------------
SOURCES = {
    "model": "model",
    "logic": "Icarus",
    "flow": "flow",
}


def fail(message):
    sys.exit(f"datasheet_rows: {message}")


def source_of(config, figure):
    bench = figure.split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if config == "hairline_vref":
        return "extracted core"
    return "extracted"


# ---- Configuration rows -------------------------------------------------------
def spec_rows(path):
    """Names and figures of the [[spec]] rows, in file order, includes first."""
    if not os.path.isfile(path):
        fail(f"no configuration {path}")
    text = open(path).read()
    rows = []
    include = re.search(r'^include\s*=\s*"([^"]+)"', text, re.M)
    if include:
        rows += spec_rows(include.group(1))
    for block in re.split(r"^\[\[", text, flags=re.M)[1:]:
        if not block.startswith("spec]]"):
            continue
        name = re.search(r'^name\s*=\s*"([^"]+)"', block, re.M)
        figure = re.search(r'^figure\s*=\s*"([^"]+)"', block, re.M)
        if not name or not figure:
            fail(f"a [[spec]] row of {path} has no name or figure")
        rows.append((name.group(1), figure.group(1)))
    return rows


# ---- Table of a run ------------------------------------------------------------
def run_table(path):
    if not os.path.isfile(path):
        fail(f"no table {path}")
    lines = [line.rstrip("\n") for line in open(path)]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    wanted = ["Row", "Limit", "Worst", "Unit", "Where", "Status"]
    for name in wanted:
        if name not in header:
            fail(f"{path} has no column {name}")
    rows = []
    for line in lines[2:]:
        if not line.startswith("|"):
            continue
        # a "|" inside a cell is written escaped, as "\|"
        cells = [cell.strip().replace("\\|", "|")
                 for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) != len(header):
            fail(f"{path}: a row has {len(cells)} cells, expected {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def status_word(status):
    for word in ("missed", "met", "not measured"):
        if status.startswith(word):
            return word + (" (stretch)" if "stretch" in status else "")
    fail(f"unknown status '{status}'")


def cell(text):
    return text.replace("|", "/") if text else "-"


def build_rows(run):
    table = []
    for config in CONFIGS:
        rows = spec_rows(os.path.join("signoff", config + ".toml"))
        results = run_table(os.path.join(run, config, "spec", "table.md"))
        if len(rows) != len(results):
            fail(f"{config}: {len(rows)} rows in the configuration, {len(results)} in the run")
        for (name, figure), result in zip(rows, results):
            value = result["Worst"]
            if value and result["Unit"]:
                value = f"{value} {result['Unit']}"
            limit = result["Limit"].replace("at least", "≥").replace("at most", "≤")
            table.append([name, cell(limit), cell(value), cell(result["Where"]),
                          source_of(config, figure), status_word(result["Status"])])
    return table


# ---- reStructuredText -----------------------------------------------------------
def grid(header, rows):
    widths = [max(len(row[i]) for row in [header] + rows) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    def line(row):
        return " ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def main():
    if len(sys.argv) != 4:
        fail("usage: datasheet_rows.py RUN LABEL DATASHEET")
    run, label, datasheet = sys.argv[1:]
    rows = build_rows(run)
    header = ["Row", "Limit", "Value (worst)", "Corner", "Source", "Status"]
    block = ["", f"Figures of {label}.", ""] + grid(header, rows) + [""]
    try:
        replace_block(datasheet, BEGIN, END, block)
    except ValueError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
