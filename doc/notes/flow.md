# cal_fsm through the OpenROAD flow

rtl/cal_fsm.sv is taken to a routed layout by the stock OpenROAD-flow-scripts for
ihp-sg13g2 under $FLOW_HOME. `tclsh flow/flow.tcl` runs `make finish` with flow/config.mk in
a work folder (orfs/ under $SIGNOFF_DIR, or build/flow without it), times the final database
in a session of its own and prints the three figures of the flow bench. The logic runs from
the kit's 1.2 V standard cells with a 1 MHz clock on clk.

## Settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the stock flow reads SystemVerilog through read_slang, which is built into this Yosys |
| clock | 1000 ns on clk | the calibration clock |
| derate | 0.95 early, 1.05 late, cells and nets | set in flow/constraint.sdc, so every stage and the final timing see it |
| CORNERS | slow fast | the flow repairs and reports both Liberty corners (1.08 V 125 C and 1.32 V -40 C) |
| HOLD_SLACK_MARGIN | 0.1 ns | headroom for the move from estimated to extracted parasitics |
| CORE_UTILIZATION, PLACE_DENSITY | 25 %, 0.6 | a 147 um square die with room for the tree and the hold buffers |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 holds on the clock net too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the constraints are read again once the tree exists, then timing is repaired |
| MAKE_TRACKS | flow/tracks.tcl | 0.48 um across and 0.42 um up on Metal1 to Metal5, the cell grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells as fill |
| NUM_CORES | 1 | one thread for every tool |
| TMPDIR | /tmp | abc hangs with a long TMPDIR |

The port delays count from the mean clock arrival at the registers (at_mean_arrival of
signoff's SDC helpers), because the neighbours of cal_fsm sit on the same clock tree. Before
the tree exists this is the plain clock. The inputs decision and code_in and every output get
250 ns (a quarter period) as maximum and 0 as minimum. The level shifters, the comparator and
the bank switches outside take a few ns, so a quarter period leaves them ample room while the
rest of the period stays with the block. The asynchronous inputs rst_n, cal_req and manual
meet two-stage synchronisers in the RTL, so they keep only a bound of 50 ns (set_max_delay
-ignore_clock_latency) and have no hold check.

## Final timing and route count

flow/sta.tcl runs through the flow's own `make run` target, so it sees the same Liberty files.
It reads 6_final.odb, both corners' Liberty, 6_final.spef (the flow's RCX extraction, one set
for both corners) and flow/constraint.sdc with the tree built. It writes one report_checks
report for each corner and each of max and min into cal_fsm_timing.rpt. flow/flow.tcl takes
the worst slack of every max path (setup, recovery and the asynchronous bound) and of every
min path (hold and removal) over both corners, and fails if a corner or a path type is absent,
a slack line is missing or unreadable, or a slack's sign disagrees with MET or VIOLATED.
route_violations is the detailed router's last violation count in 5_2_route.log plus the net
count of the antenna check that follows it.

## Results

| Figure | Value | Where |
|---|---|---|
| setup_slack_ns | 49.050 | rst_n to manual_sync[1] at slow, the 50 ns bound |
| hold_slack_ns | 0.104 | code_in[2] to code[2] at fast |
| route_violations | 0 | the router count falls from 205 to 0 in four iterations, 0 antenna nets |
| worst clocked setup slack | 747.94 ns | decision to code[2] at slow |
| cells | 235 and 10 in the clock tree | 31 flip-flops, 202 cells after synthesis |

The figures are from build/work_flow/run2 (`signoff sim signoff/vilcor.toml flow`) and were
repeated exactly in build/work_flow/run4 and run5. The run takes 90 to 92 s on one core, 58 s
of it in the flow's stages, 43 s of those in detailed routing. The hold repair found no
violation at any stage, so the hold slack is that of the input buffer and the logic against
the clock skew. Synthesis reported no problem in the RTL (Yosys check pass, no latches).

`make lvs` of the flow is not run, as it fails as installed.
