"""The code whose BP centre frequency lies nearest a target, from a few static .ac runs."""

import math

FIRST_PAIR = (16, 48)
MAX_CODES = 8


class SearchError(ValueError):
    pass


def _checked(found):
    """f0 by code, refusing a missing, non-finite or non-positive figure and a non-rising step."""
    for code, f0 in found.items():
        if f0 is None or not math.isfinite(f0) or f0 <= 0:
            raise SearchError(f"code {code}: f0 not measurable ({f0!r})")
    codes = sorted(found)
    for low, high in zip(codes, codes[1:]):
        if found[high] <= found[low]:
            raise SearchError(f"f0 does not rise with the code: {found[low]:.6g} MHz at code {low}, "
                              f"{found[high]:.6g} MHz at code {high}")
    return found


def _interpolate(found, target):
    """Fractional code where ln f0 reaches ln target, from the two measured codes nearest it."""
    codes = sorted(found)
    below = [code for code in codes if found[code] <= target]
    above = [code for code in codes if found[code] > target]
    if below and above:
        low, high = below[-1], above[0]
    elif above:
        low, high = codes[0], codes[1]
    else:
        low, high = codes[-2], codes[-1]
    slope = (math.log(found[high]) - math.log(found[low])) / (high - low)
    return low + (math.log(target) - math.log(found[low])) / slope


def nearest_code(measure, target=1.0, lowest=0, highest=63, first=FIRST_PAIR, limit=MAX_CODES):
    """The code whose f0 is nearest target in ratio, and every f0 measured on the way.

    measure takes a list of codes and returns {code: f0}, and f0 must rise with the code. Two codes
    are measured first. Then the code that interpolation in ln f0 gives is measured with its
    neighbour on the target's side, until two adjacent codes bracket the target or an end code
    lies beyond it.
    """
    found = _checked(_measured(measure, list(first)))
    while True:
        result = _decide(found, target, lowest, highest)
        if result is not None:
            return result, found
        if len(found) >= limit:
            raise SearchError(f"no adjacent codes bracket {target} after {len(found)} codes")
        estimate = _interpolate(found, target)
        guess = min(max(round(estimate), lowest), highest)
        side = guess + 1 if estimate >= guess else guess - 1
        wanted = [code for code in (guess, side) if lowest <= code <= highest and code not in found]
        if not wanted:
            raise SearchError(f"search stalled at code {guess}")
        found.update(_measured(measure, wanted))
        found = _checked(found)


def _measured(measure, codes):
    result = dict(measure(codes))
    missing = [code for code in codes if code not in result]
    if missing:
        raise SearchError(f"no f0 for code {', '.join(map(str, missing))}")
    return result


def _decide(found, target, lowest, highest):
    """The nearest code once two adjacent measured codes bracket target, or an end code."""
    for code in sorted(found):
        if code + 1 in found and found[code] <= target <= found[code + 1]:
            low, high = math.log(target / found[code]), math.log(found[code + 1] / target)
            return code if low <= high else code + 1
    if lowest in found and found[lowest] >= target:
        return lowest
    if highest in found and found[highest] <= target:
        return highest
    return None
