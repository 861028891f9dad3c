"""Bisection of the 4-bit bias trim code against the ITEST reading."""
import dataclasses
import math

TARGET_A = 10e-6
PLAUSIBLE_A = (6e-6, 16e-6)
TOLERANCE = 0.05
UNTRIMMED_CODE = 0b1000
CODES = range(16)

# A neighbouring code must move ITEST by 2/(45 + 2 code), 2.7 to 4.4 %.
STEP_RANGE = (0.015, 0.060)


class TrimError(Exception):
    """The part can't be trimmed, or the tester gave a reading that can't be trusted."""


@dataclasses.dataclass
class TrimResult:
    code: int
    before_a: float
    after_a: float
    readings: dict

    @property
    def error(self):
        return self.after_a / TARGET_A - 1


def code_gain(code):
    """Trim mirror gain relative to the master current."""
    return (45 + 2 * code) / 60


def _read(tester, code, readings):
    if code in readings:
        return readings[code]
    tester.set_code(code)
    for attempt in range(2):
        value = tester.read_itest()
        try:
            value = float(value)
        except (TypeError, ValueError):
            value = math.nan
        if math.isfinite(value) and PLAUSIBLE_A[0] <= value <= PLAUSIBLE_A[1]:
            readings[code] = value
            return value
    raise TrimError(f"ITEST reading at code {code:04b} is {value!r} A twice, outside {PLAUSIBLE_A[0]:g} to {PLAUSIBLE_A[1]:g} A")


def trim(tester, target=TARGET_A):
    """Find the code that brings ITEST nearest the target, or raise TrimError."""
    readings = {}
    before = _read(tester, UNTRIMMED_CODE, readings)

    # successive approximation from the MSB
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if _read(tester, trial, readings) < target:
            code = trial

    # nearest of the two codes around the target
    candidates = [code] + ([code + 1] if code + 1 in CODES else [])
    best = min(candidates, key=lambda one: abs(_read(tester, one, readings) - target))

    # the neighbours must step the way the mirror does
    for neighbour in (best - 1, best + 1):
        if neighbour not in CODES:
            continue
        low, high = sorted((best, neighbour))
        step = _read(tester, high, readings) / _read(tester, low, readings) - 1
        if not STEP_RANGE[0] <= step <= STEP_RANGE[1]:
            raise TrimError(f"codes {low:04b} and {high:04b} differ by {100 * step:.2f} %, not the mirror's step")

    # a fresh reading at the final code decides
    readings.pop(best)
    after = _read(tester, best, readings)
    if abs(after / target - 1) > TOLERANCE:
        raise TrimError(f"code {best:04b} leaves ITEST at {after * 1e6:.3f} uA, {100 * (after / target - 1):+.2f} % from target")
    return TrimResult(best, before, after, readings)
