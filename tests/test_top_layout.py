# ------------------------------------------------------------------------------
# test_top_layout.py    Downconverter generator and Q mixer IF order
# ------------------------------------------------------------------------------
import os
import subprocess

import pytest

from conftest import ROOT, run_generator


SIZES = {
    "vg_fraction":       0.5,
    "switch_width":      24.0,
    "switch_length":     0.13,
    "switch_fingers":    6,
    "coupling_width":    20.0,
    "coupling_length":   20.0,
    "coupling_count":    1,
    "bias_width":        0.5,
    "bias_length":       3.0,
    "bias_segments":     1,
    "filter_r1_width":   1.5,
    "filter_r2_width":   1.5,
    "filter_cap_width":  12.3,
    "filter_cap_length": 12.3,
    "return_width":      0.5,
    "return_length":     4.5,
    "dummy_width":       5.7,
    "dummy_length":      5.7,
}
for phase in range(4):
    SIZES[f"filter_r1_length_{phase}"] = 17.0
    SIZES[f"filter_r2_length_{phase}"] = 10.0


def write_sizes(path, **extra):
    values = dict(SIZES, **extra)
    path.write_text("".join(f"set {name} {value}\n" for name, value in values.items()))
    return path


# ==============================================================================
# Generator refuses a sizes file without a valid q_swap
# ==============================================================================
@pytest.mark.parametrize("extra, message", [
    ({},            "does not set q_swap"),
    ({"q_swap": 2}, "q_swap must be 0 or 1, not 2"),
])
def test_generator_needs_q_swap(tmp_path, extra, message):
    sizes = write_sizes(tmp_path / "sizes.tcl", **extra)
    gds = tmp_path / "downconverter.gds"
    gds.write_text("stale")
    result = run_generator("downconverter", sizes, gds, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr + result.stdout
    assert not gds.exists()


# ==============================================================================
# Q mixer IF order follows q_swap
# ==============================================================================
def top_instances(netlist):
    instances = {}
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "downconverter"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0][0] in "xX":
            instances[words[0]] = (words[-1], words[1:-1])
    return instances


def netlist_downconverter(tmp_path, q_swap):
    sizes = write_sizes(tmp_path / "sizes.tcl", q_swap=q_swap)
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2",
                       PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                             "--tcl", f"set undo_type memory; source {sizes}",
                             "-o", str(tmp_path), "-N", "downconverter.spice",
                             str(ROOT / "xschem" / "downconverter.sch")],
                            cwd=tmp_path, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return top_instances(tmp_path / "downconverter.spice")


@pytest.mark.parametrize("q_swap, filter_input", [(0, "IN1"), (1, "IN3")])
def test_q_mixer_ifp_follows_q_swap(tmp_path, q_swap, filter_input):
    instances = netlist_downconverter(tmp_path, q_swap)
    mixers = {nets[2]: nets for cell, nets in instances.values() if cell == "ring_mixer"}
    filters = [nets for cell, nets in instances.values() if cell == "polyphase_filter"]
    assert sorted(mixers) == ["LOIP", "LOQP"]
    assert len(filters) == 1

    # Pin orders: RFP RFN LOP LON IFP IFN VG VSS and IN0 IN1 IN2 IN3 OUT0 OUT1 OUT2 OUT3 VSS
    filter_pins = dict(zip("IN0 IN1 IN2 IN3 OUT0 OUT1 OUT2 OUT3 VSS".split(), filters[0]))
    other_input = {"IN1": "IN3", "IN3": "IN1"}[filter_input]
    assert mixers["LOQP"][4] == filter_pins[filter_input]
    assert mixers["LOQP"][5] == filter_pins[other_input]
    assert mixers["LOIP"][4] == filter_pins["IN0"]
    assert mixers["LOIP"][5] == filter_pins["IN2"]
    assert filter_pins["OUT0"] == "IFP"
    assert filter_pins["OUT2"] == "IFN"


# ==============================================================================
# Netlist step stops on an invalid q_swap
# ==============================================================================
# xschem writes ? for a label it cannot evaluate and still exits 0, so the
# Makefile's netlist rule has to catch it.
@pytest.mark.parametrize("extra", [{}, {"q_swap": 2}])
def test_netlist_step_stops_without_valid_q_swap(tmp_path, extra):
    (tmp_path / "xschem").symlink_to(ROOT / "xschem")
    (tmp_path / "build" / "t").mkdir(parents=True)
    write_sizes(tmp_path / "build" / "t" / "sizes.tcl", **extra)
    environment = dict(os.environ, HOME=str(tmp_path / "home"))
    result = subprocess.run(["make", "-f", str(ROOT / "Makefile"), "PLAN=t", "-o", "build/t/sizes.tcl",
                             "build/t/netlist/downconverter.spice"],
                            cwd=tmp_path, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "could not evaluate" in result.stdout + result.stderr
    assert not (tmp_path / "build" / "t" / "netlist" / "downconverter.spice").exists()


# ==============================================================================
# Top cell netlist follows its subcells
# ==============================================================================
@pytest.mark.parametrize("source", ["ring_mixer.sch", "ring_mixer.sym",
                                    "polyphase_filter.sch", "polyphase_filter.sym"])
def test_top_netlist_remade_after_subcell_edit(tmp_path, source):
    (tmp_path / "xschem").symlink_to(ROOT / "xschem")
    build = tmp_path / "build" / "t"
    (build / "netlist").mkdir(parents=True)
    write_sizes(build / "sizes.tcl", q_swap=0)
    (build / "netlist" / "downconverter.spice").write_text(".subckt downconverter\n.ends\n")

    def up_to_date(*options):
        return subprocess.run(["make", "-f", str(ROOT / "Makefile"), "PLAN=t", "-q", "-o", "build/t/sizes.tcl",
                               *options, "build/t/netlist/downconverter.spice"],
                              cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=60).returncode == 0

    assert up_to_date()
    assert not up_to_date("-W", f"xschem/{source}")
