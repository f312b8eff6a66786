.subckt comparator inp inn strobe out ib vdd vddd vss

* bias
xm1 ib ib vdd vdd sg13_hv_pmos w=4u l=2u ng=2 m=4  $ terminates the bias cell's 10 uA line
xm23 source ib vdd vdd sg13_hv_pmos w=4u l=2u ng=2 m=2  $ half the line, 5 uA for the preamplifier

* preamplifier
* The latch's own offset and its kickback stay behind this stage's gain of about 11, so the
* offset is set by this pair alone, and the strongarm no longer kicks the detector filter.
xm24 amp_n inp source source sg13_hv_pmos w=100u l=2u ng=10  $ 200 um2, 0.45 mV offset for the pair
xm25 amp_p inn source source sg13_hv_pmos w=100u l=2u ng=10
xr1 amp_n vss vss rppd w=0.5u l=461u b=0  $ 240 kohm, 0.6 V at 2.5 uA keeps the pair saturated
xr2 amp_p vss vss rppd w=0.5u l=461u b=0
xc1 amp_n vss cap_cmim w=26u l=26u  $ 1 pF holds the latch's common-mode kick to about 0.5 V
xc2 amp_p vss cap_cmim w=26u l=26u

* strobe inverter
xm2 strobe_n strobe vdd vdd sg13_hv_pmos w=4u l=0.4u  $ drives the tail switch within a nanosecond
xm3 strobe_n strobe vss vss sg13_hv_nmos w=2u l=0.45u  $ half the pmos width for similar edges

* pmos-input strongarm latch, evaluates while strobe is high
* The tail is a 10 uA source, so the pair integrates near weak inversion with a gain of about 10
* before the latch regenerates. The switch sits above the source to keep the tail from precharging.
xm4 feed strobe_n vdd vdd sg13_hv_pmos w=4u l=0.4u  $ switch, 13 mV drop at 10 uA
xm26 tail ib feed vdd sg13_hv_pmos w=4u l=2u ng=2 m=4  $ copies the 10 uA line
* Hold feed low in reset. Floating between two off devices, it left ngspice without an operating
* point in a quarter of the chain bench's mismatch samples.
xm27 feed strobe_n vss vss sg13_hv_nmos w=1u l=0.45u  $ small, it only holds the node in reset
xm5 left amp_n tail tail sg13_hv_pmos w=48u l=1.5u ng=8  $ 72 um2, its 1.3 mV offset divides by the preamplifier's gain
xm6 right amp_p tail tail sg13_hv_pmos w=48u l=1.5u ng=8
xm7 decide_p decide_n left vdd sg13_hv_pmos w=4u l=0.4u  $ minimum area for fast regeneration
xm8 decide_n decide_p right vdd sg13_hv_pmos w=4u l=0.4u
xm9 decide_p decide_n vss vss sg13_hv_nmos w=2u l=0.45u  $ minimum area for fast regeneration
xm10 decide_n decide_p vss vss sg13_hv_nmos w=2u l=0.45u
xm11 decide_p strobe_n vss vss sg13_hv_nmos w=1u l=0.45u  $ reset, the node has a microsecond to clear
xm12 decide_n strobe_n vss vss sg13_hv_nmos w=1u l=0.45u
xm13 left strobe_n vss vss sg13_hv_nmos w=1u l=0.45u  $ reset, as for the decision nodes
xm14 right strobe_n vss vss sg13_hv_nmos w=1u l=0.45u

* nor latch holds the decision while the strongarm resets
* Weak pmos stacks put its trip point near 0.9 V, which the winning node passes while it regenerates.
* Beyond that the node climbs on the 10 uA tail alone, too slowly to switch a latch cleanly.
xm15 set_chain decide_p vdd vdd sg13_hv_pmos w=2u l=1u  $ weak series pair, low trip point
xm16 held_n held set_chain vdd sg13_hv_pmos w=2u l=1u
xm17 held_n decide_p vss vss sg13_hv_nmos w=4u l=0.45u  $ strong against the pmos pair, low trip point
xm18 held_n held vss vss sg13_hv_nmos w=4u l=0.45u
xm19 reset_chain decide_n vdd vdd sg13_hv_pmos w=2u l=1u
xm20 held held_n reset_chain vdd sg13_hv_pmos w=2u l=1u
xm21 held decide_n vss vss sg13_hv_nmos w=4u l=0.45u
xm22 held held_n vss vss sg13_hv_nmos w=4u l=0.45u

* output at 1.2 V
xdown held out vddd vss level_down

* wire loads
xw1 left vss cparasitic c=5f
xw2 right vss cparasitic c=5f
xw3 decide_p vss cparasitic c=3f
xw4 decide_n vss cparasitic c=3f
xw5 amp_n vss cparasitic c=5f
xw6 amp_p vss cparasitic c=5f
xw7 source vss cparasitic c=5f
xw8 tail vss cparasitic c=5f
.ends
