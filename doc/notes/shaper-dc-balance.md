# Shaper rest levels set by the width of the triode fingers

## Symptom

After the A_V repair the biq2 outputs rested 420 mV above vcm at tt (the tone deck at code 13
with the half unit, schematic).

## Cause

Every cell rests at vcm only if its triode devices carry, per square, the current of the 0.5 um
replica that sets vcm. The kit's sg13_hv_nmos does not: at V_DS of 0.22 V and the gate at vcm the
current per square is 1.1 % higher at 1 um and 31 % higher at 0.19 um than at 0.5 um, and it
falls by 2.5 to 5 % as the length grows from 4 to 12 um. A 1 uA error at a node whose loss is
10 uS moves it by 100 mV.

## Fix

Every triode device is split into fingers of 0.43 to 0.6 um (ng from the width), and a g that
would need a finger narrower than 0.5 um takes a longer device of 0.5 um width instead (biq1's
feedback input). The PMOS source of each cell follows the sum of w/l. The biq2 outputs now rest
within 2 mV of vcm at tt.
