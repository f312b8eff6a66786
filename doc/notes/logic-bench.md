# Calibration logic bench

cal_fsm is judged by two Icarus testbenches, run by `make logic-test` and by the command bench
`logic` (scripts/logic.tcl). The script compiles rtl/cal_fsm.sv with each testbench into the run
folder, so a patched copy of the project runs its own RTL, and prints the figures below.

| Figure | Source | Row |
|---|---|---|
| failures | failed checks of tests/logic/cal_fsm_tb.sv | logic_bench, max 0 |
| passed | passed checks of the same testbench | none |
| unknown_outputs | outputs read as x or z by tests/logic/cal_fsm_reset_tb.sv | logic_reset, max 0 |
| reset_samples | samples taken by the reset test | none |

A testbench that does not compile or run, ends without its summary line, or whose exit status
disagrees with its summary, stops the script with a non-zero exit, so it is never read as zero.
Both testbenches end on a simulated-time limit (3 ms and 2 ms) without a summary line.

## Filter and detector model

The comparator's decision is the sign of the detector output plus the product ripple, taken on
the rising edge of strobe. A decision of 1 keeps the bit under trial.

| Quantity | Model |
|---|---|
| bank capacitance | C = C0 + code Cu + half Cu/2, C0 = 26 Cu (16 fixed units and the 10-unit wiring allowance of biq2) |
| biq2 pole frequency | proportional to 1/C |
| phase error at the tone | atan2(r/Q, 1 - r^2) - 90 degrees, with r = C/C_crossing and Q = 0.735 (slope 2Q = 1.47 rad per unit of ln f, 1.19 % of f0 a degree) |
| detector filter | two equal real poles of 0.8 us on the phase error, solved exactly between code changes (1 % in 5.3 us) |
| product ripple | 0.16 degree peak, at a phase drawn on every strobe from a fixed seed |

The crossing is the code, in units, at which biq2 is in quadrature with the half unit off.

## Checks of the self-checking testbench

| Case | Requirement |
|---|---|
| first search after reset, crossing at 13.3 | code 13, done within 50 us of the release (41.9 to 43.0 us) |
| crossings 0.1, 0.5 and 0.9 of a step above and below codes 13, 6 and 24 | the nearest code with the half unit on (design review R1) |
| every search | five strobes, each at least 5.3 us after the last change of code or half, half low and hold high at every strobe, hold low after |
| repeated cal_req at 17.3, then at 16.7 | a full search each time, same code, then the new code |
| 20 us without a request while the decision toggles | code, half and done held |
| decision stuck at 1 or 0, after a search and after reset | err high and the code held before the search restored, code 13 after reset (design review R7) |
| manual | code follows code_in, cal_req ignored, a search in progress aborted, manual kept through reset |
| reset during a search | asynchronous return to code 13 with hold high, then a normal search |

## Reset test

rst_n is asserted at time 0 and again at 12 random times inside searches, from a fixed seed.
Every input is x at time 0. Ahead of each reset in a search, cal_req and code_in go to x, manual is
x while reset is asserted, and the comparator output is x from each reset until the first strobe.
cal_req and manual are known 0.6 us before release, and code_in stays x until manual is used. Each output is sampled on
every clock edge and on every change from 1 ps after the first assertion, and each output that is
x or z in a sample counts once.

## Results

| Run | RTL | failures | passed | unknown_outputs | reset_samples |
|---|---|---|---|---|---|
| build/work_logic/run3 | clean | 0 | 208 | 0 | 1859 |
| build/work_logic/run2 | planted fault tests/faults/logic.patch | 34 | 174 | 0 | 1955 |

The planted fault strobes the comparator on cycle 2 of each trial, 3 us after the code change.
With the 5.3 us timing check taken out of a scratch copy of the testbench, the model alone
still fails it on 10 checks (wrong codes at 0.1 of a step from the crossing).
