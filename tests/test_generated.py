import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_replica_netlist_matches_its_generator():
    made = subprocess.run([sys.executable, str(ROOT / "cells" / "gen_replica.py")], capture_output=True, text=True, check=True)
    assert made.stdout == (ROOT / "cells" / "replica.spice").read_text()
