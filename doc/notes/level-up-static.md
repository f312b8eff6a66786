# level_up static current was a misread unit

## Symptom

Design review C9 recorded 3.6 uA of static current in level_up at tt and 17 nA at ss_cold,
about 29 uA for the eight shifters.

## Cause

benches/level_up.sp printed its current already scaled to microamperes, as high_ua = 3.6e-06.
That figure is 3.6 pA, and ss_cold's 1.7e-08 is 17 fA. Printing the individual supply currents
at 450 ns and 950 ns on a copy of the tt deck gave 3.47 pA from vdd and 0.13 pA from vddd. The
cross-coupled shifter has no static path: in each state one pull-down and the opposite load are
off, and the output drivers rest at the rails.

## Fix

The bench prints static_pa, and the row level_up_static holds it to 10 nA (leakage only) at every
corner. `signoff sim` of level_up at the five corners gave 3.6 pA at tt, 0.014 pA at ss_cold,
23.5 pA at ss_hot, 15.0 pA at ff_cold and 561 pA at ff_hot (schematic).
