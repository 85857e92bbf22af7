# ---------------------------------------------------------------------------
# results.py  results table of a sign-off run, for README and datasheet
# ---------------------------------------------------------------------------
"""Usage: python3 scripts/results.py RUN_FOLDER README.md "RUN NAME"

Reads RUN_FOLDER/report.json and RUN_FOLDER/spec/values.csv of one
`signoff run signoff/duclna.toml`, and the rows of signoff/duclna.toml and
its included limits, then replaces the text between the README's results
markers. Exits non-zero when a file or a row is missing.
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "slow_cold", "fast")
STRETCH = re.compile(r"stretch row (\w+), ([^:]+)")
SCHEMATIC = re.compile(r"([\w, ]+): simulated from the SPICE netlist, with no layout extracted$")
START, END = "<!-- results: made by scripts/datasheet.py -->", "<!-- /results -->"


def config():
    return tomllib.loads((ROOT / "signoff/duclna.toml").read_text())


# benches whose rows stay "configured": the inductor fit and the gate comparison
NO_NETLIST = ("fit", "gate")


def rows():
    own = config()
    limits = tomllib.loads((ROOT / own["include"]).read_text())
    return limits["spec"] + own.get("spec", [])


def drawn_cells(notes):
    """Listed cells that the run simulated from their extracted layout."""
    schematic = set()
    for note in notes:
        match = SCHEMATIC.match(note)
        if match:
            schematic |= {name.strip() for name in match.group(1).split(",")}
    return sorted(set(config()["library"]["cells"]) - schematic)


def pending_rows():
    """Row names that signoff/pending lists as duclna:spec:ROW."""
    names = set()
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        key = line.split()[0] if line.split() else ""
        if key.startswith("duclna:spec:"):
            names.add(key.split(":")[2])
    return names


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def table(folder, run_name):
    report = json.loads((folder / "report.json").read_text())
    spec = report["checks"]["spec"]
    status = {item["name"]: item["status"] for item in spec["items"]}
    for note in spec.get("notes", []):
        match = STRETCH.match(note)
        if match:
            status[match.group(1)] = match.group(2)
    values = {}
    with open(folder / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            # "slow sample 3" and "fast temp=105.0" both count under their corner
            corner = record["where"].split(" sample ")[0].split(" ")[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(
                (float(record["value"]), record["netlist"]))
    pending = pending_rows()
    drawn = drawn_cells(spec.get("notes", []))
    extracted = f"extracted {', '.join(drawn)}" if drawn else "schematic"
    lines = [
        f"Figures are from {run_name}.",
        "Each corner shows the worst value, and mismatch rows the worst of their samples.",
        "'extracted' names the drawn blocks whose extracted netlists the row ran on (fingers",
        "joined as doc/extraction.md gives, Magic's capacitances kept), any other block being its",
        "SPICE netlist; 'schematic' means every block's SPICE netlist. 'configured' rows come from",
        "the project's own commands: gate compares the signed-off core with its schematic, fit",
        "reads the measured table. 'pending' rows stand in signoff/pending with their reasons.",
        "",
        "| row | limit | " + " | ".join(CORNERS) + " | status | netlist |",
        "|---|---|" + "---|" * len(CORNERS) + "---|---|",
    ]
    for row in rows():
        name = row["name"]
        if name not in status:
            raise SystemExit(f"results: row {name} is not in the report")
        cells, kinds = [], set()
        for corner in CORNERS:
            found = values.get(name, {}).get(corner)
            if not found:
                cells.append("")
                continue
            worst = min if "min" in row and "max" not in row else max
            value, netlist = worst(found, key=lambda entry: entry[0])
            # signoff marks a run "schematic" while a listed block has no layout and
            # "configured" once every block is drawn; either way the bench ran on the drawn
            # blocks' extracted netlists, but for the commands that read no netlist of
            # their own (fit) or compare the core with its schematic (gate)
            bench = row["figure"].split(".")[0]
            if netlist in ("schematic", "configured") and bench not in NO_NETLIST:
                netlist = extracted
            kinds.add(netlist)
            cells.append(f"{value:.4g}")
        state = {"pass": "met", "fail": "not met"}.get(status[name], status[name])
        if name in pending:
            state = "pending"
        if row.get("stretch"):
            state = state.replace(" on the schematic", "") + " (stretch)"
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {state} | {', '.join(sorted(kinds)) or 'not measured'} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    folder, readme, run_name = Path(argv[1]), Path(argv[2]), argv[3]
    text = readme.read_text()
    if START not in text or END not in text:
        raise SystemExit("results: the README has no results markers")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + START + "\n" + table(folder, run_name) + "\n" + END + tail)


if __name__ == "__main__":
    main(sys.argv)
