# ---------------------------------------------------------------------------
# trim.py  production trim of the varactor off level
# ---------------------------------------------------------------------------

from .errors import MeasurementError

TRIM_CODES = tuple(range(8))
DELAY_CODES = tuple(range(17))
RESET_TRIM = 4
TARGET_PS = 68.0
FLOOR_PS = 60.0
STEP_MAX_PS = 6.0


def choose(ranges, target=TARGET_PS, floor=FLOOR_PS):
    """Trim code whose range is nearest the target without going under the floor.

    Where no code reaches the floor, the code of the largest range is taken and reported as a miss.
    """
    if not ranges:
        raise MeasurementError("no trim code was measured")
    above = {code: value for code, value in ranges.items() if value >= floor}
    if above:
        return min(above, key=lambda code: (abs(above[code] - target), code)), []
    best = max(ranges, key=lambda code: (ranges[code], -code))
    return best, [f"trim {best}: best range {ranges[best]:.2f} ps is under {floor:g} ps"]


def search(delay_ps, trim_codes=TRIM_CODES):
    """Delay at codes 0 and 16 for each trim code; delay_ps(trim, code) measures one state."""
    ranges = {}
    for trim in trim_codes:
        ranges[trim] = delay_ps(trim, 16) - delay_ps(trim, 0)
    chosen, misses = choose(ranges)
    return chosen, ranges, misses


def check(delays_ps, trim, step_max=STEP_MAX_PS, floor=FLOOR_PS):
    """Steps of a 17-code check at one trim code, and the misses among them."""
    if len(delays_ps) != len(DELAY_CODES):
        raise MeasurementError(f"a code check needs {len(DELAY_CODES)} delays, not {len(delays_ps)}")
    steps = [b - a for a, b in zip(delays_ps[:-1], delays_ps[1:])]
    misses = []
    for code, step in enumerate(steps, start=1):
        if step <= 0:
            misses.append(f"trim {trim} code {code}: step {step:.2f} ps does not rise")
        elif step > step_max:
            misses.append(f"trim {trim} code {code}: step {step:.2f} ps is over {step_max:g} ps")
    span = delays_ps[-1] - delays_ps[0]
    if span < floor:
        misses.append(f"trim {trim}: range {span:.2f} ps is under {floor:g} ps")
    return steps, misses


def report(ranges, chosen, misses, out):
    """The untrimmed spread and every miss, in lines a figure parser does not take as figures."""
    values = list(ranges.values())
    out(f"trim search: range by trim code (ps): " + ", ".join(f"{code}: {value:.2f}" for code, value in ranges.items()))
    if RESET_TRIM in ranges:
        out(f"trim search: untrimmed range at reset code {RESET_TRIM} is {ranges[RESET_TRIM]:.2f} ps")
    out(f"trim search: spread over trim codes {min(values):.2f} to {max(values):.2f} ps, chosen code {chosen}")
    out("misses: " + ("none" if not misses else str(len(misses))))
    for miss in misses:
        out(f"  miss: {miss}")
