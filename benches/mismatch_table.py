"""Table of f0, Q and LP gain per mismatch sample from `signoff sim ... calibrate --samples N` runs.

python3 benches/mismatch_table.py [--samples N] OUT [OUT ...]

OUT is the --out folder of one run. f0 and Q come from its spec/values.csv (rows bp_f0 and
bp_q). The LP gain row has no samples, so values.csv holds it at the nominal point alone, and
each sample's LP gain is read from the calibrate bench's own log of that sample.
"""

import argparse
import csv
import io
import math
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from lib import spiceout  # noqa: E402

ROWS = {"bp_f0": "f0_mhz", "bp_q": "q"}
FIGURES = ("f0_mhz", "q", "lp_gain_db")
HEADINGS = {"f0_mhz": "f0 (MHz)", "q": "Q", "lp_gain_db": "LP gain (dB)"}
DIGITS = {"f0_mhz": 4, "q": 4, "lp_gain_db": 3}
# the worst sample lies farthest from the design value
TARGETS = {"f0_mhz": 1.0, "q": 1.0, "lp_gain_db": 0.0}
WHERE = re.compile(r"^(\w+) sample (\d+)$")


class TableError(ValueError):
    pass


def sample_values(text):
    """{corner: {sample: {"f0_mhz": ..., "q": ...}}} from the text of a values.csv."""
    reader = csv.DictReader(io.StringIO(text))
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise TableError("values.csv lacks its row, where and value columns")
    found = {}
    for line in reader:
        if line["row"] not in ROWS:
            continue
        place = WHERE.match(line["where"] or "")
        if not place:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise TableError(f"{line['row']} at {line['where']} is not a number: {line['value']!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{line['row']} at {line['where']} is {value}")
        figures = found.setdefault(place[1], {}).setdefault(int(place[2]), {})
        if ROWS[line["row"]] in figures:
            raise TableError(f"{line['row']} at {line['where']} is given twice")
        figures[ROWS[line["row"]]] = value
    return found


def complete(samples, wanted=None):
    """Checks that samples {number: figures} run from 1 without a gap and each has every figure."""
    numbers = sorted(samples)
    if len(numbers) < 2:
        raise TableError(f"{len(numbers)} sample(s) found; a spread needs two or more")
    if numbers != list(range(1, len(numbers) + 1)):
        raise TableError(f"samples {numbers} do not run from 1 without a gap")
    if wanted is not None and len(numbers) != wanted:
        raise TableError(f"{len(numbers)} samples found, {wanted} wanted")
    for number in numbers:
        missing = [name for name in FIGURES if name not in samples[number]]
        if missing:
            raise TableError(f"sample {number} has no {', '.join(missing)}")


def spread(values):
    """min, max, mean and sample standard deviation of a list of numbers."""
    if len(values) < 2:
        raise TableError("a spread needs two values or more")
    return {"min": min(values), "max": max(values), "mean": statistics.fmean(values), "sigma": statistics.stdev(values)}


def worst(values, target):
    """(sample, value) farthest from target among values {sample: value}; a tie goes to the lower sample."""
    if not values:
        raise TableError("no value to judge")
    number = min(values, key=lambda key: (-abs(values[key] - target), key))
    return number, values[number]


def read_run(folder):
    """{corner: {sample: figures}} of one signoff --out folder."""
    folder = Path(folder)
    table = folder / "spec" / "values.csv"
    if not table.exists():
        raise TableError(f"{table} is missing")
    corners = sample_values(table.read_text())
    if not corners:
        raise TableError(f"{table} holds no bp_f0 or bp_q sample")
    for corner, samples in corners.items():
        for number, figures in samples.items():
            log = folder / "spec" / "calibrate" / f"{corner}_sample_{number}" / "command.log"
            if not log.exists():
                raise TableError(f"{log} is missing")
            printed = spiceout.values(log.read_text(errors="replace"))
            f0, figures["lp_gain_db"] = spiceout.need(printed, "f0_mhz", "lp_gain_db")
            # the log must be that of the sample whose f0 values.csv holds
            if "f0_mhz" in figures and not math.isclose(f0, figures["f0_mhz"], rel_tol=1e-4):
                raise TableError(f"{log} gives f0 {f0:g} MHz against {figures['f0_mhz']:g} in {table}")
    return corners


def format_table(corner, samples, source):
    names = sorted(samples)
    columns = {name: {number: samples[number][name] for number in names} for name in FIGURES}
    stats = {name: spread(list(column.values())) for name, column in columns.items()}
    picks = {name: worst(column, TARGETS[name]) for name, column in columns.items()}
    rows = [[str(number)] + [f"{samples[number][name]:.{DIGITS[name]}f}" for name in FIGURES] for number in names]
    footer = [[label] + [f"{stats[name][label]:.{DIGITS[name]}f}" for name in FIGURES]
              for label in ("min", "max", "mean", "sigma")]
    footer.append(["worst"] + [f"{picks[name][1]:.{DIGITS[name]}f} ({picks[name][0]})" for name in FIGURES])
    heading = ["Sample"] + [HEADINGS[name] for name in FIGURES]
    widths = [max(len(line[index]) for line in [heading] + rows + footer) for index in range(len(heading))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([f"Mismatch at {corner}, {len(names)} samples ({source})", "", rule, line(heading), rule]
                     + [line(cells) for cells in rows] + [rule] + [line(cells) for cells in footer] + [rule])


def main(argv):
    parser = argparse.ArgumentParser(description="f0, Q and LP gain per mismatch sample")
    parser.add_argument("--samples", type=int, help="samples that every corner must have")
    parser.add_argument("runs", nargs="+", metavar="OUT", help="--out folder of a signoff sim run")
    args = parser.parse_args(argv)
    tables = []
    for folder in args.runs:
        for corner, samples in read_run(folder).items():
            complete(samples, args.samples)
            tables.append(format_table(corner, samples, folder))
    print("\n\n".join(tables))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TableError, spiceout.SpiceOutputError) as error:
        print(f"mismatch_table: {error}", file=sys.stderr)
        sys.exit(1)
