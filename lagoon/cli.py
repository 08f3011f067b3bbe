# ------------------------------------------------------------------------------
# cli.py    Command line of the sizing tool
# ------------------------------------------------------------------------------
import argparse
import sys

from . import devices, floorplan, ngspice, output, parasitics, plan, pll, pump, sizing, switch
from . import filter as polyfilter
from .devices import DATA
from .measure import MeasureError
from .study import StudyError


def command_size(arguments):
    frequency_plan = plan.load(arguments.plan)
    data = devices.load_switch_data(arguments.data)
    passive = devices.load_passive_data(arguments.data)
    design = sizing.size(data, passive, frequency_plan)
    loop_design = pll.size(pump.load_stack_data(arguments.data), passive, frequency_plan)
    description = output.describe(frequency_plan, design, data, passive, loop_design)
    output.write(arguments.out, description)
    mixer = description["ring_mixer"]
    filter_sizes = description["polyphase_filter"]
    predicted = description["predicted"]
    print(f"{frequency_plan.path}: IF {float(frequency_plan.if_hz) / 1e6:g} MHz, LO {frequency_plan.lo_side} side, "
          f"N = {int(frequency_plan.division)}, switch {mixer['switch_width_um']} um, "
          f"R_eff {mixer['r_eff_worst_ohm']:.1f} ohm at {mixer['r_eff_worst_corner']}, "
          f"C {filter_sizes['capacitance_f'] * 1e15:.1f} fF, R1 {filter_sizes['r1_ohm']:.0f} ohm, "
          f"R2 {filter_sizes['r2_ohm']:.0f} ohm, width {filter_sizes['resistor_width_um']} um, "
          f"least IRR {min(predicted['irr_db'].values()):.1f} dB, "
          f"{predicted['sizing_percentile']:g}th percentile of {predicted['sizing_draws']} "
          f"{predicted['irr_mismatch_p2_5_db']:.1f} dB, "
          f"worst of {predicted['mismatch_samples']} {predicted['irr_mismatch_worst_db']:.1f} dB")
    losses, limit = predicted["gain_loss_db"], predicted["gain_loss_limit_db"]
    over = {corner: loss for corner, loss in losses.items() if loss > limit}
    if over:
        corners = ", ".join(f"{loss:.2f} dB at {corner}" for corner, loss in over.items())
        print(f"{frequency_plan.path}: miss, gain loss with the drawn wiring {corners}, over the {limit:g} dB "
              f"of the capacitor rule (its own allowance gives {max(predicted['gain_loss_rule_db'].values()):.2f} dB)")
    top = description["downconverter"]
    block = top["if_routes"]
    if not block["fits_box"]:
        print(f"{frequency_plan.path}: miss, the top cell is drawn {block['width_um']:.2f} um by "
              f"{block['height_um']:.2f} um ({top['block_area_um2']:.0f} um2), outside the area target's "
              f"{floorplan.BOX_SIDE_UM:g} um by {floorplan.BOX_SIDE_UM:g} um box")
    charge_pump, loop_filter = description["charge_pump"], description["loop_filter"]
    figures = loop_filter["predicted"]
    print(f"{frequency_plan.path}: pump {charge_pump['current_a'] * 1e6:g} uA, worst mismatch of "
          f"{charge_pump['predicted']['mismatch_samples']} {charge_pump['predicted']['mismatch_worst_of_samples_pct']:.2f} %, "
          f"R {loop_filter['r_ohm'] / 1e3:.2f} kohm, C1 {loop_filter['c1_f'] * 1e12:.2f} pF, "
          f"C2 {loop_filter['c2_f'] * 1e12:.3f} pF, least margin {figures['least_margin_deg']:.1f} degrees "
          f"over tt, ss and ff, "
          f"lock {figures['lock_time_us']['low']:.2f} and {figures['lock_time_us']['high']:.2f} us")
    corners = figures["margin_by_corner"]
    print(f"{frequency_plan.path}: loop margin with the sampling delay " + ", ".join(
        f"{entry['least_margin_deg']:.1f} degrees at {name} (Icp {entry['icp_a'] * 1e6:.2f} uA, "
        f"R {entry['r_ohm'] / 1e3:.2f} kohm, C1 {entry['c1_f'] * 1e12:.2f} pF, C2 {entry['c2_f'] * 1e12:.3f} pF)"
        for name, entry in corners.items()))
    spur, offset = figures["ref_spur_dbc"], figures["static_offset_ps"]
    print(f"{frequency_plan.path}: predicted reference spur {spur['low']:.1f} and {spur['high']:.1f} dBc at 1 and "
          f"6 GHz/V, static phase offset {offset['high']:.1f} ps from {figures['net_charge_c'] * 1e15:.3f} fC "
          f"of net pump charge per cycle")


