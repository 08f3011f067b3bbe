# ------------------------------------------------------------------------------
# output.py    Sizes files for schematics, generators and benches
# ------------------------------------------------------------------------------
import json
import os
import shutil
import tempfile
from pathlib import Path

import numpy

from . import filter as polyfilter
from . import floorplan, loop
from . import pll, polyphase, pump, sizing, stacks, switch

FILES = ("sizes.json", "sizes.tcl", "sizes.spice")


def _rounded(table, digits=4):
    return {name: round(float(value), digits) for name, value in table.items()}


def describe(plan, design, data, passive, loop_design=None):
    if loop_design is None:
        loop_design = pll.size(pump.load_stack_data(), passive, plan)
    mixer, filter_sizes = design.switch, design.filter
    geometry = filter_sizes.geometry
    worst_name, worst_ohm = mixer.worst_corner
    resistor, corner, faulted = polyfilter.worst_fault(design.faults)
    tt_nominal, tt_worst = sizing.fault_at_tt(design, data, passive, resistor)
    deepest_tt = polyfilter.worst({name: row["tt"] for name, row in design.faults.items()}, largest=False)
    devices_um2 = sizing.area(design)
    top = floorplan.top_routes(design)
    q_order = "swapped" if design.swapped else "straight"
    rings = sizing.ring_figures_per_corner(design, data)
    return {
        "generated_by": f"lagoon size {plan.path}; generated file, size the plan again instead of editing",
        "plan": dict(plan.summary(), name=plan.name, file=plan.path),
        "q_mixer_outputs": q_order,
        "vg_fraction": mixer.vg_fraction,
        "ring_mixer": {
            "switch_width_um":      mixer.width_um,
            "switch_fingers":       mixer.fingers,
            "switch_length_um":     mixer.length_um,
            "coupling_width_um":    mixer.coupling_side_um,
            "coupling_length_um":   mixer.coupling_side_um,
            "coupling_count":       mixer.coupling_count,
            "coupling_f":           mixer.coupling_f,
            "bias_width_um":        switch.BIAS_WIDTH_UM,
            "bias_length_um":       mixer.bias_length_um,
            "bias_segments":        floorplan.bias_segments(design),
            "bias_ohm":             mixer.bias_ohm,
            "gate_max_f":           mixer.gate_max_f,
            "gate_min_f":           mixer.gate_min_f,
            "gate_effective_f":     mixer.gate_effective,
            "divider_ratio":        mixer.ratio,
            "bias_corner_hz":       mixer.bias_corner,
            "r_eff_ohm":            mixer.r_eff_ohm,
            "r_eff_worst_corner":   worst_name,
            "r_eff_worst_ohm":      worst_ohm,
            "source_ohm":           mixer.source_ohm,
            "source_limit_ohm":     switch.SOURCE_OVER_R1 * filter_sizes.r1_ohm,
        },
        "polyphase_filter": {
            "pole_order":           filter_sizes.order,
            "pole_1_hz":            filter_sizes.pole_1_hz,
            "pole_2_hz":            filter_sizes.pole_2_hz,
            "capacitance_f":        filter_sizes.capacitance_f,
            "cap_width_um":         geometry.cap_side_um,
            "cap_length_um":        geometry.cap_side_um,
            "r1_ohm":               filter_sizes.r1_ohm,
            "r2_ohm":               filter_sizes.r2_ohm,
            "resistor_width_um":    geometry.width_um,
            "r1_length_um":         geometry.r1_length_um,
            "r2_length_um":         geometry.r2_length_um,
            "resistor_lengths_um":  {name: (geometry.r1_length_um if name.startswith("R1") else geometry.r2_length_um)
                                     for name in polyphase.RESISTORS},
            "rc_factor":            {name: {"r1": r1, "r2": r2, "c": c}
                                     for name, (r1, r2, c) in filter_sizes.factors.items()},
            "parasitic_allowance":  allowance_section(filter_sizes.allowance),
            "rule_allowance_f":     polyfilter.RULE_PARASITIC_F,
            "if_load_f":            polyfilter.IF_LOAD_F,
            "least_ideal_irr_db":   filter_sizes.least_ideal_db,
            "orders":               design.orders,
        },
        "predicted": {
            "irr_db":               _rounded(sizing.rejection_per_corner(design)),
            "gain_loss_db":         _rounded(sizing.gain_loss_per_corner(design)),
            "gain_loss_rule_db":    _rounded(sizing.gain_loss_per_corner(design, polyfilter.RULE_PARASITIC_F)),
            "gain_loss_limit_db":   polyfilter.GAIN_LOSS_DB,
            "cg_db":                _rounded({name: cg for name, (cg, _) in rings.items()}),
            "irr_db_rings":         _rounded({name: irr for name, (_, irr) in rings.items()}),
            "irr_mismatch_worst_db":  round(float(design.mismatch_db.min()), 4),
            "irr_mismatch_median_db": round(float(numpy.median(design.mismatch_db)), 4),
            "mismatch_samples":     len(design.mismatch_db),
            "mismatch_seed":        polyfilter.MISMATCH_SEED,
            "irr_mismatch_p2_5_db": round(design.percentile_db, 4),
            "sizing_draws":         len(design.sizing_db),
            "sizing_percentile":    polyfilter.SIZING_PERCENTILE,
            "percentile_method":    f"numpy.percentile, {polyfilter.PERCENTILE_METHOD}",
            "sizing_target_db":     polyfilter.MISMATCH_TARGET_DB,
            "width_search_db":      {str(width): round(value, 4) for width, value in design.width_rejections.items()},
            "irr_db_q_straight":    round(sizing.sequence_rejection(design, "straight"), 4),
            "irr_db_q_swapped":     round(sizing.sequence_rejection(design, "swapped"), 4),
        },
        "fault": {
            "resistance_factor":    polyfilter.FAULT_FACTOR,
            "irr_db":               {name: _rounded(row) for name, row in design.faults.items()},
            "resistor":             resistor,
            "corner":               corner,
            "irr_db_at_corner":     round(faulted, 4),
            "irr_db_tt":            round(tt_nominal, 4),
            "irr_db_tt_worst_of_samples": round(tt_worst, 4),
            "deepest_at_tt":        {"resistor": deepest_tt[0], "irr_db": round(deepest_tt[1], 4)},
        },
        "downconverter": {
            "return_width_um":      sizing.RETURN_WIDTH_UM,
            "return_length_um":     design.return_length_um,
            "return_ohm":           design.return_ohm,
            "dummy_width_um":       design.dummy_side_um,
            "dummy_length_um":      design.dummy_side_um,
            "device_area_um2":      round(devices_um2, 1),
            "block_area_um2":       round(top.width_um * top.height_um, 1),
            "box_um2":              sizing.BOX_SIDE_UM ** 2,
            "if_routes":            routes_section(top),
        },
        "charge_pump":   pump_section(loop_design),
        "loop_filter":   loop_section(loop_design),
    }


