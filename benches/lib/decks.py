"""The whole circuit's benches: the calibration transient and the static runs after it.

Both decks hold the same cells in the same instance order under the same header, so that a
mismatch sample draws the same devices in each. Bench elements (sources, bridges, d_cosim)
draw nothing.
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

PERIOD = 250e-9
RAMP = 2e-6          # vdd and vddd rise from 0 V
RESET_RELEASE = 3e-6
AFTER_DONE = 1.5e-6  # idle window after done for the supply current

END_STATE = "end_state.ic"
SOURCE_CAP = 2e-12
# hp pass band, a decade above f0 where the ideal response lies within 0.05 db of its limit
HP_PASSBAND = 10e6

# folding nodes of both conveyors, watched for the snap after the supply ramp
FOLD_NODES = [f"xbq.xcore.xdx{conveyor}.{node}" for conveyor in (1, 2) for node in ("fa1", "fa2", "fb1", "fb2")]

CONTROLS = ["rclk", "done", "cclk", "arm", "tap4", "tap3", "tap2", "tap1", "tap0",
            "smp", "en", "vcm_fast", "c5", "c4", "c3", "c2", "c1", "c0"]


def common(header, netlist):
    return f"""\
.include "{header}"
.include "{netlist}"
.include "{ROOT}/cells/filter_core.spice"
.include "{ROOT}/cells/biquad.spice"
"""


def circuit(source, supply, clock, controls, bias=f"pwl(0 0 {RAMP} 10u)", source_cap=SOURCE_CAP):
    """The biquad with the bench around it.

    source: the sensor's current source line (node iin_src), supply: vdd and vddd sources,
    clock: the clock and reset sources, controls: the elements that drive the control pins,
    source_cap: the sensor's capacitance in farads (none at 0).
    """
    sensor_cap = f"csens iin sens {source_cap * 1e12:g}p\n" if source_cap else ""
    return f"""\
{supply}
vss vss 0 0

* reference 1.20 v through 2 kohm, bias 10 ua through 10 mohm
vref vref0 0 1.2
rref vref0 vref 2k
ibias vdd ibias {bias}
rbias vdd ibias 10meg

* sensor: 1 mohm parallel 2 pf, returned to a 1.2 v bias
vsens sens 0 1.2
rsens iin sens 1meg
{sensor_cap}{source}

* outputs into the adc's virtual ground through 0 v sensing sources
vadc adc 0 1.2
vlp ilp adc 0
vbp ibp adc 0
vlp2 ilp2 adc 0
vhp ihp 0 0

{clock}
{controls}

xbq iin ilp ibp ihp ilp2 vref ibias rclk c0 c1 c2 c3 c4 c5 vcm_fast en smp
+ tap0 tap1 tap2 tap3 tap4 arm cclk cmp vdd vddd vss biquad
"""


STEP_CONTROLS = ("set xtrtol=14\ntran 1n {stop:.4g} 0 10n", "set xtrtol=14\ntran 1n {stop:.4g} 0 5n",
                 "set xtrtol=7\ntran 1n {stop:.4g} 0 2n", "set xtrtol=7\ntran 1n {stop:.4g} 0 1n")

# Sparse's default pivot tolerance (1e-13) turned down pivots at the cold corners, where the off
# devices' conductances are that small, and reordered the matrix again and again: at ss_cold the
# factorisation took 876 of a transient's 1,286 seconds, against 66 of 334 at tt, for the same
# 57,000 iterations. At 1e-20 it takes 34 of 230 seconds there, with the same code and levels.
PIVOT = "option pivtol=1e-20"


def transient(header, netlist, vvp, vdd, vddd, source="iin_dc 0 iin dc 0", stop=None, careful=0):
    """Calibration from a supply ramp and reset, the controller running in Icarus through d_cosim.

    careful: 0 for the fast step control, 1 for a 5 ns ceiling, 2 and 3 for 2 and 1 ns ceilings
    at xtrtol 7; each is the next try where the one before stops on a timestep too small.
    """
    # done comes 68.5 clock periods (17.125 us) after reset release
    stop = stop or RESET_RELEASE + 17.25e-6 + AFTER_DONE
    half = vddd / 2
    supply = f"vsup vdd 0 pwl(0 0 {RAMP} {vdd})\nvlog vddd 0 pwl(0 0 {RAMP} {vddd})"
    # d_cosim cannot abandon a time step. With the clock from an event-driven oscillator, a time
    # point rejected just after a clock edge left Icarus ahead of ngspice (time reversal, 2 of the
    # first 8 runs), so the clock is an analog source through the input bridge.
    clock = f"""\
