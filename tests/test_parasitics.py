# ------------------------------------------------------------------------------
# test_parasitics.py    Kit wire coefficients, route and cell wiring estimates
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
from collections import defaultdict
from dataclasses import replace

import pytest

import conftest
from conftest import ROOT, build_plan, design_of
from lagoon import floorplan, netcaps, parasitics, sizing

ATTO = 1e-18


def spread(coefficient, distance):
    """Hand form of Magic's fringe spread: (2/pi) atan(0.02 coefficient distance)."""
    return 2.0 / math.pi * math.atan(0.02 * coefficient * distance)


@pytest.fixture(scope="module")
def kit():
    return parasitics.rules()


# ==============================================================================
# Coefficients, as the nominal lines of the kit's file give them
# ==============================================================================
@pytest.mark.parametrize("method, layers, expected", [
    ("area",         ("GatPoly",),              87.433),
    ("area",         ("Metal1",),               35.015),
    ("area",         ("Metal3",),               11.994),
    ("area",         ("Metal4",),               8.948),
    ("area",         ("Metal5",),               7.136),
    ("area",         ("TopMetal1",),            5.649),
    ("fringe",       ("Metal2",),               34.798),
    ("fringe",       ("Metal3",),               31.352),
    ("fringe",       ("Metal4",),               29.083),
    ("fringe",       ("Metal5",),               27.527),
    ("fringe",       ("TopMetal1",),            37.383),
    ("overlap",      ("Metal5", "Metal4"),      67.225),
    ("overlap",      ("Metal4", "Metal5"),      67.225),
    ("overlap",      ("Metal5", "Metal3"),      23.122),
    ("overlap",      ("TopMetal1", "Metal5"),   42.708),
    ("overlap",      ("TopMetal1", "Metal3"),   12.475),
    ("side_overlap", ("Metal5", "Metal4"),      49.517),
    ("side_overlap", ("Metal4", "Metal5"),      41.956),
    ("side_overlap", ("Metal4", "Metal3"),      49.537),
    ("side_overlap", ("Metal3", "Metal4"),      40.019),
    ("side_overlap", ("TopMetal1", "Metal5"),   65.859),
    ("side_overlap", ("Metal1", "GatPoly"),     49.378),
    ("sidewall",     ("Metal4",),               (49.526, 0.004)),
    ("sidewall",     ("TopMetal1",),            (162.172, 0.343)),
])
def test_coefficient(kit, method, layers, expected):
    assert getattr(kit, method)(*layers) == pytest.approx(expected, rel=1e-9)


def test_side_halo(kit):
    assert kit.halo == 8.0


# ==============================================================================
# A rules file that can't be used
# ==============================================================================
def damaged(tmp_path, old, new):
    """A copy of the kit's rules with one line changed, and that line's number."""
    text = parasitics.RULES.read_text()
    assert old in text
    path = tmp_path / "extract.tech"
    path.write_text(text.replace(old, new, 1))
    return path, text[:text.index(old)].count("\n") + 1


def test_missing_rules_file(tmp_path):
    with pytest.raises(parasitics.RulesError, match="can't read the Magic extraction rules .*none.tech"):
        parasitics.rules(tmp_path / "none.tech")


@pytest.mark.parametrize("old, new", [
    ("defaultareacap     allm5 metal5 7.136", "defaultareacap     allm5 metal5 seven"),
    ("defaultoverlap     allm5 metal5 allm4 metal4 67.225", "defaultoverlap     allm5 metal5 allm4 metal4"),
    ("sidehalo 8", "sidehalo eight"),
])
def test_garbled_rule(tmp_path, old, new):
    path, number = damaged(tmp_path, old, new)
    with pytest.raises(parasitics.RulesError, match=rf"extract.tech:{number}: garbled rule"):
        parasitics.rules(path)


def test_rules_without_a_halo(tmp_path):
    with pytest.raises(parasitics.RulesError, match="no sidehalo"):
        parasitics.rules(damaged(tmp_path, " sidehalo 8\n", "\n")[0])


def test_rules_without_a_coefficient(tmp_path):
    kit = parasitics.rules(damaged(tmp_path, " defaultareacap     allm5 metal5 7.136\n", "\n")[0])
    with pytest.raises(parasitics.RulesError, match="no defaultareacap line for allm5"):
        kit.area("Metal5")


