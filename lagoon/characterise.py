# ------------------------------------------------------------------------------
# characterise.py    Switch device data from ngspice
# ------------------------------------------------------------------------------
import json
import os
import tempfile
from pathlib import Path

import numpy

from . import ngspice
from .corners import CORNERS

DEVICE        = "sg13_lv_nmos"
FINGER_UM     = 4.0
LENGTH_UM     = 0.13
VDS_V         = 0.01
VGS_START_V   = -0.3
VGS_STOP_V    = 1.5
VGS_STEP_V    = 0.01
RAMP_V_PER_S  = 1.0e6
RAMP_MARGIN_V = 0.2

GENERATED_BY = "lagoon characterise; generated file, run the command again instead of editing"


def deck(corner):
    ramp_start = VGS_START_V - RAMP_MARGIN_V
    ramp_stop = VGS_STOP_V + RAMP_MARGIN_V
    ramp_time = (ramp_stop - ramp_start) / RAMP_V_PER_S
    return f"""* lagoon characterise {DEVICE} {corner.name}
.lib cornerMOSlv.lib {corner.mos}
.temp {corner.temp}
.option reltol=1e-5 abstol=1e-16

* channel conductance at a small drain-source voltage
vds  drain 0 dc {VDS_V}
vgs  gate  0 dc 0
xsw  drain gate 0 0 {DEVICE} w={FINGER_UM}u l={LENGTH_UM}u ng=1 m=1

* gate charge under a slow ramp, drain, source and body grounded
vramp ramp 0 pwl(0 {ramp_start} {ramp_time:.6e} {ramp_stop})
xcg   0 ramp 0 0 {DEVICE} w={FINGER_UM}u l={LENGTH_UM}u ng=1 m=1

.control
dc vgs {VGS_START_V} {VGS_STOP_V} {VGS_STEP_V}
wrdata conductance.txt -i(vds)
tran 2n {ramp_time:.6e} 0 2n
wrdata capacitance.txt -i(vramp)
.endc
.end
"""


def grid():
    count = int(round((VGS_STOP_V - VGS_START_V) / VGS_STEP_V)) + 1
    return numpy.linspace(VGS_START_V, VGS_STOP_V, count)


def measure(corner, folder):
    tables = ngspice.run(deck(corner), ["conductance.txt", "capacitance.txt"], folder)
    vgs = grid()

    conductance = tables["conductance.txt"]
    if conductance.shape[0] != vgs.size or not numpy.allclose(conductance[:, 0], vgs, atol=1e-6):
        raise ngspice.SimulationError(f"{corner.name}: DC sweep does not match its grid")
    conductance_per_um = conductance[:, 1] / VDS_V / FINGER_UM

    ramp = tables["capacitance.txt"]
    ramp_vgs = VGS_START_V - RAMP_MARGIN_V + ramp[:, 0] * RAMP_V_PER_S
    capacitance_per_um = ramp[:, 1] / RAMP_V_PER_S / FINGER_UM
    capacitance_per_um = numpy.interp(vgs, ramp_vgs, capacitance_per_um)

    if numpy.any(conductance_per_um[-1] <= conductance_per_um[0]) or numpy.any(capacitance_per_um <= 0):
        raise ngspice.SimulationError(f"{corner.name}: device data has the wrong sense")

    return {
        "vdd_v":                      corner.vdd,
        "temp_c":                     corner.temp,
        "models":                     corner.mos,
        "conductance_s_per_um":       [float(f"{value:.5e}") for value in conductance_per_um],
        "gate_capacitance_f_per_um":  [float(f"{value:.5e}") for value in capacitance_per_um],
    }


def characterise(out, work=None):
    work = Path(work or tempfile.mkdtemp(prefix="lagoon-characterise-"))
    data = {
        "generated_by":    GENERATED_BY,
        "kit":             ngspice.KIT,
        "device":          DEVICE,
        "finger_width_um": FINGER_UM,
        "length_um":       LENGTH_UM,
        "vds_v":           VDS_V,
        "vgs_v":           [round(float(value), 4) for value in grid()],
        "corners":         {corner.name: measure(corner, work / corner.name) for corner in CORNERS},
    }

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out.parent, prefix=".characterise-")
    with os.fdopen(handle, "w") as stream:
        json.dump(data, stream, indent=1)
        stream.write("\n")
    os.chmod(temporary, 0o644)
    os.replace(temporary, out)
    return data
