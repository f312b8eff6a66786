# Ripple margin at the high codes

## Symptom

In the self-checking testbench (build/work_logic/run3) every case passes, but the smallest
decision margin over the ripple is -0.014 degree. At the crossing 23.9 the trial of code 24 sees
a detector output of +0.146 degree against a 0.16 degree peak ripple, so the decision is right only
because the fixed-seed draw gave -0.082 degree there. About 13 % of strobe phases would keep
bit 3 and end the search on code 24 instead of 23.

| Crossing | Trial code | Settled error (deg) | Detector at strobe (deg) |
|---|---|---|---|
| 23.9 | 24 | +0.169 | +0.146 |
| 24.9 | 25 | +0.165 | +0.168 |
| 23.1 | 23 | -0.172 | -0.174 |
| 24.1 | 24 | -0.168 | -0.191 |

## Cause

A tenth of a step is 0.1 Cu/C of phase slope 2Q, which is 0.169 degree at code 24 and falls
below the 0.16 degree ripple above code 26. The trial of code 24 follows the trial of code 16,
14.5 degrees away, and after 7 us the two-pole filter still holds 0.15 % of that step, which takes
another 0.022 degree off the margin.

## Status

Not mended. The peaking-time budget counts the ripple (0.2 %) apart from the quantization of half
a step, so an end code one step off at a crossing within 0.16 degree of a bit's trial stays inside
the budget. The R1 case at 0.1 of a step near code 24 therefore holds only in probability. The
case stays in the testbench with its fixed seed, and the testbench prints the smallest margin.
