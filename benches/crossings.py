#!/usr/bin/env python3
"""Block benches at the corner crossings, once each, as one markdown table.

python3 benches/crossings.py TABLE.md
"""

import argparse
import concurrent.futures
import dataclasses
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOCKED = "signoff/biquad.toml"
CROSSED = "benches/crossings.toml"
BENCHES = ["vg_table", "dxcc_char", "dxcc_step", "dxcc_lin", "vg_loop", "dac_step", "runwin", "levelshift", "replica",
           "comparator", "dump", "overload"]
PARALLEL = 3
MINUTES = 30

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUMMARY = r"^{bench} ([^:\n]*): (.*)$"
# a bench that prints a figure more than once is summed up as its range, lowest first
FIGURE = re.compile(rf"(\w+)=(?:({NUMBER})\.\.({NUMBER})|({NUMBER})|none)(?:\(sigma {NUMBER}\))?")
ROW = re.compile(r"^row (\S+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)$", re.M)
RESULT = re.compile(rf"({NUMBER})(?: (\S.*?))? \(([^)]*)\) at (.+?)(?:; \d+ values .*)?")
ERROR = re.compile(r"^SIGNOFF ERROR.*$", re.M)


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    about: str
    config: str
    corner: str
    at: tuple = ()


# vddd goes with vdd to its own end (1.08 V at 3.0 V), as in the locked corners
CROSSINGS = [
    Crossing("ss_cold", "ss, wcs passives, -40 C, 3.0 V", LOCKED, "ss_cold"),
    Crossing("ff_hot_low", "ff, bcs passives, 85 C, 3.0 V", LOCKED, "ff_cold", (("vdd", 3.0), ("temp", 85), ("vddd", 1.08))),
    Crossing("ff_hot_high", "ff, bcs passives, 85 C, 3.6 V", LOCKED, "ff_cold", (("temp", 85),)),
    Crossing("ss_bcs_cold", "ss, bcs passives, -40 C, 3.3 V", CROSSED, "ss_bcs", (("temp", -40),)),
    Crossing("ss_bcs_hot", "ss, bcs passives, 85 C, 3.3 V", CROSSED, "ss_bcs", (("temp", 85),)),
    Crossing("ff_wcs_cold", "ff, wcs passives, -40 C, 3.3 V", CROSSED, "ff_wcs", (("temp", -40),)),
    Crossing("ff_wcs_hot", "ff, wcs passives, 85 C, 3.3 V", CROSSED, "ff_wcs", (("temp", 85),)),
]


@dataclasses.dataclass
class Verdict:
    row: str
    status: str
    value: float = None
    unit: str = ""
    limit: str = ""
    why: str = ""


@dataclasses.dataclass
class Run:
    figures: dict
    verdicts: list
    failures: list


def read_config(path):
    """{bench: (deck, [row names])} of a configuration and the files that it includes."""
    decks, rows = {}, {}

    def read(name):
        table = tomllib.loads((ROOT / name).read_text())
        included = table.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            read(other)
        for entry in table.get("bench", []):
            decks[entry["name"]] = entry.get("deck", "")
        for entry in table.get("spec", []):
            rows.setdefault(entry.get("figure", "").split(".")[0], []).append(entry["name"])

    read(path)
    return {bench: (deck, rows.get(bench, [])) for bench, deck in decks.items()}


def figure(match):
    """One figure of a summary line: a number, a (lowest, highest) range, or None for none."""
    if match[2] is not None:
        low, high = float(match[2]), float(match[3])
        if low > high:
            raise ValueError(f"the range of {match[1]} runs from {low:g} down to {high:g}")
        return (low, high)
    return None if match[4] is None else float(match[4])


