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
from . import polyphase, sizing, switch

FILES = ("sizes.json", "sizes.tcl", "sizes.spice")


def _rounded(table, digits=4):
    return {name: round(float(value), digits) for name, value in table.items()}


def describe(plan, design, data, passive):
    mixer, filter_sizes = design.switch, design.filter
    geometry = filter_sizes.geometry
    worst_name, worst_ohm = mixer.worst_corner
    resistor, corner, faulted = polyfilter.worst_fault(design.faults)
    tt_nominal, tt_worst = sizing.fault_at_tt(design, data, passive, resistor)
    deepest_tt = polyfilter.worst({name: row["tt"] for name, row in design.faults.items()}, largest=False)
    devices_um2, block_um2 = sizing.area(design)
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
            "parasitic_allowance_f": polyfilter.PARASITIC_F,
            "if_load_f":            polyfilter.IF_LOAD_F,
            "least_ideal_irr_db":   filter_sizes.least_ideal_db,
            "orders":               design.orders,
        },
        "predicted": {
            "irr_db":               _rounded(sizing.rejection_per_corner(design)),
            "gain_loss_db":         _rounded(sizing.gain_loss_per_corner(design)),
            "cg_db":                _rounded({name: cg for name, (cg, _) in rings.items()}),
            "irr_db_rings":         _rounded({name: irr for name, (_, irr) in rings.items()}),
            "irr_mismatch_worst_db":  round(float(design.mismatch_db.min()), 4),
            "irr_mismatch_median_db": round(float(numpy.median(design.mismatch_db)), 4),
            "mismatch_samples":     len(design.mismatch_db),
            "mismatch_seed":        polyfilter.MISMATCH_SEED,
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
            "block_area_um2":       round(block_um2, 1),
            "box_um2":              sizing.BOX_SIDE_UM ** 2,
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
    ]


def tcl_text(description):
    plan = description["plan"]
    rows = [("plan", plan["name"]), ("vg_fraction", description["vg_fraction"])]
    rows += [(f"{name}_freq", f"{plan[name + '_hz']:.10g}") for name in ("rf", "lo", "if", "image", "frame")]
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
