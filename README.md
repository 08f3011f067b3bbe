# lagoon-plan

A receiver front end in IHP SG13G2 at 1.2 V, and `lagoon`, the Python tool that sizes it from a frequency plan. The first blocks are an image-reject downconverter (two passive ring mixers of sg13_lv_nmos switches and a two-stage rppd and cap_cmim polyphase filter) and the charge pump and loop filter of the LO's PLL.

## 1. Getting started

On a fresh machine, two commands build and check the design.

```
make
make test
```

`make` installs the Python package, sizes plan a, builds its netlists and layouts and runs sign-off on every configuration. `make test` runs the tool's own tests. `make PLAN=b` does the same for plan b.

## 2. Required tools

The project needs the tools below on PATH, with the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).

| Tool | Use |
|---|---|
| signoff | Sign-off: DRC, LVS, extraction, benches over corners and mismatch, planted faults |
| ngspice | Device characterisation and the tool's comparisons |
| xschem | Schematic netlists |
| magic | Layout generators |
| klayout (Python module) | GDS fixes after Magic, and the wide-line metal space check |
| netgen | LVS, called by signoff |
| python3 with numpy, scipy, sympy | The sizing tool (installed by `make install`) |

A configuration is signed off only where the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means every failure is an open item in `signoff/pending`.

## 3. Flow

Each step reads the plan's sizes from `build/PLAN/sizes.*`, which `lagoon size` writes.

| Target | Step | Output |
|---|---|---|
| size | `lagoon size plans/PLAN.toml --out build/PLAN` | build/PLAN/sizes.json, sizes.tcl, sizes.spice |
| netlist | xschem in batch mode with sizes.tcl sourced | build/PLAN/netlist/CELL.spice and build/PLAN/bench/BENCH.sp |
| layout | Magic generator with sizes.tcl sourced, then the KLayout fix step | build/PLAN/gds/CELL.gds |
| spacing | `python3 -m lagoon.spacing` on every layout of the plan | the violations, and exit 1 if there are any |
| extract | `signoff extract` of charge_pump and loop_filter, parallel transistor units merged by `python3 -m lagoon.reduce` | build/PLAN/extracted/CELL.spice |
| signoff | `signoff run` on signoff/downconverter.toml and signoff/pll.toml | build/signoff/NAME/report.json |
| test | pytest | |

`lagoon characterise` writes the device data in `lagoon/data/sg13g2.json` from ngspice: the switch conductance and gate capacitance, rppd and cap_cmim values at each corner, and the mismatch of rppd, cap_cmim and the sg13_lv_nmos threshold from the kit's mismatch libraries with fixed seeds. The run takes about 25 s on one core. That file is generated and committed, and sizing reads it without running a simulator.

`lagoon characterise` also runs the charge pump's current-source stacks over the output window at each corner, the kit's mismatch of mirror pairs of both device types and the switches' off current. That part takes about two minutes.

The conversion and leakage benches save the last frame of each transient, and `python3 -m lagoon.measure` turns it into cg_db, irr_db and lo_if_iso_db as the post step that signoff runs after each deck. The current match bench sweeps the pump's OUT over the window with UP alone and then DN alone on, and the same post step gives mismatch_pct and icp_error_pct, and dump_offset_mv, the largest distance of the dump node from OUT over the window in both states. The lock bench runs the extracted pump and filter for 20 us against a behavioural VCO and divider, and its post step gives lock_time_us and freq_error_ppm from interpolated divider edges and ref_spur_dbc from the control ripple at the reference. `lagoon plot-lock` draws the per-cycle error of lock runs as a PNG. The sizing method and the predicted figures are in `doc/sizing.rst`, and the measured figures beside them in `doc/downconverter_results.rst`. The charge pump and loop sizing, with its predicted and measured figures, is in `doc/pll_sizing.rst`. `python3 scripts/size_speed.py` times `lagoon size` against one ngspice AC run of the filter. `make study` runs `lagoon study rc`, which writes image rejection against filter R and C offsets to `build/PLAN/study` (`doc/rc_study.rst`); it needs matplotlib, which `make install` adds.

Every plan that sizes is drawn. Where the downconverter would stand taller than its 150 um box, the tool folds the mixers' bias resistors into series segments (`bias_segments` in the sizes), and a block that still does not fit is drawn larger, with its outline and the missed area target printed by `lagoon size` and by the generator (`doc/sizing.rst`, Section 4.1).

`make sweep` sizes, builds and signs off each plan of `tests/cases/plans/sweep_*.toml` in turn, goes on past a plan that does not size or build, and writes the table of verdicts and worst figures in `doc/sweep.rst` with `scripts/sweep_table.py`. `SWEEP_PLANS` names a subset, and `make sweep-plan PLAN=NAME` runs one plan alone, so that several can run side by side before `make sweep-table`. CI does not run the sweep, which takes about 20 minutes a plan on two cores. `PLAN=NAME` finds its plan in `plans/` or else in `tests/cases/plans/`.

The four IF paths from the mixers to the filter inputs must be drawn alike, and so must the four filter outputs. `python3 -m lagoon.drawn GDS --width-um 1.2` gives the drawn length of each filter pin's net in the top cell, as its metal area over the route width, and `python3 -m lagoon.netcaps SPICE NET ...` the total extracted capacitance of nets, their rc pieces included. `tests/test_route_match.py` holds both plans to 0.5 um between the IN routes and 2 % of the mean between the IN nets and between the OUT nets.

## 4. Open items

Every figure, cell and fault of the specification not yet met or built is a row of `signoff/pending`, which CI prints. No release is cut while it holds a row.

The kit's DRC deck that signoff runs flags the wide-line space rules M1.e, M1.f, Mn.e and Mn.f (Metal2 to Metal5) only where one of the two lines is narrow, and it passes two wide lines that stand too close. Those rules stay open in `signoff/pending` as rows that start with 'tool:', and `make spacing` judges them on every layout of a plan with the kit's values. `.ci/run` runs it for both plans and fails on any violation. The test plans at the corners of the plan range are held to the same rules in `tests/test_layout_range.py`.
