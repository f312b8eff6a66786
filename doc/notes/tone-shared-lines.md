# Tone on the shared bias lines

## Symptom

With the tone's DC return on vcm, 50 mV of tone put 1.97 mV on vcm, 1.75 mV on vbank and 0.66 mV
at the csa output, and 8.5 mV of tone appeared differentially at the shaper outputs at tt
(design review, C2).

## Cause

The 1 Mohm return carried about 50 nA of tone into the vcm replica, and from there into the
servo, vp and the csa's bias. Every on bank unit also returns its integrating current through
vbank, which was a diode with a small capacitor.

## Fix

The tone returns to a replica load of its own in the core, decoupled by 2 pF. The replica summer
takes its second input from vcm. vbank is driven by a 10 uA NMOS follower and decoupled by 5 pF,
vp and vn are decoupled, and the csa filters its own bias gates. benches/tone.sp (schematic, code
13 with the half unit) now gives 0.05 mV of differential tone at the shaper outputs at tt, with
0.05 mV on vcm and vtune and 0.66 mV on vbank.
