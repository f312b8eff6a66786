# Bank range short at both ends

## Symptom

In a whole `signoff run signoff/vilcor.toml` on the schematic, before this change, the search
ran into code 31 at ff_cold: the detector never turned, cal_fsm raised its error and fell back
to code 13, and the channel peaked at 205.6 ns against 237.5 to 262.5. At ss_hot the search
ended on code 2 with the crossing just above code 1.

## Cause

The bank was 40 fixed units of 7.82 fF with a 5-bit switched part of the same unit, so the
switched part spanned 313 to 555 fF, a ratio of 1.77. The integrator nodes also carry the
transistors' own capacitance, which does not scale with the code, so the tuning ratio left at
biq2 is smaller than the bank's own. ff_cold needed about code 31.3 of that bank and ss_hot
about 1 to 2.

## Fix

The fixed part is now 26 units and the unit is 2.58 um square (10.40 fF from the kit's MIM area
and side capacitance, 1.33 times the old unit), in both the bank and the cr bank, so the total at
tt is unchanged (about 424 fF near the middle code) while the switched part spans 270 to 593 fF,
a ratio of 2.19. One step is 10.4 fF, at most 3.8 % of the total at code 2 and 1.8 % at code 29;
the half unit halves the worst error of the result.

`signoff sim signoff/vilcor.toml channel` (schematic) after the change: ff_cold lands on code 27
at 248.1 ns, ss_cold on code 6 at 254.5 ns.
