# ENC decks at the cold corners

## Symptom

The enc bench's decks (written by scripts/enc.tcl) solve a DC operating point before their .ac
search and their .noise run. At the cold corners that operating point did not converge.

## Cause

As in the channel bench (doc/notes/channel-bench-runtime.md), the off bank plates are held only
by leakage, which is far smaller at -40 C, so the Jacobian is near singular there.

## Fix

The decks carry `.option rshunt=1e12`, 1 Tohm from every node to ground, as the channel bench
does. In the whole sign-off run (schematic) the enc bench then gives a figure at all five
corners: 755 e- at ff_cold to 1029 e- at ss_hot, 859 e- at tt.
