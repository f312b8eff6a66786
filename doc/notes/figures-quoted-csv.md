# Figures table on a quoted field

## Symptom

scripts/figures.tcl stopped on the final sign-off run's values.csv with "line 144 has 6 fields,
not 5", so the datasheet's table of rows could not be generated.

## Cause

A row with a statistic writes its where field as "tt, 3sigma of 20 samples", quoted because it
holds a comma. The reader split each line at every comma.

## Fix

The reader splits lines with tcllib's csv package, which keeps a quoted field whole, and a test
with the chain_offset row's two lines covers it (tests/scripts/figures.test).
