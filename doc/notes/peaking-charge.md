# Peaking time judged at one charge

## Symptom

The channel bench's peaking time came from its 20 fC pulse alone, while the specification holds
the peaking time within 5 % of 250 ns after calibration for every charge of its 0 to 50 fC
range. With the tone at 2.72 MHz the calibrated channel at tt (code 16) peaked at 259.9 ns at
20 fC but at 263.7 ns at 50 fC, at ss_cold at 268.4 ns for 50 fC, and at ff devices with
worst-case passives on 3.6 V and 85 C (ff_wcs_hot) at 266.6 to 269.8 ns over 2 to 50 fC, so
the row was met in CI only at the one charge it looked at.

## Cause

Two parts add. The calibration brings biq2 to quadrature with the tone, but the untuned csa, s2d
and buffer and the drawn core's coupling lag outside that loop, so the calibrated channel peaked
3.7 % long at tt with the 2.72 MHz tone. And large swings slow biq2 and the buffer: a 50 fC
pulse peaked 4.7 ns later than a 2 fC one at tt (259.0 and 263.7 ns), and more where biq2's
rising nodes came near their output sources' saturation.

## Fix

scripts/channel.tcl prints the peaking time of every pulse of the train (tpeak_ns_2 to
tpeak_ns_50) and gives the row the one farthest from 250 ns (tpeak_ns, with tpeak_charge_fc);
its tests judge a long pulse first and last in the train and a short one farther out. The
crossing runs (`make crossings`) run the channel bench at ff_wcs_hot with the other crossings
of the passives.

No circuit change of its own: the tone at 2.85 MHz (note "Bank off centre at the crossings of
the passives") takes the calibrated channel about 12 ns shorter, and the output sources at
9 um a square (note "Shaper headroom at ss devices with best-case passives on 3.0 V") take the
rising nodes away from saturation. With both, the channel bench (`signoff sim`, extracted core,
tone on, before the bias cell's start-up change) reads over 2 to 50 fC:

| Corner | Code | Peaking time (ns) | Worst charge (fC) |
|---|---|---|---|
| tt | 12 | 245.3 to 251.1 | 5 |
| ss_cold | 6 | 245.1 to 253.0 | 5 |
| ss_hot | 5 | 252.7 to 257.4 | 50 |
| ff_cold | 22 | 240.3 to 248.6 | 5 |
| ff_hot | 21 | 246.8 to 252.8 | 5 |
| ff_wcs_hot | 3 | 251.9 to 256.3 | 50 |
| ff_wcs | 4 | 247.9 to 254.7 | 50 |
| ss_bcs_cold | 26 | 241.8 to 250.9 | 5 |
| ss_bcs | 23 | 245.8 to 251.4 | 5 |

A 50 fC pulse still peaks 3.2 to 7.5 ns later than a 2 fC one; the smallest margin left to the
row is at ss_hot, 5.1 ns below 262.5 ns.
