# ------------------------------------------------------------------------------
# test_switch_ngspice.py    Sized switch predictions against ngspice
# ------------------------------------------------------------------------------
import math

import numpy
import pytest

from lagoon import devices, ngspice, plan, switch
from lagoon.corners import BY_NAME
from conftest import ROOT, design_of

pytestmark = pytest.mark.ngspice

VDS = 0.01


def sized(data, name):
    return design_of(name).switch


def device_line(sizes, drain, gate):
    return (f"xsw {drain} {gate} 0 0 sg13_lv_nmos w={sizes.width_um}u l={sizes.length_um}u "
            f"ng={sizes.fingers} m=1")


# ==============================================================================
# R_eff: DC sweep of the whole switch, averaged over the same gate waveform
# ==============================================================================
@pytest.mark.parametrize("name, corner_name", [("a", "tt"), ("b", "tt"), ("a", "ss")])
def test_effective_resistance_against_dc_sweep(data, name, corner_name, tmp_path):
    sizes = sized(data, name)
    corner = BY_NAME[corner_name]
    deck = f"""* R_eff of the plan {name} switch
.lib cornerMOSlv.lib {corner.mos}
.temp {corner.temp}
.option reltol=1e-5
vds drain 0 dc {VDS}
vgs gate 0 dc 0
{device_line(sizes, "drain", "gate")}
.control
dc vgs -0.2 1.4 0.002
wrdata sweep.txt -i(vds)
.endc
.end
"""
    sweep = ngspice.run(deck, ["sweep.txt"], tmp_path)["sweep.txt"]
    wave = switch.swing(data, corner, sizes.ratio[corner_name])
    conductance = numpy.interp(wave, sweep[:, 0], sweep[:, 1] / VDS)
    simulated = 1.0 / conductance.mean()
    print(f"plan {name} {corner_name}: R_eff predicted {sizes.r_eff_ohm[corner_name]:.2f} ohm, "
          f"simulated {simulated:.2f} ohm")
    assert simulated == pytest.approx(sizes.r_eff_ohm[corner_name], rel=0.02)


# ==============================================================================
# Gate capacitance: small-signal AC at the peak of the swing
# ==============================================================================
@pytest.mark.parametrize("name", ["a"])
def test_gate_capacitance_against_ac(data, name, tmp_path):
    sizes = sized(data, name)
    corner = BY_NAME["tt"]
    peak = float(switch.swing(data, corner, 1.0).max())
    frequency = 1e6
    deck = f"""* gate capacitance of the plan {name} switch
.lib cornerMOSlv.lib {corner.mos}
.temp {corner.temp}
vgs gate 0 dc {peak} ac 1
{device_line(sizes, "0", "gate")}
.control
ac lin 1 {frequency} {frequency}
let capacitance = -imag(i(vgs)) / (2 * pi * {frequency})
wrdata capacitance.txt capacitance
.endc
.end
"""
    table = ngspice.run(deck, ["capacitance.txt"], tmp_path)["capacitance.txt"]
    predicted = float(data.capacitance_per_um("tt", [peak], sizes.fingers)[0]) * sizes.width_um
    assert table[0, 1] == pytest.approx(predicted, rel=0.05)


# ==============================================================================
# Device data comes from its generator
# ==============================================================================
def differences(fresh, committed, where=""):
    """Places where two data trees differ, numbers compared to 0.1 %."""
    if isinstance(committed, dict):
        if not isinstance(fresh, dict) or set(fresh) != set(committed):
            return [f"{where}: keys differ"]
        return [line for key in committed for line in differences(fresh[key], committed[key], f"{where}.{key}")]
    if isinstance(committed, list):
        if not isinstance(fresh, list) or len(fresh) != len(committed):
            return [f"{where}: lengths differ"]
        return [line for index, (new, old) in enumerate(zip(fresh, committed))
                for line in differences(new, old, f"{where}[{index}]")]
    if isinstance(committed, float) and not isinstance(fresh, bool) and isinstance(fresh, (int, float)):
        close = math.isclose(fresh, committed, rel_tol=1e-3, abs_tol=1e-12)
        return [] if close else [f"{where}: {fresh} != {committed}"]
    return [] if fresh == committed else [f"{where}: {fresh!r} != {committed!r}"]


def test_characterise_reproduces_committed_data(tmp_path):
    from lagoon import characterise
    fresh = characterise.characterise(tmp_path / "sg13g2.json", tmp_path / "work")
    import json
    committed = json.loads(devices.DATA.read_text())
    assert fresh["vgs_v"] == committed["vgs_v"]
    for name, corner in committed["corners"].items():
        for key in ("conductance_s_per_um", "gate_capacitance_f_per_um"):
            assert numpy.allclose(fresh["corners"][name][key], corner[key], rtol=1e-3, atol=1e-12)
    for section in ("rppd", "cap_cmim", "mismatch"):
        assert differences(json.loads(json.dumps(fresh[section])), committed[section], section) == []


