# Double clock edges in the d_cosim wrapper

## Symptom

In the first run of benches/fsm_cosim.sp the search ended on code 20 where the decisions
called for code 21, and done rose 37.3 us after reset release instead of 42.3 us. A trace
inside the Verilog showed pairs of clock edges about 0.2 to 1 ns apart, so some bit trials
lasted six cycles and the strobe came early.

## Cause

The input adc_bridge had in_low at 0.4 vddd and in_high at 0.6 vddd. A clock edge that
ngspice samples between the two thresholds is passed on as unknown, and Icarus counts both
0 to x and x to 1 as a positive edge. The same band also left rst_n unknown at the start of
the run, so the first reset was lost.

## Fix

The input bridge in top/cal_fsm_cosim.spice has a single threshold (in_low and in_high both
at vddd/2). With it the bench lands on code 21 and done rises 42.3 us after release at tt.
Any other wrapper of Icarus logic must use a single threshold too.
