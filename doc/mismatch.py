import argparse
import math
import pathlib
import re
import sys

corners = ["tt", "ss_cold", "ff_cold", "fs_hot", "sf_cold"]
line_pattern = re.compile(r"^(\w+) = (\S+)$")


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = line_pattern.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def samples(folder, bench, corner):
    runs = sorted((folder / bench).glob(f"{corner}_sample_*"))
    return [figures(run / "run.log") for run in runs]


parser = argparse.ArgumentParser(description="mean and sigma of bench figures over mismatch samples, as a markdown table")
parser.add_argument("folder", type=pathlib.Path, help="a signoff sim --out folder's spec/ directory")
parser.add_argument("figure", nargs="+", help="BENCH.NAME")
arguments = parser.parse_args()

print("| figure | " + " | ".join(corners) + " |")
print("|---|" + "---|" * len(corners))
status = 0
for item in arguments.figure:
    bench, name = item.split(".")
    cells = []
    for corner in corners:
        runs = samples(arguments.folder, bench, corner)
        if not runs:
            cells.append("")
            continue
        values = [run[name] for run in runs if name in run]
        if len(values) != len(runs):
            print(f"{item} at {corner}: {len(runs) - len(values)} of {len(runs)} samples printed no figure", file=sys.stderr)
            status = 1
        if len(values) < 2:
            cells.append("no figure")
            continue
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        cells.append(f"{mean:.3g} ({sigma:.2g}, {len(values)})")
    print(f"| {item} | " + " | ".join(cells) + " |")
sys.exit(status)