def test_size_stops_without_the_rules(run_lagoon, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    result = run_lagoon("size", ROOT / "plans" / "a.toml", "--out", tmp_path / "out")
    assert result.returncode == 1
    assert "can't read the Magic extraction rules" in result.stderr
    assert not (tmp_path / "out" / "sizes.json").exists()


# ==============================================================================
# Straight routes
# ==============================================================================
def test_bare_route(kit):
    hand = 100.0 * 1.2 * 7.136 + 2.0 * (100.0 + 1.2) * 27.527
    assert parasitics.route_capacitance(100.0, 1.2, "Metal5") / ATTO == pytest.approx(hand, rel=1e-9)


def test_route_over_a_wider_strip(kit):
    # Magic extracts this wire with 13.938 fF to the strip and 5.075 fF to the substrate (aF below)
    edge = 49.517 * spread(67.225, 1.0) + 27.527 * (1.0 - spread(7.136, 1.0))
    hand = 100.0 * 1.2 * 67.225 + 2.0 * 1.2 * 27.527 + 2.0 * 100.0 * edge
    assert parasitics.route_capacitance(100.0, 1.2, "Metal5", "Metal4", 3.2) / ATTO == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(13938.3 + 5074.6, rel=1e-4)


def test_route_under_a_wider_strip(kit):
    edge = 31.352 + 40.019 * spread(67.225, 1.0)
    hand = 100.0 * 1.0 * (67.225 + 11.994) + 2.0 * 1.0 * 31.352 + 2.0 * 100.0 * edge
    assert parasitics.route_capacitance(100.0, 1.0, "Metal3", "Metal4", 3.0) / ATTO == pytest.approx(hand, rel=1e-9)


def test_route_over_a_narrower_strip(kit):
    edge = 27.527 + 41.956 * spread(67.225, 0.3)
    hand = 100.0 * 0.6 * 67.225 + 100.0 * 0.6 * 7.136 + 2.0 * 1.2 * 27.527 + 2.0 * 100.0 * edge
    assert parasitics.route_capacitance(100.0, 1.2, "Metal5", "Metal4", 0.6) / ATTO == pytest.approx(hand, rel=1e-9)


def test_strip_above_and_below_differ(kit):
    over = parasitics.route_capacitance(50.0, 1.0, "Metal5", "Metal4", 3.0)
    under = parasitics.route_capacitance(50.0, 1.0, "Metal4", "Metal5", 3.0)
    assert abs(over / under - 1.0) > 0.03


@pytest.mark.parametrize("shield, width, message", [("Metal3", 3.0, "next to it"), ("Metal4", None, "needs a width"),
                                                    ("GatPoly", 3.0, "next to it")])
def test_route_shield_refused(shield, width, message):
    with pytest.raises(ValueError, match=message):
        parasitics.route_capacitance(10.0, 1.0, "Metal5" if shield != "GatPoly" else "Metal1", shield, width)


MAGIC_WIRES = """drc off
units microns
proc rect {layer x0 y0 x1 y1} { box values ${x0}um ${y0}um ${x1}um ${y1}um; paint $layer }
proc name {text layer x0 y0 x1 y1} { box values ${x0}um ${y0}um ${x1}um ${y1}um; label $text c $layer }
foreach {cell layer width shield strip} {over m5 1.2 m4 5.2 under m3 1.0 m4 3.0 bare m5 1.2 {} 0} {
    cellname create $cell
    load $cell
    rect $layer 0 0 100 $width
    name A $layer 0 0 1 $width
    if {$shield ne ""} {
        set low [expr {($width - $strip) / 2.0}]
        rect $shield 0 $low 100 [expr {$low + $strip}]
        name G $shield 0 $low 1 [expr {$low + $strip}]
    }
    extract all
    ext2spice cthresh 0
    ext2spice
}
quit -noprompt
"""


def test_routes_against_magic(tmp_path):
    """The same wires drawn and extracted by Magic with the kit's rules."""
    (tmp_path / "wires.tcl").write_text(MAGIC_WIRES)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(conftest.MAGICRC), "wires.tcl"],
                            cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stderr
    cases = {"over": ("Metal5", 1.2, "Metal4", 5.2), "under": ("Metal3", 1.0, "Metal4", 3.0),
             "bare": ("Metal5", 1.2, None, None)}
    for cell, (layer, width, shield, strip) in cases.items():
        extracted = sum(extracted_capacitance(tmp_path / f"{cell}.spice").get("A", {}).values())
        estimate = parasitics.route_capacitance(100.0, width, layer, shield, strip)
        print(f"{cell}: estimate {estimate * 1e15:.3f} fF, Magic {extracted * 1e15:.3f} fF")
        assert estimate / extracted == pytest.approx(1.0, abs=0.005)