def allowance_section(allowance):
    """Wiring on each filter node kind, by part, and the routes it takes."""
    routes = allowance.routes
    section = {kind: dict({f"{part}_f": value for part, value in allowance.parts(kind).items()},
                          total_f=allowance.total(kind))
               for kind in ("IN", "MID", "OUT")}
    section["mixer_rail"] = allowance.mixer_rail_name
    section["routes"] = {
        "in_length_um":         routes.in_length_um,
        "out_length_um":        routes.out_length_um,
        "in_shield_width_um":   routes.in_shield_width_um,
        "out_shield_width_um":  routes.out_shield_width_um,
    }
    return section


def routes_section(top):
    """Route lengths and block outline as the top-cell generator will draw them."""
    return {
        "in_length_um":         round(top.in_length_um, 4),
        "out_length_um":        round(top.out_length_um, 4),
        "centre_gap_um":        round(top.centre_gap_um, 4),
        "width_um":             round(top.width_um, 4),
        "height_um":            round(top.height_um, 4),
        "fits_box":             top.fits,
    }


def _per_gain(table, digits=4):
    return {name: round(float(value), digits) for name, value in table.items()}


def pump_section(loop_design):
    sizes = loop_design.pump
    sources = sizes.sources
    return {
        "current_a":               sizes.current_a,
        "source_ratio":            {"n": sources.n_ratio, "p": sources.p_ratio},
        "source_length_um":        {"n": sources.n_length_um, "p": sources.p_length_um},
        "devices":                 sizes.devices,
        "bias":                    sizes.bias,
        "capacitor":               {"ccomp": sizes.capacitor},
        "gate_area_um2":           round(sizes.gate_area_um2, 1),
        "currents_tried":          {f"{current * 1e6:g} uA": reason for current, reason in loop_design.tried.items()},
        "predicted": {
            "mismatch_pct":            _rounded(sizes.systematic_pct),
            "icp_error_pct":           _rounded(sizes.icp_error_pct),
            "random_worst_pct":        round(sizes.random_worst_pct, 4),
            "sizing_total_pct":        round(sizes.total_pct, 4),
            "sizing_target_pct":       pump.MISMATCH_TARGET_PCT,
            "mismatch_worst_of_samples_pct": round(sizes.mismatch_worst_pct, 4),
            "mismatch_median_pct":     round(float(numpy.median(sizes.mismatch_samples_pct)), 4),
            "mismatch_samples":        len(sizes.mismatch_samples_pct),
            "mismatch_seed":           pump.MISMATCH_SEED,
            "leakage_fraction":        float(f"{sizes.leakage_fraction:.4g}"),
            "leakage_conditions":      "ff models, 1.32 V, 125 C, each off switch with "
                                       f"{stacks.LEAKAGE_VDS_V:g} V across it",
        },
    }


