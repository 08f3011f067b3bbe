# ------------------------------------------------------------------------------
# pumpcharge.py    Net charge per cycle of the extracted pump
# ------------------------------------------------------------------------------
import argparse
import datetime
import json
import subprocess
import sys
from pathlib import Path

import numpy

from . import lock, ngspice
from .corners import CORNERS

DATA            = Path(__file__).resolve().parent / "data" / "pump_charge.json"
REFERENCE_HZ    = 50e6
CYCLES          = 30
SETTLE_CYCLES   = 10
STEP_S          = 5e-12

# The sense run holds DIV 4 ns late.  The extra charge reads about 0.7 of
# Icp times the delay, because the DN switch's charge sharing after a long UP
# pulse differs from that of coincident edges, so the check only holds the
# sign and a factor of two.
SENSE_DELAY_S   = 4e-9
SENSE_TOLERANCE = 0.4


class PumpChargeError(Exception):
    pass


# ==============================================================================
# Bench
# ==============================================================================
def deck(cell, corner, current_a, delay_s):
    """The extracted pump at OUT = vdd/2 behind the lock bench's phase detector, DIV delay_s after REF."""
    models = Path(ngspice.pdk_root()) / ngspice.KIT / "libs.tech" / "ngspice" / "models"
    libraries = [("cornerMOSlv.lib", corner.mos), ("cornerRES.lib", corner.res), ("cornerCAP.lib", corner.cap)]
    period = 1.0 / REFERENCE_HZ
    return "\n".join([
        f"* pump net charge at {corner.name}, DIV {delay_s * 1e12:g} ps after REF",
        *(f".lib {models / library} {section}" for library, section in libraries),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".include {Path(cell).resolve()}",
        "VDD vdd 0 dc {vdd}",
        f"IREF vdd iref dc {current_a:g}",
        "VOUT out 0 dc {vdd / 2}",
        "VUP up_drive up 0",
        "VUPB upb_drive upb 0",
        "VDN dn_drive dn 0",
        "VDNB dnb_drive dnb 0",
        "x1 up upb dn dnb out iref vdd 0 charge_pump",
        f"BREF ref 0 v = {{vdd / 2}} * (1 + tanh(200 * sin(6.283185307179586 * {REFERENCE_HZ:g} * (time - 1.025n))))",
        f"BDIV div 0 v = {{vdd / 2}} * (1 + tanh(200 * sin(6.283185307179586 * {REFERENCE_HZ:g} "
        f"* (time - 1.025n - {delay_s:g}))))",
        ".model edge adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        ".model high d_pullup(load=1f)",
        ".model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)",
        f".model reset d_and(rise_delay={lock.RESET_DELAY_S:g} fall_delay=1p)",
        ".model drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        "AEDGE [ref div] [ref_d div_d] edge",
        "AHIGH one high",
        "AUP one ref_d null clear up_d upb_d flop",
        "ADN one div_d null clear dn_d dnb_d flop",
        "ACLEAR [up_d dn_d] clear reset",
        "ADRIVE [up_d upb_d dn_d dnb_d] [up_drive upb_drive dn_drive dnb_drive] drive",
        ".control",
        f"tran {STEP_S:g} {CYCLES * period:g} 0 {STEP_S:g}",
        "let charge = integ(i(VOUT))",
        "wrdata charge.txt charge",
        ".endc",
        ".end",
        ""])


def per_cycle(time_s, charge_c):
    """Mean charge into OUT per reference period over the cycles after settling."""
    time = numpy.asarray(time_s, dtype=float)
    charge = numpy.asarray(charge_c, dtype=float)
    period = 1.0 / REFERENCE_HZ
    start, end = SETTLE_CYCLES * period, CYCLES * period
    if time.ndim != 1 or time.shape != charge.shape or time.size < 2:
        raise PumpChargeError("the charge record is not one time and one charge column")
    if not numpy.all(numpy.isfinite(charge)) or numpy.any(numpy.diff(time) <= 0.0):
        raise PumpChargeError("the charge record does not rise in time or holds a value that is not finite")
    if time[0] > start or time[-1] < end * (1.0 - 1e-6):
        raise PumpChargeError(f"the charge record runs {time[0] * 1e9:.3g} to {time[-1] * 1e9:.3g} ns, "
                              f"not {start * 1e9:.3g} to {end * 1e9:.3g} ns")
    first, last = numpy.interp([start, min(end, time[-1])], time, charge)
    return (last - first) / (CYCLES - SETTLE_CYCLES)


def measure(cell, corner, current_a, delay_s, folder):
    table = ngspice.run(deck(cell, corner, current_a, delay_s), ["charge.txt"], folder)["charge.txt"]
    return per_cycle(table[:, 0], table[:, 1])


# ==============================================================================
# Data file
# ==============================================================================
def characterise(cell, sizes_path, out, work):
    """Net charge per cycle at zero phase error at every corner, with a sense check at tt."""
    sizes = json.loads(Path(sizes_path).read_text())
    current = float(sizes["charge_pump"]["current_a"])
    work = Path(work)
    table = {}
    for corner in CORNERS:
        table[corner.name] = measure(cell, corner, current, 0.0, work / corner.name)
    tt = CORNERS[0]
    late = measure(cell, tt, current, SENSE_DELAY_S, work / "sense")
    sensed = (late - table["tt"]) / SENSE_DELAY_S
    if abs(sensed / current - 1.0) > SENSE_TOLERANCE:
        raise PumpChargeError(f"DIV {SENSE_DELAY_S * 1e9:g} ns late adds {sensed * 1e6:.3f} uA of UP current, "
                              f"not the pump's {current * 1e6:g} uA: the charge has the wrong sense or scale")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    data = {
        "generated_by":     f"python3 -m lagoon.pumpcharge {cell} --sizes {sizes_path}; generated file, "
                            f"run it again instead of editing",
        "run":              f"{datetime.date.today().isoformat()} at commit {commit or 'unknown'}",
        "current_a":        current,
        "reference_hz":     REFERENCE_HZ,
        "reset_delay_s":    lock.RESET_DELAY_S,
        "net_charge_c":     table,
        "sense_current_a":  sensed,
    }
    Path(out).write_text(json.dumps(data, indent=2) + "\n")
    return data


def load(path=DATA):
    """Net charge per cycle by corner, with the pump current it was taken at."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        table = {name: float(value) for name, value in data["net_charge_c"].items()}
        current = float(data["current_a"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise PumpChargeError(f"{path}: no readable pump charge data ({error})") from None
    missing = [corner.name for corner in CORNERS if corner.name not in table]
    if missing or not all(numpy.isfinite(value) for value in table.values()) or not current > 0.0:
        raise PumpChargeError(f"{path}: the pump charge data lacks {', '.join(missing) or 'a finite value'}")
    return current, table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lagoon.pumpcharge")
    parser.add_argument("cell", help="extracted charge_pump netlist")
    parser.add_argument("--sizes", required=True)
    parser.add_argument("--out", default=str(DATA))
    parser.add_argument("--work", required=True, help="run folder")
    arguments = parser.parse_args(argv)
    try:
        data = characterise(arguments.cell, arguments.sizes, arguments.out, arguments.work)
    except (PumpChargeError, ngspice.SimulationError, OSError, KeyError, ValueError) as error:
        print(f"pumpcharge: {error}", file=sys.stderr)
        return 1
    for name, value in data["net_charge_c"].items():
        print(f"{name}: {value * 1e15:+.4f} fC per cycle")
    return 0


if __name__ == "__main__":
    sys.exit(main())
