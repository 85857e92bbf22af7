# ---------------------------------------------------------------------------
# trim_codes.py  each bench's trim code at each corner of a sign-off run
# ---------------------------------------------------------------------------
"""Usage: python3 scripts/trim_codes.py [RUN_FOLDER]

Reads one `signoff run signoff/duclna.toml` (RUN_FOLDER, build/signoff/duclna
by default). Every bench whose deck or script runs the trim search
(benches/trim_select.inc) prints the code it chose once, as trim_code = N, at
each corner where a row runs it. Prints the codes side by side and exits 1,
naming corner and benches, where two benches chose different codes at one
corner, or where a bench's log or its code is missing or unreadable.
"""

import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/duclna.toml"
SEARCH = "benches/trim_select.inc"
CODE = re.compile(r"^trim_code = (.*?)\s*$")
CODES = range(8)


class TrimCodeError(RuntimeError):
    """A log or a code that the comparison needs is missing or unreadable."""


# ---------------------------------------------------------------------------
# configuration
# ---------------------------------------------------------------------------
def searching_benches(config, root=ROOT):
    """Names of the configured benches whose deck or script runs the trim search."""
    found = []
    for bench in config["bench"]:
        words = bench.get("deck", "").split() + bench.get("command", "").split() \
            + bench.get("post", "").split()
        texts = [(root / word).read_text() for word in words if (root / word).is_file()]
        if any(SEARCH in text for text in texts):
            found.append(bench["name"])
    return found


def wanted(root=ROOT):
    """{corner: [bench, ...]}: each searching bench at each corner where a row runs it plainly.

    Rows with samples or with changed conditions run in folders of their own
    and are left out: a mismatch sample may well pick another code."""
    config = tomllib.loads((root / CONFIG).read_text())
    limits = tomllib.loads((root / config["include"]).read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    benches = searching_benches(config, root)
    found = {corner: [] for corner in corners}
    for row in limits["spec"] + config.get("spec", []):
        bench = row.get("figure", "").split(".")[0]
        if bench not in benches or row.get("samples") or row.get("at"):
            continue
        for corner in row.get("corners", corners):
            if bench not in found[corner]:
                found[corner].append(bench)
    return {corner: sorted(names) for corner, names in found.items() if names}


# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------
def printed_code(folder, bench, corner):
    """The one trim code that a bench printed at a corner."""
    where = Path(folder) / "spec" / bench / corner
    logs = [where / name for name in ("run.log", "command.log") if (where / name).is_file()]
    if not logs:
        raise TrimCodeError(f"{bench} at {corner}: no log in {where}")
    if (where / "post.log").is_file():
        logs.append(where / "post.log")
    texts = [CODE.match(line.strip()) for log in logs
             for line in log.read_text(errors="replace").splitlines()]
    texts = [match.group(1) for match in texts if match]
    if len(texts) != 1:
        raise TrimCodeError(f"{bench} at {corner}: trim_code printed {len(texts)} times")
    try:
        value = float(texts[0])
    except ValueError:
        raise TrimCodeError(f"{bench} at {corner}: trim_code '{texts[0]}' is not a number") from None
    if not (math.isfinite(value) and value.is_integer()):
        raise TrimCodeError(f"{bench} at {corner}: trim_code {texts[0]} is not a whole number")
    if int(value) not in CODES:
        raise TrimCodeError(f"{bench} at {corner}: trim_code {texts[0]} is not a code of the bank")
    return int(value)


def codes(folder, benches_at):
    """{corner: {bench: code}} for each corner's benches in benches_at."""
    return {corner: {bench: printed_code(folder, bench, corner) for bench in benches}
            for corner, benches in benches_at.items()}


def differences(found):
    """One line for each corner where the benches' codes differ, naming each code's benches."""
    lines = []
    for corner, by_bench in found.items():
        chosen = {}
        for bench, code in sorted(by_bench.items()):
            chosen.setdefault(code, []).append(bench)
        if len(chosen) > 1:
            parts = [f"code {code} in {', '.join(names)}" for code, names in sorted(chosen.items())]
            lines.append(f"{corner}: the benches chose different trim codes: {'; '.join(parts)}")
    return lines


def table(found):
    """The codes as rows of bench, one column a corner; blank where the bench does not run."""
    corners = list(found)
    benches = sorted({bench for by_bench in found.values() for bench in by_bench})
    rows = [["bench"] + corners]
    for bench in benches:
        rows.append([bench] + [str(found[corner].get(bench, "")) for corner in corners])
    return rows


def main(argv):
    if len(argv) > 2:
        raise SystemExit(__doc__)
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/duclna"
    try:
        found = codes(folder, wanted())
    except (TrimCodeError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"trim_codes: FAIL: {error}")
        return 1
    if not found:
        print("trim_codes: FAIL: no bench runs the trim search at any corner")
        return 1
    widths = [max(len(row[column]) for row in table(found)) for column in range(len(found) + 1)]
    for row in table(found):
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    failed = differences(found)
    for line in failed:
        print(f"trim_codes: FAIL: {line}")
    if failed:
        return 1
    print(f"trim_codes: every bench chose the same code at {', '.join(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
