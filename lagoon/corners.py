# ------------------------------------------------------------------------------
# corners.py    Locked process, supply and temperature corners
# ------------------------------------------------------------------------------
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    vdd: float
    temp: float


CORNERS = (
    Corner("tt", "mos_tt", "res_typ", "cap_typ", 1.20, 27.0),
    Corner("ss", "mos_ss", "res_wcs", "cap_wcs", 1.08, 125.0),
    Corner("ff", "mos_ff", "res_bcs", "cap_bcs", 1.32, -40.0),
)

BY_NAME = {corner.name: corner for corner in CORNERS}
