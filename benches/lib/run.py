"""Running ngspice for the command benches, under signoff's environment."""

import os
import re
import subprocess
from pathlib import Path

from . import spiceout

FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|doAnalyses|"
                   r"run simulation\(s\) aborted|Unable to open|no such vector|failed to|can't find", re.M)


class SimulationError(RuntimeError):
    pass


def environment():
    """What signoff gives a command bench; a missing entry stops the bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    # an empty seed is the nominal run, a number a mismatch sample
    missing += [] if "SIGNOFF_SEED" in os.environ else ["SIGNOFF_SEED"]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names + ["SIGNOFF_SEED"]}


# ngspice falls back to a pseudo-transient when gmin and source stepping fail; its end is not a
# settled operating point (vcm alone takes 10 us), and an .ac on it read f0 twice too high
PSEUDO_OP = re.compile(r"^\s*Note: Transient op started", re.M)


def ngspice(deck_text, folder, name, minutes=10, pseudo_op=False):
    """Write and run one deck in folder; return its log. Any error in the log fails the run.

    pseudo_op: take an operating point that ngspice found by its pseudo-transient. Only a
    transient from zero supply may, where that point is the trivial one at t = 0.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as output:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{name}: ngspice ran past {minutes} minutes; see {log}") from error
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    bad = [line for line in text.splitlines() if FATAL.search(line)]
    if not pseudo_op and PSEUDO_OP.search(text):
        bad.insert(0, "the operating point came from the pseudo-transient, which is not settled")
    if bad:
        raise SimulationError(f"{name}: {bad[0].strip()[:160]}; see {log}")
    return text


def transient_iterations(text):
    """Newton iterations of the transient analysis, from the log of 'rusage all'."""
    counts = re.findall(rf"^\s*Transient iterations\s*=\s*({spiceout.NUMBER})\s*$", text, re.M)
    if not counts:
        raise spiceout.SpiceOutputError("the log holds no transient iteration count")
    return int(float(counts[-1]))
