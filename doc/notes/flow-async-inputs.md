# Asynchronous inputs left unconstrained

## Symptom

In the first hand run of flow/flow.tcl (build/work_flow/run1) the figures passed, but
check_setup on the final database reported rst_n, cal_req and manual as inputs without an
input delay, and manual_sync[0]/D and request_sync[0]/D as unconstrained endpoints.

## Cause

The three asynchronous inputs had only set_max_delay -ignore_clock_latency and
set_false_path -hold. A port with no input delay is an unclocked startpoint, and OpenSTA's
check_setup counts a synchroniser's first stage behind it as unconstrained although the bound
is timed.

## Fix

flow/constraint.sdc gives the three inputs a clocked input delay of 0 against the mean clock
arrival, and keeps the 50 ns bound and the false hold path on top of it. check_setup is then
clean, and the bound's slack moves from 49.453 to 49.050 ns because the arrival now includes
the reference register's clock latency (build/work_flow/run2).
