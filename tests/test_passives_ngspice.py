# ------------------------------------------------------------------------------
# test_passives_ngspice.py    Passive and mismatch data against ngspice
# ------------------------------------------------------------------------------
import math

import numpy
import pytest

from lagoon import characterise, devices, ngspice
from lagoon.corners import BY_NAME

pytestmark = pytest.mark.ngspice

RC_WIDTH_UM   = 1.5
RC_LENGTH_UM  = 15.0
RC_SIDE_UM    = 12.0

# A fresh seed and a geometry left out of the fit
SIGMA_SEED    = 4242
SIGMA_SAMPLES = 1000
SIGMA_WIDTH   = 1.0
SIGMA_LENGTH  = 4.0


@pytest.fixture(scope="module")
def data():
    return devices.load_passive_data()


def rc_product(data, corner):
    return (data.rppd_resistance(RC_WIDTH_UM, RC_LENGTH_UM, corner)
            * data.cmim_capacitance(RC_SIDE_UM, RC_SIDE_UM, corner))


# ==============================================================================
# RC product of one rppd and one cap_cmim
# ==============================================================================
@pytest.mark.parametrize("corner_name", ["ss", "ff", "tt"])
def test_rc_product_against_ngspice(data, corner_name, tmp_path):
    corner = BY_NAME[corner_name]
    predicted = rc_product(data, corner_name)
    pole = 1.0 / (2.0 * math.pi * predicted)
    deck = f"""* RC low pass of one rppd and one cap_cmim at {corner_name}
.lib cornerRES.lib {corner.res}
.lib cornerCAP.lib {corner.cap}
.temp {corner.temp}
vin in 0 dc 0 ac 1
xr in out 0 rppd w={RC_WIDTH_UM}u l={RC_LENGTH_UM}u b=0 m=1
xc out 0 cap_cmim w={RC_SIDE_UM}u l={RC_SIDE_UM}u m=1
.control
ac lin 801 {0.8 * pole:.6e} {1.25 * pole:.6e}
let gain = mag(v(out))
wrdata gain.txt gain
.endc
.end
"""
    table = ngspice.run(deck, ["gain.txt"], tmp_path)["gain.txt"]
    frequency, power = table[:, 0], table[:, 1] ** 2
    corner_hz = numpy.interp(0.5, power[::-1], frequency[::-1])
    simulated = 1.0 / (2.0 * math.pi * corner_hz)
    print(f"{corner_name}: RC predicted {predicted * 1e12:.3f} ps, ngspice {simulated * 1e12:.3f} ps, "
          f"ratio to tt {predicted / rc_product(data, 'tt'):.4f}")
    assert simulated == pytest.approx(predicted, rel=0.01)

    # the rppd's own substrate capacitance at the output end is most of the rest
    substrate = data.rppd_substrate_f(RC_WIDTH_UM, RC_LENGTH_UM) / 2.0
    loaded = predicted * (1.0 + substrate / data.cmim_capacitance(RC_SIDE_UM, RC_SIDE_UM, corner_name))
    assert simulated == pytest.approx(loaded, rel=0.002)


# ==============================================================================
# Geometries that are not in the characterisation
# ==============================================================================
RPPD_OFF_GRID = [(0.6, 2.2), (1.25, 7.5), (2.2, 59.0), (3.3, 44.0), (3.9, 0.9)]
CMIM_OFF_GRID = [(2.2, 9.0), (17.0, 17.0), (28.0, 4.5), (7.7, 23.1)]


@pytest.mark.parametrize("corner_name", ["tt", "ss", "ff"])
def test_off_grid_geometries_within_half_a_percent(data, corner_name, tmp_path):
    corner = BY_NAME[corner_name]
    resistance = characterise.rppd_resistances(corner.res, corner.temp, RPPD_OFF_GRID, tmp_path / "rppd")
    capacitance = characterise.cmim_capacitances(corner.cap, corner.temp, CMIM_OFF_GRID, tmp_path / "cap")
    for (width, length), value in zip(RPPD_OFF_GRID, resistance):
        assert data.rppd_resistance(width, length, corner_name) == pytest.approx(value, rel=0.005)
    for (width, length), value in zip(CMIM_OFF_GRID, capacitance):
        assert data.cmim_capacitance(width, length, corner_name) == pytest.approx(value, rel=0.005)


# ==============================================================================
# rppd mismatch fit against a fresh sample
# ==============================================================================
def test_rppd_sigma_fit_against_fresh_samples(data, tmp_path):
    resistance = characterise.rppd_samples(SIGMA_WIDTH, SIGMA_LENGTH, SIGMA_SAMPLES, SIGMA_SEED, tmp_path)
    sample = resistance.std(ddof=1) / resistance.mean()
    predicted = data.rppd_sigma(SIGMA_WIDTH, SIGMA_LENGTH)

    # three standard errors of a sample sigma from 1000 normal draws, 6.7 %
    allowed = 3.0 / math.sqrt(2.0 * (SIGMA_SAMPLES - 1))
    print(f"rppd {SIGMA_WIDTH:g} x {SIGMA_LENGTH:g} um: sigma(R) fit {100 * predicted:.3f} %, "
          f"{SIGMA_SAMPLES} samples {100 * sample:.3f} %")
    assert sample == pytest.approx(predicted, rel=allowed)


# ==============================================================================
# cap_cmim and switch threshold fits against fresh samples
# ==============================================================================
def test_cmim_sigma_fit_against_fresh_samples(data, tmp_path):
    samples, side = 1000, 12.0
    geometries = [(side, side)] * samples
    capacitance = characterise.cmim_capacitances("cap_typ_mismatch", BY_NAME["tt"].temp, geometries, tmp_path,
                                                 seed=4343)
    sample = capacitance.std(ddof=1) / capacitance.mean()
    allowed = 3.0 / math.sqrt(2.0 * (samples - 1))
    print(f"cap_cmim {side:g} um square: sigma(C) fit {100 * data.cmim_sigma(side, side):.4f} %, "
          f"{samples} samples {100 * sample:.4f} %")
    assert sample == pytest.approx(data.cmim_sigma(side, side), rel=allowed)


def test_switch_vt_sigma_fit_against_fresh_samples(data, tmp_path):
    # plan a's switch: 56 um in 14 fingers at minimum length, 500 samples
    samples, width, length = 500, 56.0, 0.13
    device = (width, length, characterise.fingers(width))
    nominal_deck = characterise.threshold_deck("nominal", "mos_tt", [device], 0.0, 1.0, 0.002)
    (typical,) = characterise.thresholds(characterise.run_raw(nominal_deck, tmp_path / "nominal"), [device])

    deck = characterise.threshold_deck("switch mismatch", "mos_tt_mismatch", [device] * samples,
                                       typical - characterise.VT_SPAN_V, typical + characterise.VT_SPAN_V,
                                       characterise.VT_STEP_V, seed=4444)
    values = characterise.thresholds(characterise.run_raw(deck, tmp_path / "samples"), [device] * samples)
    sample = values.std(ddof=1)
    allowed = 3.0 / math.sqrt(2.0 * (samples - 1))
    print(f"sg13_lv_nmos {width:g} / {length:g} um: sigma(Vt) fit {1e3 * data.vt_sigma(width, length):.3f} mV, "
          f"{samples} samples {1e3 * sample:.3f} mV")
    assert sample == pytest.approx(data.vt_sigma(width, length), rel=allowed)