* 4 mhz clock and reset, 2 ns edges
vclk clk0 0 pulse(0 {vddd} 125n 2n 2n 123n 250n)
vrst rst_n 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 2e-9} {vddd})"""
    outputs = " ".join(f"{name}_d" for name in CONTROLS)
    pins = " ".join(CONTROLS)
    # One threshold for both levels: an unknown between two thresholds reaches Icarus as a second
    # posedge (0 to x, then x to 1) whenever the analog step separates them, and skips a phase.
    controls = f"""\
* controller
.model logic_in adc_bridge in_low={half:.4f} in_high={half:.4f} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={half:.3f} input_load=1p t_rise=2n t_fall=2n
.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"]
ain [cmp rst_n clk0] [cmp_d rst_n_d clk_d] logic_in
actrl [cmp_d rst_n_d clk_d] [{outputs}] ctrl
aout [{outputs}] [{pins}] logic_out"""
    measures = f"""\
.save v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) i(vsup) v(xbq.vg) v(xbq.vcm) v(cmp)
.save {" ".join(f"v({node})" for node in FOLD_NODES)}
.meas tran t_done when v(done)={half} rise=1
.meas tran t_cal_us param='(t_done-{RESET_RELEASE})*1e6'
.meas tran idd_avg avg i(vsup) from={stop - 1e-6:.4g} to={stop:.4g}
.meas tran idd_ma param='abs(idd_avg)*1e3'
""" + "\n".join(f".meas tran bit{index} find v(c{index}) at={stop - 20e-9:.5g}" for index in range(6)) + f"""
.meas tran vg_tran_v find v(xbq.vg) at={stop - 20e-9:.5g}
.meas tran vcm_tran_v find v(xbq.vcm) at={stop - 20e-9:.5g}
""" + fold_measures(RAMP, stop)
    # XSPICE lowers trtol to 1 for the whole circuit. Most time points crowd the 25 ns after each
    # control edge, and xtrtol sets how many: at tt 54,400 iterations at 14, 46,000 at 28 and
    # 42,100 at 40, with the same code, but at 40 three of five runs stopped with trouble at vref.
    # reltol 3e-4 stops on
    # a timestep too small at ff_cold, in the supply ramp and again mid-calibration. KLU took 80
    # iterations a time point in the supply ramp with the degenerated conveyor outputs, and a 20 ns
    # ceiling stopped just after the ramp, so neither is used.
    # the filter's integrators leave the rails just after the ramp, and the folding node of the second
    # conveyor snaps back there; a 5 ns ceiling stopped on it in 7 of 24 runs, 2 ns passed in the
    # five runs tried, and 1 ns stays as the last try. The folding-node clamps' first trip after the
    # ramp stops two ss_cold samples at 10 ns; a 5 ns ceiling at xtrtol 14 passes it at about the
    # first attempt's cost, where xtrtol 7 took over 30 minutes a run.
    step = STEP_CONTROLS[int(careful)]
    return (f"calibration transient\n{common(header, netlist)}"
            + circuit(source, supply, clock, controls) + measures
            + ".control\nset num_threads=1\n" + PIVOT + "\n" + step.format(stop=stop) + "\n"
            + f"rusage all\nwrnodev {END_STATE}\n.endc\n.end\n")


def fold_label(node):
    """Measure name of a folding node: xbq.xcore.xdx2.fa1 gives fold_dx2_fa1."""
    conveyor, name = node.split(".")[-2:]
    return f"fold_{conveyor.removeprefix('x')}_{name}"


def fold_measures(start, stop):
    """Highest, lowest and final level of each folding node from start to the end of the run."""
    lines = []
    for node in FOLD_NODES:
        label = fold_label(node)
        lines += [f".meas tran {label}_max max v({node}) from={start:.4g} to={stop:.5g}",
                  f".meas tran {label}_min min v({node}) from={start:.4g} to={stop:.5g}",
                  f".meas tran {label}_end find v({node}) at={stop - 20e-9:.5g}"]
    return "\n".join(lines) + "\n"


def fold_excursion(found):
    """Largest excursion of any folding node from its final, resting level: (volts, node label).

    found holds each node's _max, _min and _end measures; a missing one is an error.
    """
    worst = None
    for node in FOLD_NODES:
        label = fold_label(node)
        high, low, end = (found.get(f"{label}_{part}") for part in ("max", "min", "end"))
        if None in (high, low, end):
            raise ValueError(f"the run printed no range for {label}")
        if not low <= end <= high:
            raise ValueError(f"{label} ends at {end:g} V, outside its own range {low:g} to {high:g} V")
        excursion = max(high - end, end - low)
        if worst is None or excursion > worst[0]:
            worst = (excursion, label)
    return worst


# pins of the ip that the bench drives through an impedance; the operating point search runs away
# from vref at 0 V in some mismatch samples
PIN_NODES = ("vref", "ibias", "iin", "cmp")


def nodesets(ic_text):
    """.nodeset lines from wrnodev's .ic lines, for the nodes inside the ip and its driven pins."""
    lines = []
    for line in ic_text.splitlines():
        match = re.match(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", line)
        if match and (match[1].startswith("xbq.") or match[1] in PIN_NODES):
            lines.append(f".nodeset v({match[1]})={match[2]}")
    return lines


def nodesets_at_code(lines, old, new, vddd):
    """Node sets for the static deck at code new, from node sets taken at code old.

    Each code bit reaches the DAC through a level shifter (a cross-coupled latch) and a select
    buffer. Node sets that hold a latch on the old side make the operating point flip it
    against them, which failed in four mismatch samples; so each changed bit's logic nodes
    trade places with their complements, and its input inverter's output moves to the other
    rail of vddd. The other nodes keep their values.
    """
    values = {}
    for line in lines:
        match = re.match(r"^\.nodeset\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise ValueError(f"not a node set: {line!r}")
        values[match[1]] = match[2]
    for bit in range(6):
        if (old >> bit & 1) == (new >> bit & 1):
            continue
        pairs = [(f"xbq.xlc{bit}.x", f"xbq.xlc{bit}.xb"), (f"xbq.hc{bit}", f"xbq.hc{bit}b"),
                 (f"xbq.xdac.b{bit}b", f"xbq.xdac.b{bit}d")]
        inverter = f"xbq.xlc{bit}.ab"
        missing = [name for pair in pairs for name in pair if name not in values]
        missing += [] if inverter in values else [inverter]
        if missing:
            raise ValueError(f"node sets lack the logic nodes of bit {bit}: {', '.join(missing)}")
        for one, other in pairs:
            values[one], values[other] = values[other], values[one]
        values[inverter] = f"{vddd - float(values[inverter]):.6g}"
    return [f".nodeset v({name})={value}" for name, value in values.items()]


def static(header, netlist, vdd, vddd, code, source="iin_ac 0 iin dc 0 ac 1", analyses="", start=None, ramp=False,
           source_cap=SOURCE_CAP):
    """The circuit after done: the code as static logic levels, every other control where done leaves it.

    start: .nodeset lines for the operating point, such as the end of the calibration transient.
    source_cap: the sensor's capacitance at iin in farads.
    ramp: vdd, vddd and the bias current rise from zero as in the calibration transient, and vcm_fast
    is high until the reset's release; every other control stands where done leaves it.
    """
    supply = f"vsup vdd 0 {vdd}\nvlog vddd 0 {vddd}"
    if ramp:
        supply = f"vsup vdd 0 pwl(0 0 {RAMP} {vdd})\nvlog vddd 0 pwl(0 0 {RAMP} {vddd})"
    clock = ""
    levels = {name: 0.0 for name in CONTROLS}
    levels.update({"tap2": vddd})
    levels.update({f"c{bit}": vddd * (code >> bit & 1) for bit in range(6)})
    if ramp:
        # vcm_fast high until the reset's release, as the controller holds it: vcm's own 500 kohm
        # and 20 pf take 10 us, and an operating point from an unsettled vcm does not converge
        levels["vcm_fast"] = f"pwl(0 0 {RAMP:.4g} {vddd} {RESET_RELEASE:.4g} {vddd} {RESET_RELEASE + 2e-9:.6g} 0)"
        # one run-clock pulse after the ramp clocks arm (low) into the run window, which powers
        # up set, so that run is low as done leaves it
        levels["rclk"] = f"pulse(0 {vddd} {RAMP + 0.5e-6:.4g} 2n 2n 123n 1)"
    controls = "* controls as done leaves them, code as logic levels\n" + "\n".join(
        f"vc_{name} {name} 0 {levels[name]}" for name in CONTROLS if name != "done")
    guess = ("* operating point from the end of the calibration transient\n" + "\n".join(start) + "\n") if start else ""
    bias = f"pwl(0 0 {RAMP} 10u)" if ramp else "dc 10u"
    return (f"static run at code {code}\n{common(header, netlist)}"
            + circuit(source, supply, clock, controls, bias=bias, source_cap=source_cap) + guess + analyses + "\n.end\n")


def code_levels(vddd, code):
    """alter lines that set the code sources of the static deck to code."""
    return "\n".join(f"alter vc_c{bit} dc = {vddd * (code >> bit & 1)}" for bit in range(6))


def bp_edges(suffix, with_lp=False):
    """The -3 dB points of the bp output around its peak, as f_low SUFFIX and f_high SUFFIX."""
    lp = "\nlet lp = mag(i(vlp))" if with_lp else ""
    return f"""\
ac dec 400 1k 10meg
let bp = mag(i(vbp)){lp}
meas ac bp_peak{suffix} max bp
let bp_edge = bp_peak{suffix}/sqrt(2)
set edge = "$&bp_edge"
meas ac f_low{suffix} when bp=$edge rise=1
meas ac f_high{suffix} when bp=$edge fall=1"""


def ac_analyses(vddd, codes, gains=()):
    """For each code in turn: f0 and Q from the -3 dB points of the bp output, lp gain at 1 khz.

    Prints f0_mhz_CODE, q_CODE and lp_gain_db_CODE; the deck starts at the first code. Each .ac
    finds its own operating point, which costs far more than the sweep, so no separate op is run.
    For the codes in gains it also prints bp_peak_db_CODE and hp_gain_db_CODE (at HP_PASSBAND,
    the sweep's last point) from the same sweep; the ac input at iin is 1 A.
    """
    steps = []
    for index, code in enumerate(codes):
        suffix = f"_{code}"
        figures = f"f0_mhz{suffix} q{suffix} lp_gain_db{suffix}"
        extra = ""
        if code in gains:
            figures += f" bp_peak_db{suffix} hp_gain_db{suffix}"
            extra = f"""
let hp = mag(i(vhp))
meas ac hp_pass{suffix} find hp at={HP_PASSBAND:g}
let bp_peak_db{suffix} = 20*log10(bp_peak{suffix})
let hp_gain_db{suffix} = 20*log10(hp_pass{suffix})"""
        steps.append(f"""\
{code_levels(vddd, code) if index else ""}
{bp_edges(suffix, with_lp=True)}
meas ac lp_dc{suffix} find lp at=1k
let f0_mhz{suffix} = sqrt(f_low{suffix}*f_high{suffix})/1e6
let q{suffix} = sqrt(f_low{suffix}*f_high{suffix})/(f_high{suffix}-f_low{suffix})
let lp_gain_db{suffix} = 20*log10(lp_dc{suffix}){extra}
print {figures}""")
    return ".control\nset num_threads=1\n" + "\n".join(steps) + "\n.endc"