# ==============================================================================
# Filter wiring at plan a's former sizes, by hand
# ==============================================================================
# 1.5 um resistors of 11.51 and 15.61 um and 12.23 um capacitors: the cell
# is 64.38 um square, R1 at x = 20.42 um and R2 at 24.40 um, the riser
# from -24.145 to -0.5 um, C1's top plate 11.83 um square, both resistor
# tops at -7.43 um and the OUT strap's bottom at -4.94 um.  The IN channel
# runs 1.70 um bare and 12.57 um under its plate, the IN line 3.84 um under
# its plate and the OUT wire 0.71 um bare and 7.08 um under its cover.
@pytest.fixture(scope="module")
def former():
    plan = floorplan.filter_floorplan(1.5, 1.5, 12.23, 12.23, [11.51] * 4, [15.61] * 4)
    return plan, parasitics.filter_wiring(plan)


def test_former_floorplan(former):
    plan, _ = former
    assert (plan.edge, plan.r1_x, plan.r2_x, plan.riser_bottom) == pytest.approx((32.19, 20.42, 24.40, -24.145))
    assert (plan.in_y, plan.out_y, plan.strap_bottom) == pytest.approx((-7.43, -7.43, -4.94))


def head_by_hand(width):
    return (width * 0.43 * 87.433 + (width + 0.86) * 44.537 + 2.0 * (width - 0.04 + 0.29) * 39.585
            + 2.0 * (width - 0.14 + 0.37) * 34.798)


@pytest.mark.parametrize("kind, part, hand", [
    ("IN",  "bottom_plate",
     13.43 * 13.43 * 7.136 + 3.0 * 13.43 * 27.527 + 13.43 * 27.527 * spread(7.136, 1.0)),
    ("IN",  "plate_gap",    13.43 * 53.129 / (1.0 + 0.021)),
    ("IN",  "top_plate",    4.0 * 11.83 * 65.859 * spread(42.708, 0.8)),
    ("IN",  "channel",      1.70 * (1.0 * 8.948 + 2.0 * 29.083) + 12.57 * 1.0 * (67.225 + 8.948) + 2.0 * 1.0 * 29.083
                            + 2.0 * 12.57 * (41.956 * spread(67.225, 0.4) + 29.083)),
    ("IN",  "line_shield",  3.84 * (0.6 * 23.122 + 2.0 * 24.785 * spread(23.122, 0.5))),
    ("IN",  "head",         head_by_hand(1.5)),
    ("MID", "riser",        23.645 * 0.6 * 11.994 + 2.0 * (23.645 + 0.6) * 31.352),
    ("MID", "top_plates",   2.0 * 4.0 * 11.83 * 65.859 * spread(42.708, 0.8)),
    ("MID", "top_gap",      11.83 * 162.172 / (2.6 + 0.343)),
    ("MID", "straps",       (21.10 - 17.13) * 0.37 * 18.18 + 2.0 * (21.10 - 17.13 + 0.37) * 34.798
                            + (25.08 - 17.13) * 0.37 * 18.18 + 2.0 * (25.08 - 17.13 + 0.37) * 34.798),
    ("MID", "heads",        2.0 * head_by_hand(1.5)),
    ("OUT", "top_plate",    4.0 * 11.83 * (65.859 * spread(42.708, 0.8) + 37.383 * (1.0 - spread(5.649, 0.8)))),
    ("OUT", "tops_across",  2.0 * 11.83 * 162.172 / (6.6 + 0.343)),
    ("OUT", "wire",         0.71 * (1.0 * 11.994 + 2.0 * 31.352) + 7.08 * 1.0 * (67.225 + 11.994) + 2.0 * 1.0 * 31.352
                            + 2.0 * 7.08 * (40.019 * spread(67.225, 0.6) + 31.352)),
    ("OUT", "top_strap",    0.8 * 1.64 * 42.708 + 9.29 * 1.64 * 5.649 + (2.0 * 9.29 + 1.64) * 37.383
                            + 1.64 * 1.6 * (42.708 - 5.649)),
    ("OUT", "top_drop",     3.31 * (1.64 * 5.649 + 2.0 * 37.383)),
])
def test_filter_part_by_hand(former, kind, part, hand):
    _, wiring = former
    assert wiring[kind][part] / ATTO == pytest.approx(hand, rel=1e-6)


# ==============================================================================
# Mixer rails at plan a's former sizes, by hand
# ==============================================================================
# Five 4 um fingers of 0.13 um: a 39.98 um wide cell, 0.51 um pitch, IFP at
# 1.8 um, IFN at 4.4 um and the source bus at 7 to 8 um.
@pytest.fixture(scope="module")
def former_mixer():
    plan = floorplan.mixer_floorplan(20.0, 5, 0.13, 15.99, 15.99, 0.5, 7.32, 1)
    return plan, parasitics.mixer_wiring(plan)


