"""Runs the calibration bench over mismatch samples at slow_cold and fast_hot and prints what each sample kept."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

CONFIG = Path("crossings/navmdac_mismatch.toml")
FIGURES = ["code", "cycles", "flag", "cross_code", "residue_error_mv", "residue_error_cross_mv"]


def figures_of(log):
    """The bench's 'name = number' lines; the last value of each name counts."""
    found = {}
    if log.is_file():
        for match in re.finditer(r"^(\w+) = (\S+)$", log.read_text(errors="replace"), re.M):
            found[match[1]] = match[2]
    return found


def main():
    parser = argparse.ArgumentParser(description="calibration over mismatch samples, outside CI")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="bench runs at once, each with its own simulations")
    parser.add_argument("--out", default="build/mismatch")
    arguments = parser.parse_args()
    out = Path(arguments.out)

    command = ["signoff", "sim", str(CONFIG), "calibration", "-j", str(arguments.jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    subprocess.run(command, stdout=subprocess.DEVNULL)

    folders = sorted((out / "spec" / "calibration").glob("*_sample_*"),
                     key=lambda folder: (folder.name.rsplit("_sample_", 1)[0], int(folder.name.rsplit("_", 1)[1])))
    lines = ["| Corner | Sample | " + " | ".join(FIGURES) + " |", "|---|---|" + "---|" * len(FIGURES)]
    missing = []
    for folder in folders:
        corner, sample = folder.name.rsplit("_sample_", 1)
        found = figures_of(folder / "command.log")
        missing += [f"{folder.name}: {name}" for name in FIGURES if name not in found]
        lines.append(f"| {corner} | {sample} | " + " | ".join(found.get(name, "missing") for name in FIGURES) + " |")
    text = "\n".join(lines) + "\n"
    (out / "mismatch.md").write_text(text)
    print(text)
    if not folders or missing:
        print("no figure from " + (", ".join(missing) if missing else "any sample"), file=sys.stderr)
        sys.exit(1)
    table = out / "spec" / "table.md"
    print(table.read_text() if table.is_file() else f"{table} is missing")


if __name__ == "__main__":
    main()
