# OpenROAD flow of the sequencer

The sequencer (rtl/ricochet_seq.sv) is taken through the stock
OpenROAD-flow-scripts (ORFS) in $FLOW_HOME on the sky130hd platform, from
synthesis to the routed GDS and KLayout DRC. The run shows that the
sequencer's logic places, routes and meets timing with the kit's standard
cells at a slow and a fast corner, and its three figures gate the rows
flow_violations, flow_setup and flow_hold.

## Running it

You run the flow with `make flow`, which calls flow/run in build/flow and
prints the figures. As a signoff bench, `signoff sim signoff/ricochet.toml
flow` runs the same script in $SIGNOFF_DIR/flow. The bench runs once
(no_corners), because the flow times both corners itself. The script
empties its folder first, then calls the ORFS Makefile with flow/config.mk
for the targets `finish` and `drc`. The ORFS log goes to flow.log in that
folder, and the CPU time to cpu_time.txt. Nothing in the folder is
committed.

The figures are read by ricochet/flow.py from the flow's own reports of the
gate-level routed design. Any report that is missing, cut short or
unreadable stops the bench with an error.

| Figure | Row | Limit | Source |
|---|---|---|---|
| violations | flow_violations | at most 0 | the detailed router's last count (5_2_route.log, checked against 5_route_drc.rpt), plus the antenna nets of the check after routing, plus the items of KLayout's DRC database (6_drc.lyrdb) |
| setup_slack_ns | flow_setup | at least 0 ns | worst max-delay slack (setup and recovery) over both corners in 6_corner_slack.rpt |
| hold_slack_ns | flow_hold | at least 0 ns | worst min-delay slack (hold and removal) over both corners in 6_corner_slack.rpt |

6_corner_slack.rpt is written in the final stage by flow/corner_slack.tcl
(POST_FINAL_REPORT_TCL), on the extracted parasitics. It holds the worst
path of each group at each corner. Both worst slacks must also agree with
the final stage's metrics (6_report.json) to within 1 ps.

## Settings

| Setting | Value |
|---|---|
| Front end | Yosys read_slang (SYNTH_HDL_FRONTEND = slang) |
| Corners | slow: sky130_fd_sc_hd__ss_n40C_1v60, fast: sky130_fd_sc_hd__ff_n40C_1v95, from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib |
| Floorplan | CORE_UTILIZATION 30 %, PLACE_DENSITY 0.60 |
| Timing repair | SKIP_CTS_REPAIR_TIMING = 1, repair in POST_CTS_TCL (flow/post_cts.tcl), HOLD_SLACK_MARGIN 0.1 ns |
| Threads | NUM_CORES = 1, and KLayout's DRC deck run from a copy that asks for one thread |

Of the kit's libraries at 1.60 V and 1.95 V, next to the macro's supply
range, the flops' clock-to-Q delay is longest at ss -40 C and shortest at
ff -40 C, so those two were chosen.

## Constraints

flow/ricochet_seq.sdc sets a 48.828 ns clock (20.48 MHz) on `clk` and a
5 % derate on cell and net delays (0.95 early, 1.05 late). Setup
uncertainty is 0.25 ns and hold uncertainty 0.05 ns. The ports are
budgeted as below.

| Port | Budget | Reason |
|---|---|---|
| cmp | input delay 0 ns for both -max and -min, from the mean clock arrival at the registers | the comparator output is stable from the start of slot s3 until the rising edge that registers it |
| arst_n | input delay 0.1 to 3.0 ns after the falling clock edge at the port | the always-on synchroniser releases it on the falling edge, ahead of this block's tree |
| outputs | output delay 0 to 9.77 ns (20 % of the period), from the mean clock arrival | the switch drivers take them, and no register samples them |

Input drivers are sky130_fd_sc_hd__clkinv_4 on `clk` and
sky130_fd_sc_hd__inv_2 on the other inputs, and every output has a 10 fF
load. The budgets from the mean clock arrival come from `at_mean_arrival`
in signoff's sdc.tcl, which flow/run finds beside the `signoff` command.
Before the clock tree is built it gives plain `-clock clk`. After the tree,
the post-CTS hook sets `::clock_tree_built`, reads the SDC again, so that
the budgets take a reference pin in the tree, and only then repairs setup
and hold and legalises. ORFS has unset SDC_FILE at that stage, so
config.mk passes the path as RICOCHET_SDC.

## Results

The figures below were printed by `signoff sim signoff/ricochet.toml flow
--out build/run-flow`.

| Figure | Value | Row |
|---|---|---|
| violations | 0 | met |
| setup_slack_ns | 21.1453 ns | met |
| hold_slack_ns | 0.1557 ns | met |

The worst setup slack is the recovery check of arst_n at the slow corner.
The worst setup slack within the clock group is 37.04 ns. The worst hold
slack is sync[0] to sync[1] at the fast corner, a flop driving a flop
directly. The detailed router left no violation, the antenna check found
none, and the KLayout DRC database has no item. The design has 83 cells after synthesis, 26 of them flops, and
the routed core is 39 % used.

The flow took 95.2 s of user and 14.5 s of system CPU time on one thread
(108.9 s of wall time) in that run, while other jobs shared the machine.

## Not run

- The flow's `make lvs` fails as installed, so LVS is not run.
- The KLayout deck checks the metal stack and off-grid rules. Its front-end
  group is off as installed, so rules such as npc.2 next to the tie cell
  (sky130_fd_sc_hd__conb_1) are not checked.
- Signoff's own timing, layout and LVS checks are not run on this layout.