def test_former_mixer_floorplan(former_mixer):
    plan, _ = former_mixer
    assert (plan.width, plan.rails["IFP"][0], plan.rails["IFN"][0], plan.source_bus) == \
        pytest.approx((39.98, 1.8, 4.4, 7.0))


def other_rail_by_hand():
    crossing = (2.0 * 2.0 * 67.225 + 2.0 * 49.537 * (spread(67.225, 1.6) + spread(67.225, 0.6))
                + 2.0 * 2.0 * 40.019 * spread(67.225, 8.0))
    beside = 2.75 * (49.537 + 40.019) * (spread(67.225, 1.6) - spread(67.225, 0.6))
    beside += 2.75 * 40.019 * (spread(67.225, 2.6) - spread(67.225, 1.6))
    return 39.98 * 49.526 / (0.6 + 0.004) + 2.0 * (crossing + beside)


@pytest.mark.parametrize("rail, part, hand", [
    ("IFP", "rail",       39.98 * 2.0 * 8.948 + (39.98 + 4.0) * 29.083 + 39.98 * 29.083 * spread(8.948, 0.6)),
    ("IFN", "other_rail", other_rail_by_hand()),
    ("IFP", "drains",     2.0 * 5.0 * (3.86 * 28.735 / (0.25 - 0.057) + 3.73 * 40.981 / (0.31 - 0.033))),
    ("IFN", "gates",      2.0 * 3.0 * (0.52 * 28.735 / (0.185 - 0.057) + 0.4 * 40.981 / (0.255 - 0.033)
                                       + 2.0 * 3.86 * 49.378 * (spread(78.653, 0.19) - spread(78.653, 0.06)))),
    ("IFP", "drops",      2.0 * (6.2 * 2.0 * 11.994 + 2.0 * (6.2 + 2.0) * 31.352)),
    ("IFN", "drops",      2.0 * (3.6 * 2.0 * 11.994 + 2.0 * (3.6 + 2.0) * 31.352)),
])
def test_mixer_part_by_hand(former_mixer, rail, part, hand):
    _, wiring = former_mixer
    assert wiring[rail][part] / ATTO == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("rails, expected", [({"IFP": 2e-14, "IFN": 1e-14}, ("IFP", 2e-14)),
                                             ({"IFP": 1e-14, "IFN": 2e-14}, ("IFN", 2e-14))])
def test_busier_rail_in_both_orders(rails, expected):
    assert parasitics.busier_rail(rails) == expected


# ==============================================================================
# Allowance and routes
# ==============================================================================
def test_routes_take_the_drawn_shields():
    routes = parasitics.Routes(146.5, 36.5)
    assert (routes.in_shield_width_um, routes.out_shield_width_um) == pytest.approx((2.4, 2.2))
    in_route, out_route = routes.capacitance()
    assert in_route == parasitics.route_capacitance(146.5, 1.2, "Metal5", "Metal4", 2.4)
    assert out_route == parasitics.route_capacitance(36.5, 1.0, "Metal3", "Metal4", 2.2)
    with pytest.raises(TypeError):
        parasitics.Routes()


def test_allowance_adds_its_parts(former, former_mixer):
    filter_plan, wiring = former
    mixer_plan, rails = former_mixer
    routes = parasitics.Routes(in_length_um=100.0, out_length_um=20.0)
    allowance = parasitics.allowance(filter_plan, mixer_plan, routes)
    in_route, out_route = routes.capacitance()
    assert allowance.mixer_rail_name == "IFP"
    in_f = sum(wiring["IN"].values()) + sum(rails["IFP"].values()) + in_route
    assert allowance.nodes.in_f / in_f == pytest.approx(1.0, abs=1e-12)
    assert allowance.nodes.mid_f / sum(wiring["MID"].values()) == pytest.approx(1.0, abs=1e-12)
    assert allowance.nodes.out_f / (sum(wiring["OUT"].values()) + out_route) == pytest.approx(1.0, abs=1e-12)
    assert in_route / parasitics.route_capacitance(100.0, 1.2, "Metal5", "Metal4", 2.4) == pytest.approx(1.0)
    assert out_route / parasitics.route_capacitance(20.0, 1.0, "Metal3", "Metal4", 2.2) == pytest.approx(1.0)
    assert sum(rails["IFP"].values()) > sum(rails["IFN"].values())


@pytest.mark.parametrize("name", ["a", "b"])
def test_design_carries_the_wiring_of_its_own_sizes(name):
    design = design_of(name)
    top = floorplan.top_routes(design)
    assert design.filter.allowance == sizing.wiring(design.filter.geometry, design.switch, design.top)
    assert design.filter.allowance.routes == parasitics.Routes(top.in_length_um, top.out_length_um)


