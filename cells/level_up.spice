.subckt level_up in out outb vddd vdd vss

* input inverter on the logic supply
xm1 in_n in vddd vddd sg13_hv_pmos w=2u l=0.4u
xm2 in_n in vss vss sg13_hv_nmos w=1u l=0.45u

* cross-coupled shifter
* The pull-downs see only vddd on their gates, so the pmos loads are long to let them win at ss_cold.
xm3 left in vss vss sg13_hv_nmos w=8u l=0.45u ng=2
xm4 right in_n vss vss sg13_hv_nmos w=8u l=0.45u ng=2
xm5 left right vdd vdd sg13_hv_pmos w=0.5u l=1u
xm6 right left vdd vdd sg13_hv_pmos w=0.5u l=1u

* output drivers
xm7 out left vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2  $ bank switch gates and routing, about 1 pF
xm8 out left vss vss sg13_hv_nmos w=4u l=0.45u
xm9 outb right vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2
xm10 outb right vss vss sg13_hv_nmos w=4u l=0.45u
.ends