def read_output(bench, text, returncode, rows):
    """Figures and row verdicts of one run of signoff sim. Whatever is short of them is a failure."""
    failures = []
    if returncode not in (0, 1):
        errors = ERROR.findall(text)
        failures.append(errors[0] if errors else f"signoff exited with {returncode}")

    # figures
    figures = {}
    # a bench with mismatch samples prints a second line for them, labelled mismatch; the rows
    # carry the samples, and the figures are the nominal run's
    summaries = [summary for summary in re.findall(SUMMARY.format(bench=re.escape(bench)), text, re.M)
                 if not summary[0].endswith(" mismatch")]
    if len(summaries) != 1 and not failures:
        failures.append(f"{len(summaries)} summary lines for {bench}, where one was expected")
    for _, summary in summaries[:1]:
        pieces = re.sub(r" and \d+ more$", "", summary).split(", ")
        found = [FIGURE.fullmatch(piece) for piece in pieces]
        try:
            if not all(found):
                raise ValueError(summary)
            figures = {match[1]: figure(match) for match in found}
        except ValueError as error:
            failures.append(str(error))

    # row verdicts
    verdicts = []
    for name, status, detail in ROW.findall(text):
        result = RESULT.fullmatch(detail)
        if status in ("met", "missed", "measured") and result:
            verdicts.append(Verdict(name, status, float(result[1]), result[2] or "", result[3]))
        else:
            verdicts.append(Verdict(name, "no figure", why=detail))
            failures.append(f"row {name}: {detail}")
    printed = [verdict.row for verdict in verdicts]
    for name in rows:
        if name not in printed:
            verdicts.append(Verdict(name, "no figure", why=failures[0] if failures else "no verdict was printed"))
            failures.append(f"row {name}: no verdict was printed")

    # signoff exits 1 exactly when a row is missed or a run failed
    missed = any(verdict.status not in ("met", "measured") for verdict in verdicts)
    if returncode in (0, 1) and (returncode == 1) != missed:
        failures.append(f"signoff exited with {returncode}, which does not match the verdicts")
    return Run(figures, verdicts, failures)


def uses(deck, name):
    text = (ROOT / deck).read_text() if deck else ""
    return re.search(rf"(?i)\{{[^}}]*\b{name}\b", text) is not None


def simulate(signoff, bench, crossing, config, folder):
    deck, rows = config[bench]
    at = [word for name, value in crossing.at if name != "vddd" or uses(deck, name)
          for word in ("--at", f"{name}={value}")]
    out = folder / f"{bench}.{crossing.name}"
    command = [signoff, "sim", crossing.config, bench, "--corner", crossing.corner, *at, "--out", str(out), "-j", "1"]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=MINUTES * 60,
                              stdin=subprocess.DEVNULL, env=os.environ | {"OMP_NUM_THREADS": "1"})
        text, returncode = done.stdout + done.stderr, done.returncode
    except subprocess.TimeoutExpired:
        text, returncode = f"SIGNOFF ERROR: no answer within {MINUTES} minutes\n", -1
    except OSError as error:
        text, returncode = f"SIGNOFF ERROR: {error}\n", -1
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.txt").write_text(" ".join(command) + "\n" + text)
    return read_output(bench, text, returncode, rows)


def cell(text):
    return " ".join(str(text).split()).replace("|", r"\|")


def table(runs):
    lines = ["| Bench | Crossing | Row | Figure | Limit | Verdict |", "|---|---|---|---|---|---|"]
    for (bench, crossing), run in runs.items():
        for verdict in run.verdicts:
            figure = f"{verdict.value:.4g} {verdict.unit}".strip() if verdict.value is not None else ""
            status = f"{verdict.status}: {verdict.why}" if verdict.why else verdict.status
            lines.append("| " + " | ".join(map(cell, [bench, f"{crossing.name} ({crossing.about})", verdict.row,
                                                      figure, verdict.limit, status])) + " |")
        if not run.verdicts:
            lines.append("| " + " | ".join(map(cell, [bench, f"{crossing.name} ({crossing.about})", "", "", "",
                                                      "no figure: " + "; ".join(run.failures)])) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="run the block benches at the corner crossings")
    parser.add_argument("table", type=Path, help="markdown file for the table")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings", help="folder for the runs")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="run this bench only (repeatable)")
    args = parser.parse_args()
    signoff = os.environ.get("SIGNOFF", "signoff")
    configs = {path: read_config(path) for path in {crossing.config for crossing in CROSSINGS}}

    # runs, three at a time
    points = [(bench, crossing) for bench in args.bench or BENCHES for crossing in CROSSINGS]
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        started = {point: pool.submit(simulate, signoff, *point, configs[point[1].config], args.out.resolve())
                   for point in points}
        runs = {}
        for point, future in started.items():
            runs[point] = future.result()
            word = "failed: " + runs[point].failures[0] if runs[point].failures else "done"
            print(f"{point[0]} at {point[1].name}: {word}", file=sys.stderr)

    text = "# Block benches at the corner crossings\n\n" + table(runs)
    args.table.parent.mkdir(parents=True, exist_ok=True)
    args.table.write_text(text)
    print(text)

    failed = [f"{bench} at {crossing.name}" for (bench, crossing), run in runs.items() if run.failures]
    if failed:
        print(f"{len(failed)} of {len(runs)} runs gave no figures: {', '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
