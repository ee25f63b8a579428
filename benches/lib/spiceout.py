"""Readers for ngspice's batch output."""

import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_][\w.#]*)\s*=\s*({NUMBER})(?:\s|$)")
THD = re.compile(rf"\bTHD:\s*({NUMBER})\s*%")


class SpiceOutputError(ValueError):
    pass


def values(text):
    """Every 'name = number' line, the last one winning. Names are lower case."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def need(found, *names):
    """The named values, in order; a missing one is an error, never a zero."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceOutputError(f"ngspice printed no value for {', '.join(missing)}")
    return [found[name] for name in names]


def thd_percent(text):
    """The THD of the last Fourier analysis in the log, in percent."""
    matches = THD.findall(text)
    if not matches:
        raise SpiceOutputError("the log holds no Fourier analysis")
    return float(matches[-1])


def harmonics(text):
    """Normalised magnitudes of the last Fourier analysis in the log: {harmonic: magnitude}."""
    blocks = text.split("Fourier analysis for")
    if len(blocks) < 2:
        raise SpiceOutputError("the log holds no Fourier analysis")
    row = re.compile(rf"^\s*(\d+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$", re.M)
    found = {int(match[1]): float(match[5]) for match in row.finditer(blocks[-1])}
    if found.get(1) != 1.0 or 2 not in found or 3 not in found:
        raise SpiceOutputError("the last Fourier analysis has no harmonic table up to the third")
    return found


def noise_terms(text):
    """Integrated output noise per noise source from 'print all' in the noise2 plot: {source: rms}.

    ngspice prints a device's sources as onoise_total_DEVICE_PART (flicker, channel, gate,
    thermal) next to a line onoise_total_DEVICE that, for the kit's compact models, is not their
    sum. Only the leaves are kept, and a name printed twice adds in power. The rppd model's parts
    have spaces in their names ("nr1_body thermal noise").
    """
    found = []
    for name, number in re.findall(rf"(?m)^[ \t]*onoise_(\S[^=\n]*?)[ \t]*=[ \t]*({NUMBER})[ \t]*$", text):
        found.append((name.lower(), float(number)))
    total = [value for name, value in found if name == "total"]
    if not total:
        raise SpiceOutputError("the log holds no integrated output noise (onoise_total)")
    names = {name.removeprefix("total_") for name, _ in found if name.startswith("total_")}
    leaves = {name for name in names if not any(other.startswith(name + "_") for other in names)}
    power = {}
    for name, value in found:
        name = name.removeprefix("total_")
        if name in leaves:
            power[name] = power.get(name, 0.0) + value ** 2
    terms = {name: value ** 0.5 for name, value in power.items()}
    terms["total"] = total[-1]
    return terms


def group_noise(terms, groups):
    """Root-sum-square of the integrated noise per group of sources.

    groups maps a group's name to a regular expression on the source name; a source falls into the
    first group that matches, and the rest into 'other'. The total is kept as it was printed.
    """
    power = {name: 0.0 for name in groups}
    power["other"] = 0.0
    for source, volts in terms.items():
        if source == "total":
            continue
        group = next((name for name, pattern in groups.items() if re.search(pattern, source)), "other")
        power[group] += volts ** 2
    rms = {name: value ** 0.5 for name, value in power.items()}
    rms["total"] = terms["total"]
    return rms