def test_unknown_kit_is_refused():
    with pytest.raises(ngspice.SimulationError, match="no nokit ngspice set-up"):
        ngspice.pdk_root(kit="nokit")


def test_failed_deck_is_an_error(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* broken\nxsw a b c d no_such_model\n.control\nop\n.endc\n.end\n", ["x.txt"], tmp_path)


# ==============================================================================
# Coupling capacitor and bias resistor against the kit models
# ==============================================================================
def test_coupling_and_bias_against_kit_models(data, tmp_path):
    sizes = sized(data, "a")
    side, length = sizes.coupling_side_um, sizes.bias_length_um
    deck = f"""* coupling capacitor and bias resistor of plan a
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
vcap top 0 dc 0 ac 1
xcc top 0 cap_cmim w={side}u l={side}u m=1
vres head 0 dc 0.1
xrb head 0 0 rppd w=0.5u l={length}u b=0 m=1
.control
op
let resistance = 0.1 / -i(vres)
wrdata resistance.txt resistance
ac lin 1 1e6 1e6
let capacitance = -imag(i(vcap)) / (2 * pi * 1e6)
wrdata capacitance.txt capacitance
.endc
.end
"""
    tables = ngspice.run(deck, ["resistance.txt", "capacitance.txt"], tmp_path)
    assert tables["capacitance.txt"][0, 1] == pytest.approx(sizes.coupling_f, rel=0.01)
    assert tables["resistance.txt"][0, 1] == pytest.approx(sizes.bias_ohm, rel=0.02)


# ==============================================================================
# R_eff and the divider in a transient from the 50 ohm LO source
# ==============================================================================
@pytest.mark.parametrize("name", ["a", "b"])
def test_divider_and_effective_resistance_in_transient(data, passive, name, tmp_path):
    sizes = sized(data, name)
    frequency_plan = plan.load(ROOT / "plans" / f"{name}.toml")
    corner = BY_NAME["tt"]
    vdd = data.vdd["tt"]
    lo_hz = float(frequency_plan.lo_hz)
    period = 1.0 / lo_hz
    side, length = sizes.coupling_side_um, sizes.bias_length_um
    branches = "\n".join(f"""xcc{index} pin gate{index} cap_cmim w={side}u l={side}u m={sizes.coupling_count}
xrb{index} gate{index} vg 0 rppd w={switch.BIAS_WIDTH_UM}u l={length}u b=0 m=1
vds{index} drain{index} 0 dc {VDS}
{device_line(sizes, f"drain{index}", f"gate{index}").replace("xsw", f"xsw{index}")}""" for index in (1, 2))
    deck = f"""* divider and R_eff of the plan {name} switch under its LO drive
.lib cornerMOSlv.lib {corner.mos}
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp {corner.temp}
.option reltol=1e-5
vlo source 0 dc 0 sin(0 {vdd / 2} {lo_hz})
rlo source pin {switch.LO_SOURCE_OHM}
vbias vg 0 dc {switch.VG_FRACTION * vdd}
{branches}
.control
tran {period / 400:.4e} {30 * period:.4e} {20 * period:.4e} {period / 400:.4e}
linearize
wrdata drain.txt -i(vds1) v(gate1)
.endc
.end
"""
    table = ngspice.run(deck, ["drain.txt"], tmp_path)["drain.txt"]
    time, current, gate = table[:, 0], table[:, 1], table[:, 3]
    keep = time < time[0] + 10 * period - period / 800
    time, current, gate = time[keep], current[keep], gate[keep]
    phasor = 2.0 * numpy.mean(gate * numpy.exp(-2j * math.pi * lo_hz * time))
    ratio = abs(phasor) / (vdd / 2.0)
    simulated = VDS / current.mean()

    # The deck has no wiring, so the prediction is taken without its wiring allowance
    bias = passive.rppd_resistance(switch.BIAS_WIDTH_UM, length, "tt")
    predicted = switch.divider_ratio(sizes.coupling_f, sizes.gate_effective["tt"], 0.0, bias, lo_hz)
    print(f"plan {name} tt transient: divider predicted {predicted:.4f} (sized {sizes.ratio['tt']:.4f}), "
          f"simulated {ratio:.4f}; R_eff predicted {sizes.r_eff_ohm['tt']:.2f} ohm, simulated {simulated:.2f} ohm")
    assert ratio == pytest.approx(predicted, rel=0.01)
    assert simulated == pytest.approx(sizes.r_eff_ohm["tt"], rel=0.05)