def loop_section(loop_design):
    sizes, geometry, drawn = loop_design.loop, loop_design.geometry, loop_design.drawn
    return {
        "r_ohm":                  geometry.r_ohm,
        "r_width_um":             geometry.r_width_um,
        "r_length_um":            geometry.r_length_um,
        "c1_f":                   geometry.c1_f,
        "c1_side_um":             geometry.c1_side_um,
        "c1_count":               geometry.c1_count,
        "c2_f":                   geometry.c2_f,
        "c2_side_um":             geometry.c2_side_um,
        "c2_count":               geometry.c2_count,
        "capacitor_area_um2":     round(geometry.capacitor_area_um2, 1),
        "footprint_um2":          round(geometry.footprint_um2, 1),
        "placed": {
            "r_ohm":              sizes.r_ohm,
            "c1_f":               sizes.c1_f,
            "c2_f":               sizes.c2_f,
            "crossover_hz":       sizes.crossover_hz,
            "ratio_b":            sizes.ratio,
            "design_gain_hz_per_v": loop.KVCO_DESIGN_HZ_PER_V,
            "candidates_tried":   sizes.candidates_tried,
        },
        "predicted": {
            "gain_hz_per_v":          _per_gain(drawn.gain_hz_per_v, 1),
            "crossover_hz":           _per_gain(drawn.crossover_at_hz, 1),
            "margin_deg":             _per_gain(drawn.margin_deg),
            "margin_without_delay_deg": _per_gain(drawn.continuous_margin_deg),
            "least_margin_deg":       round(drawn.least_margin_deg, 4),
            "least_margin_gain_hz_per_v": round(drawn.least_margin_gain_hz_per_v, 1),
            "lock_time_us":           _per_gain(drawn.lock_time_us),
            "settled_vctrl_v":        _per_gain(drawn.settled_vctrl_v, 6),
            "settled_error_pct":      _per_gain(drawn.settled_error_pct, 6),
            "net_charge_c":           drawn.net_charge_c,
            "static_offset_ps":       _per_gain(drawn.static_offset_ps or {}),
            "ref_spur_dbc":           _per_gain(drawn.spur_dbc or {}),
            "margin_by_corner":       {name: {key: round(value, 4) if key.endswith("deg") else value
                                              for key, value in entry.items()}
                                       for name, entry in (drawn.corner_margins or {}).items()},
        },
    }


