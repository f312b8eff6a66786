# Failed testbench read as a garbled summary

## Symptom

On the patched copy of the project (tests/faults/logic.patch) the first cut of scripts/logic.tcl
stopped with "the self-checking bench ended without its summary: 'child process exited
abnormally'" instead of printing failures = 34.

## Cause

The testbench ends with $fatal when a check fails, so vvp exits with status 1. Tcl's exec then
returns the output with its own line, "child process exited abnormally", appended, and that line
was taken as the testbench's last line.

## Fix

logic::run strips that line when the error code is CHILDSTATUS and keeps the status for the
check against the summary. A tcltest case runs a child that prints a summary and exits 1.
