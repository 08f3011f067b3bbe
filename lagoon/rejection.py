# ------------------------------------------------------------------------------
# rejection.py    Image rejection from gain and phase error
# ------------------------------------------------------------------------------
import math


def image_rejection_db(gain_error, phase_error_deg):
    """10 log10 of the wanted over image power for a path gain error and phase error."""
    gain = 1.0 + gain_error
    cosine = math.cos(math.radians(phase_error_deg))
    wanted = 1.0 + 2.0 * gain * cosine + gain * gain
    image = 1.0 - 2.0 * gain * cosine + gain * gain
    if image <= 0.0:
        return math.inf
    return 10.0 * math.log10(wanted / image)
