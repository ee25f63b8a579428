"""Command bench: calibrate the whole circuit from a supply ramp, then measure at the final code.

python3 benches/calibrate.py [calibrate|thd|noise]
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from lib import decks, run, spiceout  # noqa: E402

RESET_CODE = 32
NOISE_GROUPS = {
    "resistors": r"xcore\.xr[12][ab]\b",
    "vcm": r"xdac\.xrf\d|xdac\.xnbyp|^rref_",
    "conveyor1": r"xcore\.xdx1\.",
    "conveyor2": r"xcore\.xdx2\.",
    "replica": r"xcore\.xrep\.",
    "dac": r"xdac\.",
}


def link_controller(folder):
    built = decks.ROOT / "build" / "rtl" / "cal_ctrl.vvp"
    if not built.exists():
        raise run.SimulationError(f"{built} is missing: run make first")
    # ngspice lowers the case of sim_args paths, so the controller is linked under a plain name
    place = Path(folder) / "cal_ctrl.vvp"
    place.unlink(missing_ok=True)
    place.symlink_to(built)
    return "./cal_ctrl.vvp"


def code_from_levels(levels, vddd):
    """The code from its bits' final voltages, LSB first; a level near neither rail is an error."""
    code = 0
    for index, level in enumerate(levels):
        if abs(level) < 0.1 * vddd:
            continue
        if abs(level - vddd) > 0.1 * vddd:
            raise spiceout.SpiceOutputError(f"code bit {index} ends at {level:.3f} V, no logic level")
        code |= 1 << index
    return code


def calibrate(env, vdd, vddd):
    vvp = link_controller(env["SIGNOFF_DIR"])
    text = run.ngspice(decks.transient(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vvp, vdd, vddd),
                       env["SIGNOFF_DIR"], "cal_tran", minutes=60)
    found = spiceout.values(text)
    t_cal, idd, vg = spiceout.need(found, "t_cal_us", "idd_ma", "vg_tran_v")
    code = code_from_levels(spiceout.need(found, *(f"bit{index}" for index in range(6))), vddd)
    return {"code": code, "t_cal_us": t_cal, "idd_ma": idd, "vg_tran_v": vg,
            "cpu_s": run.cpu_seconds(text)}


def measure_ac(env, vdd, vddd, code):
    text = run.ngspice(decks.static(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, vddd, code,
                                    analyses=decks.ac_analyses(vddd, RESET_CODE)),
                       env["SIGNOFF_DIR"], "static_ac", minutes=8)
    found = spiceout.values(text)
    names = ("f0_mhz", "q", "lp_gain_db", "f0_uncal_mhz", "vg_op_v")
    return dict(zip(names, spiceout.need(found, *names)))


def measure_thd(env, vdd, vddd, code):
    source = "iin_sine 0 iin dc 0 sin(0 10u 200k)"
    analyses = """\
.control
set num_threads=1
tran 2n 25u 0 2n
fourier 200k i(vlp)
.endc"""
    text = run.ngspice(decks.static(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, vddd, code,
                                    source=source, analyses=analyses), env["SIGNOFF_DIR"], "static_thd", minutes=40)
    thd = spiceout.thd_percent(text)
    return {"thd_db": 20 * math.log10(thd / 100)}


def measure_noise(env, vdd, vddd, code):
    analyses = """\
hlp nlp 0 vlp 1
.control
set num_threads=1
noise v(nlp) iin_ac dec 50 1k 2meg 1
setplot noise2
print all
.endc"""
    text = run.ngspice(decks.static(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, vddd, code,
                                    analyses=analyses), env["SIGNOFF_DIR"], "static_noise", minutes=8)
    groups = spiceout.group_noise(spiceout.noise_terms(text), NOISE_GROUPS)
    figures = {"dr_db": 20 * math.log10(10e-6 / math.sqrt(2) / groups["total"]),
               "noise_total_na": groups["total"] * 1e9}
    figures.update({f"noise_{name}_na": value * 1e9 for name, value in groups.items() if name != "total"})
    return figures


def main(mode):
    env = run.environment()
    vdd, vddd = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"])
    result = calibrate(env, vdd, vddd)
    figures = {"code": result["code"], "cpu_s": result["cpu_s"]}
    if mode == "calibrate":
        figures.update(result)
        figures["code_margin"] = min(result["code"], 63 - result["code"])
        figures.update(measure_ac(env, vdd, vddd, result["code"]))
    elif mode == "thd":
        figures.update(measure_thd(env, vdd, vddd, result["code"]))
    elif mode == "noise":
        figures.update(measure_noise(env, vdd, vddd, result["code"]))
    else:
        raise SystemExit(f"unknown mode {mode}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "calibrate")
    except (run.SimulationError, spiceout.SpiceOutputError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