@pytest.mark.parametrize("name", ["a", "b"])
def test_capacitor_and_switch_keep_the_rule_allowance(data, passive, monkeypatch, name):
    # Twice the drawn wiring moves the width search and every figure after
    # it, but neither the capacitor nor the switch
    design = design_of(name)
    drawn = sizing.wiring

    def doubled(geometry, switch_sizes, top):
        allowance = drawn(geometry, switch_sizes, top)
        return replace(allowance, in_route_f=2.0 * allowance.in_route_f, mixer_rail_f=2.0 * allowance.mixer_rail_f)

    monkeypatch.setattr(sizing, "wiring", doubled)
    heavier = sizing.size(data, passive, design.plan)
    assert heavier.filter.order == design.filter.order
    assert heavier.filter.capacitance_f == design.filter.capacitance_f
    assert heavier.switch == design.switch
    assert heavier.filter.parasitic.in_f > 1.5 * design.filter.parasitic.in_f
    assert max(sizing.gain_loss_per_corner(heavier).values()) > max(sizing.gain_loss_per_corner(design).values())


# ==============================================================================
# Estimates against signoff's extraction of plan a
# ==============================================================================
def extracted_capacitance(path):
    """Every capacitor of an extracted netlist, by node and other node (F)."""
    scale = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12}
    table = defaultdict(dict)
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            match = re.fullmatch(r"([-+0-9.eE]+)([fap]?)", words[3])
            assert match, line
            value = float(match[1]) * scale[match[2]]
            for node, other in ((words[1], words[2]), (words[2], words[1])):
                table[node][other] = table[node].get(other, 0.0) + value
    return table


def test_estimates_against_extraction(tmp_path):
    cells = ("polyphase_filter", "ring_mixer")
    targets = [f"build/a/{kind}/{cell}.{ending}" for cell in cells
               for kind, ending in (("gds", "gds"), ("netlist", "spice"))]
    build_plan(tmp_path, "a", targets)
    (tmp_path / "signoff").symlink_to(ROOT / "signoff")
    result = subprocess.run(["signoff", "extract", "signoff/downconverter.toml", "-D", "plan=a", "-j", "1", *cells],
                            cwd=tmp_path, env=dict(os.environ, PDK="ihp-sg13g2"), stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr

    design = design_of("a")
    wiring = parasitics.filter_wiring(floorplan.filter_of(design.filter.geometry))
    rails = parasitics.mixer_wiring(floorplan.mixer_of(design.switch))
    estimates = {"IN0": wiring["IN"], "mid0": wiring["MID"], "OUT0": wiring["OUT"], "IFP": rails["IFP"],
                 "IFN": rails["IFN"]}
    # The cells are extracted with wire resistance, so each net comes in pieces
    folder = tmp_path / "build" / "extracted"
    extracted = {**netcaps.net_totals(folder / "polyphase_filter.spice", ["IN0", "mid0", "OUT0"], "polyphase_filter"),
                 **netcaps.net_totals(folder / "ring_mixer.spice", ["IFP", "IFN"], "ring_mixer")}
    for node, parts in estimates.items():
        estimate, measured = sum(parts.values()), extracted[node]
        print(f"{node}: estimate {estimate * 1e15:.2f} fF, extracted {measured * 1e15:.2f} fF "
              f"({100.0 * (estimate / measured - 1.0):+.1f} %)")
        assert estimate / measured == pytest.approx(1.0, abs=0.25)


# ==============================================================================
# Gain loss with the drawn wiring against the capacitor rule's limit
# ==============================================================================
# The capacitor is chosen on the fixed node allowance, because sized on the
# drawn wiring it grows the block past the box.  With the drawn wiring the
# filter loses a little more than the rule allows.
@pytest.mark.xfail(reason="miss:sizing:gain_loss_drawn_wiring: with the drawn wiring the shipped plans lose "
                          "2.27 dB at ss against the 2 dB of the capacitor rule", strict=True)
@pytest.mark.parametrize("name", ["a", "b"])
def test_drawn_gain_loss_within_the_rule(name):
    from lagoon import filter as polyfilter
    losses = sizing.gain_loss_per_corner(design_of(name))
    print(f"plan {name}: gain loss with the drawn wiring {losses}")
    assert max(losses.values()) <= polyfilter.GAIN_LOSS_DB


def test_gain_loss_miss_is_listed():
    assert "miss:sizing:gain_loss_drawn_wiring" in (ROOT / "signoff" / "pending").read_text().split()
