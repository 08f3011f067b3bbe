# ------------------------------------------------------------------------------
# plan.py    Frequency plan reading, derivation and range checks
# ------------------------------------------------------------------------------
import math
import tomllib
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from fractions import Fraction
from pathlib import Path

# ==============================================================================
# Ranges
# ==============================================================================
KEYS = {
    "rf_ghz":        Fraction(10**9),
    "lo_ghz":        Fraction(10**9),
    "reference_mhz": Fraction(10**6),
}

CARRIER_MIN_HZ   = Fraction(500 * 10**6)
CARRIER_MAX_HZ   = Fraction(6 * 10**9)
IF_MIN_HZ        = Fraction(50 * 10**6)
IF_MAX_HZ        = Fraction(600 * 10**6)
IF_MAX_OF_LO     = Fraction(1, 5)
REFERENCE_MIN_HZ = Fraction(10 * 10**6)
REFERENCE_MAX_HZ = Fraction(200 * 10**6)
FRAME_MIN_HZ     = Fraction(50 * 10**6)


class PlanError(Exception):
    """A plan that can't be used; the message is one line naming file and key."""

    def __init__(self, path, key, reason):
        self.path = str(path)
        self.key = key
        self.reason = reason
        super().__init__(f"{self.path}: {key}: {reason}")


@dataclass(frozen=True)
class Plan:
    name: str
    path: str
    rf_hz: Fraction
    lo_hz: Fraction
    reference_hz: Fraction

    @property
    def if_hz(self):
        return abs(self.rf_hz - self.lo_hz)

    @property
    def image_hz(self):
        return abs(2 * self.lo_hz - self.rf_hz)

    @property
    def lo_side(self):
        return "high" if self.lo_hz > self.rf_hz else "low"

    @property
    def division(self):
        return self.lo_hz / self.reference_hz

    @property
    def frame_hz(self):
        return common_frame_hz(self.rf_hz, self.lo_hz)

    def summary(self):
        return {
            "rf_hz":        float(self.rf_hz),
            "lo_hz":        float(self.lo_hz),
            "if_hz":        float(self.if_hz),
            "image_hz":     float(self.image_hz),
            "lo_side":      self.lo_side,
            "reference_hz": float(self.reference_hz),
            "division":     int(self.division),
            "frame_hz":     float(self.frame_hz),
        }


def common_frame_hz(first_hz, second_hz):
    """Greatest common divisor of two exact frequencies."""
    first, second = Fraction(first_hz), Fraction(second_hz)
    denominator = first.denominator * second.denominator
    return Fraction(math.gcd(first.numerator * second.denominator,
                             second.numerator * first.denominator), denominator)


def _mhz(value):
    return f"{float(value) / 1e6:g} MHz"


# ==============================================================================
# Reading
# ==============================================================================
def _exact(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PlanError(path, key, f"{value!r} is not a number")
    try:
        number = Fraction(Decimal(repr(value)))
    except (InvalidOperation, ValueError, OverflowError):
        raise PlanError(path, key, f"{value!r} is not a finite number") from None
    return number * KEYS[key]


def load(path):
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise PlanError(path, "-", "no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlanError(path, "-", f"can't be read ({error.__class__.__name__})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PlanError(path, "-", f"not valid TOML ({error})") from None

    for key in table:
        if key not in KEYS:
            raise PlanError(path, key, "unknown key")
    for key in KEYS:
        if key not in table:
            raise PlanError(path, key, "missing")

    plan = Plan(
        name=path.stem,
        path=str(path),
        rf_hz=_exact(path, "rf_ghz", table["rf_ghz"]),
        lo_hz=_exact(path, "lo_ghz", table["lo_ghz"]),
        reference_hz=_exact(path, "reference_mhz", table["reference_mhz"]),
    )
    check(plan)
    return plan


# ==============================================================================
# Range checks
# ==============================================================================
def check(plan):
    path = plan.path

    for key, value in (("rf_ghz", plan.rf_hz), ("lo_ghz", plan.lo_hz)):
        if not CARRIER_MIN_HZ <= value <= CARRIER_MAX_HZ:
            raise PlanError(path, key, f"{_mhz(value)} is outside 500 MHz to 6000 MHz")

    if not REFERENCE_MIN_HZ <= plan.reference_hz <= REFERENCE_MAX_HZ:
        raise PlanError(path, "reference_mhz",
                        f"{_mhz(plan.reference_hz)} is outside 10 MHz to 200 MHz")

    if_hz = plan.if_hz
    if if_hz < IF_MIN_HZ:
        raise PlanError(path, "rf_ghz, lo_ghz", f"IF of {_mhz(if_hz)} is below 50 MHz")
    if if_hz > IF_MAX_HZ:
        raise PlanError(path, "rf_ghz, lo_ghz", f"IF of {_mhz(if_hz)} is above 600 MHz")
    if if_hz > IF_MAX_OF_LO * plan.lo_hz:
        raise PlanError(path, "rf_ghz, lo_ghz",
                        f"IF of {_mhz(if_hz)} is above 0.2 of the LO ({_mhz(plan.lo_hz / 5)})")

    if plan.division.denominator != 1:
        raise PlanError(path, "reference_mhz, lo_ghz",
                        f"N = LO / reference = {float(plan.division):.6g} is not a whole number")

    if plan.frame_hz < FRAME_MIN_HZ:
        raise PlanError(path, "rf_ghz, lo_ghz",
                        f"common frame of {_mhz(plan.frame_hz)} is below 50 MHz")

    check_image(path, plan.rf_hz, plan.image_hz, if_hz)


def check_image(path, rf_hz, image_hz, if_hz):
    """The image must lie at least one IF away from the RF and from the IF."""
    if abs(image_hz - rf_hz) < if_hz:
        raise PlanError(path, "rf_ghz, lo_ghz",
                        f"image at {_mhz(image_hz)} is closer than one IF to the RF")
    if abs(image_hz - if_hz) < if_hz:
        raise PlanError(path, "rf_ghz, lo_ghz",
                        f"image at {_mhz(image_hz)} is closer than one IF to the IF")
