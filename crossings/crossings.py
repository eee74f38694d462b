"""Runs each block's shortest bench at every range crossing and writes one table of figures and verdicts."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/navmdac_crossings.toml")
BENCHES = ["stage_short", "comparator", "psrr", "loop", "startup"]


def read_table(path):
    """{row: (limit, worst, unit, where, status)} from the table that signoff sim leaves."""
    if not path.is_file():
        return {}
    found = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"{path}: a line of the table is garbled: {line}")
        row, limit, worst, unit, where, _, _, status = cells
        found[row] = (limit, worst, unit, where, status)
    return found


def main():
    parser = argparse.ArgumentParser(description="range crossings of navmdac, outside CI")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="runs at once")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--corner", action="append", help="only these crossings")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--table-only", action="store_true", help="collate the runs already in the folder")
    # two mismatch samples where a row has samples (signoff takes 0, or 2 or more); one run elsewhere
    parser.add_argument("--samples", type=int, default=2, help="mismatch samples of the rows that have them")
    arguments = parser.parse_args()

    setting = tomllib.loads(CONFIG.read_text())
    corners = arguments.corner or [corner["name"] for corner in setting["corner"]]
    benches = arguments.bench or BENCHES
    rows = [row for row in setting["spec"] if row["figure"].split(".")[0] in benches]
    out = Path(arguments.out)

    # one run folder a crossing, so each table holds one crossing's verdicts
    for corner in [] if arguments.table_only else corners:
        command = ["signoff", "sim", str(CONFIG), *benches, "--corner", corner, "-j", str(arguments.jobs),
                   "--samples", str(arguments.samples), "--out", str(out / corner)]
        print(" ".join(command), flush=True)
        subprocess.run(command, stdout=subprocess.DEVNULL)

    tables = {corner: read_table(out / corner / "spec" / "table.md") for corner in corners}
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " |", "|---|---|---|" + "---|" * len(corners)]
    failed = []
    for row in rows:
        # signoff's table names a row by its about text
        name, key = row["name"], row.get("about", row["name"])
        limit = ", ".join(f"{word} {row[bound]:g}" for word, bound in (("at least", "min"), ("at most", "max")) if bound in row)
        cells = []
        for corner in corners:
            _, worst, _, _, status = tables[corner].get(key, ("", "", "", "", "not run"))
            if not re.fullmatch(r"met( on the schematic)?", status):
                failed.append(f"{name} at {corner}: {status}")
            cells.append(f"{worst} ({status})" if worst else status)
        lines.append(f"| {name} | {limit} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
    text = "\n".join(lines) + "\n"
    (out / "table.md").write_text(text)
    print(text)
    if failed:
        print("not met or not measured:\n  " + "\n  ".join(failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