def command_study(arguments):
    from . import study
    frequency_plan = plan.load(arguments.plan)
    data = devices.load_switch_data(arguments.data)
    passive = devices.load_passive_data(arguments.data)
    design = sizing.size(data, passive, frequency_plan)
    rows = study.table(design)
    study.write(arguments.out, design, rows)
    nominal = study.curves(rows)[("resistors", 0)]
    print(f"{frequency_plan.path}: rc study of {len(rows)} points in {arguments.out}, "
          f"peak at {study.peak(nominal[0], nominal[1]) / 1e6:.1f} MHz for the nominal filter")


def command_plot_lock(arguments):
    from . import lockplot, measure
    runs = {}
    for entry in arguments.runs:
        label, separator, folder = entry.partition("=")
        if not separator or not label or not folder:
            raise measure.MeasureError(f"--run {entry!r} is not LABEL=FOLDER")
        runs[label] = folder
    reference_hz = measure.reference(arguments.sizes)
    lockplot.plot(runs, reference_hz, arguments.out, arguments.title)
    print(f"wrote {arguments.out}")


def command_characterise(arguments):
    from . import characterise
    characterise.characterise(arguments.out, arguments.work)
    print(f"wrote {arguments.out}")


def command_check(arguments):
    frequency_plan = plan.load(arguments.plan)
    for key, value in frequency_plan.summary().items():
        print(f"{key:<14} {value}")


def parser():
    top = argparse.ArgumentParser(prog="lagoon", description="Sizing tool for the SG13G2 receiver front end")
    commands = top.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size every cell for a frequency plan")
    size.add_argument("plan")
    size.add_argument("--out", required=True)
    size.add_argument("--data", default=str(DATA))
    size.set_defaults(run=command_size)

    characterise = commands.add_parser("characterise", help="write device data from ngspice")
    characterise.add_argument("--out", default=str(DATA))
    characterise.add_argument("--work", default=None, help="run folder (default: a new temporary one)")
    characterise.set_defaults(run=command_characterise)

    study = commands.add_parser("study", help="image rejection against filter R and C offsets")
    study.add_argument("kind", choices=["rc"])
    study.add_argument("--plan", required=True)
    study.add_argument("--out", required=True)
    study.add_argument("--data", default=str(DATA))
    study.set_defaults(run=command_study)

    plot_lock = commands.add_parser("plot-lock", help="divided frequency error of lock bench runs as a PNG")
    plot_lock.add_argument("--sizes", required=True, help="the plan's sizes.json, for the reference")
    plot_lock.add_argument("--run", dest="runs", action="append", required=True,
                           help="LABEL=FOLDER holding a lock.txt")
    plot_lock.add_argument("--title", default="Divided frequency error per reference cycle")
    plot_lock.add_argument("--out", required=True)
    plot_lock.set_defaults(run=command_plot_lock)

    check = commands.add_parser("plan", help="check a frequency plan and print what is derived")
    check.add_argument("plan")
    check.set_defaults(run=command_check)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except plan.PlanError as error:
        print(f"lagoon: {error}", file=sys.stderr)
        return 2
    except (devices.DeviceDataError, switch.SizingError, polyfilter.FilterError, sizing.DesignError,
            ngspice.SimulationError, StudyError, pump.PumpError, pll.PllError, MeasureError,
            parasitics.RulesError, floorplan.FloorplanError) as error:
        print(f"lagoon: {error}", file=sys.stderr)
        return 1
    return 0