def _size_rows(description):
    mixer = description["ring_mixer"]
    filter_sizes = description["polyphase_filter"]
    top = description["downconverter"]
    return [
        ("switch_width",      mixer["switch_width_um"],          "u"),
        ("switch_length",     mixer["switch_length_um"],         "u"),
        ("switch_fingers",    mixer["switch_fingers"],           ""),
        ("coupling_width",    mixer["coupling_width_um"],        "u"),
        ("coupling_length",   mixer["coupling_length_um"],       "u"),
        ("coupling_count",    mixer["coupling_count"],           ""),
        ("bias_width",        mixer["bias_width_um"],            "u"),
        ("bias_length",       mixer["bias_length_um"],           "u"),
        ("bias_segments",     mixer["bias_segments"],            ""),
        ("filter_r1_width",   filter_sizes["resistor_width_um"], "u"),
        ("filter_r2_width",   filter_sizes["resistor_width_um"], "u"),
        *((f"filter_r{stage}_length_{phase}", filter_sizes["resistor_lengths_um"][f"R{stage}_{phase}"], "u")
          for stage in (1, 2) for phase in range(4)),
        ("filter_cap_width",  filter_sizes["cap_width_um"],      "u"),
        ("filter_cap_length", filter_sizes["cap_length_um"],     "u"),
        ("return_width",      top["return_width_um"],            "u"),
        ("return_length",     top["return_length_um"],           "u"),
        ("dummy_width",       top["dummy_width_um"],             "u"),
        ("dummy_length",      top["dummy_length_um"],            "u"),
        ("q_swap",            int(description["q_mixer_outputs"] == "swapped"), ""),
        *_pump_rows(description),
    ]


def _pump_rows(description):
    pump_sizes = description["charge_pump"]
    loop_filter = description["loop_filter"]
    rows = []
    for group, entry in pump_sizes["devices"].items():
        rows += [(f"cp_{group}_width", entry["width_um"], "u"), (f"cp_{group}_length", entry["length_um"], "u"),
                 (f"cp_{group}_fingers", entry["fingers"], "")]
    for name, entry in (*pump_sizes["bias"].items(), *pump_sizes["capacitor"].items()):
        rows += [(f"cp_{name}_width", entry["width_um"], "u"), (f"cp_{name}_length", entry["length_um"], "u")]
    rows += [("cp_iref", f"{pump_sizes['current_a']:.6g}", ""),
             ("lf_r_width", loop_filter["r_width_um"], "u"), ("lf_r_length", loop_filter["r_length_um"], "u"),
             ("lf_c1_side", loop_filter["c1_side_um"], "u"), ("lf_c1_count", loop_filter["c1_count"], ""),
             ("lf_c2_side", loop_filter["c2_side_um"], "u"), ("lf_c2_count", loop_filter["c2_count"], "")]
    return rows


def tcl_text(description):
    plan = description["plan"]
    rows = [("plan", plan["name"]), ("vg_fraction", description["vg_fraction"])]
    rows += [(f"{name}_freq", f"{plan[name + '_hz']:.10g}")
             for name in ("rf", "lo", "if", "image", "frame", "reference")]
    rows += [("division", plan["division"])]
    rows += [(name, value) for name, value, _ in _size_rows(description)]
    lines = [f"# sizes.tcl, generated by lagoon size from {description['plan']['file']}"]
    lines += [f"set {name:<18} {value}" for name, value in rows]
    return "\n".join(lines) + "\n"


def spice_text(description):
    plan = description["plan"]
    rows = [
        ("rf_freq",         plan["rf_hz"]),
        ("lo_freq",         plan["lo_hz"]),
        ("if_freq",         plan["if_hz"]),
        ("image_freq",      plan["image_hz"]),
        ("frame_freq",      plan["frame_hz"]),
        ("reference_freq",  plan["reference_hz"]),
        ("division",        plan["division"]),
        ("vg_fraction",     description["vg_fraction"]),
    ]
    rows += [(name, f"{value}{unit}") for name, value, unit in _size_rows(description)]
    rows += [("r_eff_predicted", f"{description['ring_mixer']['r_eff_worst_ohm']:.4g}")]
    lines = [f"* sizes.spice, generated by lagoon size from {plan['file']}"]
    lines += [f".param {name:<18} = {value}" for name, value in rows]
    return "\n".join(lines) + "\n"


def write(out, description):
    """Write the three files to a scratch folder, then move each into place."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(dir=out, prefix=".sizes-"))
    try:
        (scratch / "sizes.json").write_text(json.dumps(description, indent=1) + "\n")
        (scratch / "sizes.tcl").write_text(tcl_text(description))
        (scratch / "sizes.spice").write_text(spice_text(description))
        for name in FILES:
            os.chmod(scratch / name, 0o644)
        for name in FILES:
            os.replace(scratch / name, out / name)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
