.subckt comparator inp inn strobe out ib vdd vddd vss

* bias
* The latch is dynamic and needs no bias. The diode only terminates the bias cell's 10 uA.
xm1 ib ib vdd vdd sg13_hv_pmos w=4u l=2u ng=2 m=5

* strobe inverter
xm2 strobe_n strobe vdd vdd sg13_hv_pmos w=4u l=0.4u
xm3 strobe_n strobe vss vss sg13_hv_nmos w=2u l=0.45u

* pmos-input strongarm latch, evaluates while strobe is high
xm4 tail strobe_n vdd vdd sg13_hv_pmos w=20u l=0.4u ng=4
xm5 left inn tail tail sg13_hv_pmos w=48u l=1.5u ng=8  $ 72 um2, 0.75 mV offset for the pair
xm6 right inp tail tail sg13_hv_pmos w=48u l=1.5u ng=8
xm7 decide_p decide_n left vdd sg13_hv_pmos w=4u l=0.4u
xm8 decide_n decide_p right vdd sg13_hv_pmos w=4u l=0.4u
xm9 decide_p decide_n vss vss sg13_hv_nmos w=2u l=0.45u
xm10 decide_n decide_p vss vss sg13_hv_nmos w=2u l=0.45u
xm11 decide_p strobe_n vss vss sg13_hv_nmos w=1u l=0.45u
xm12 decide_n strobe_n vss vss sg13_hv_nmos w=1u l=0.45u
xm13 left strobe_n vss vss sg13_hv_nmos w=1u l=0.45u
xm14 right strobe_n vss vss sg13_hv_nmos w=1u l=0.45u

* nor latch holds the decision while the strongarm resets
xm15 set_chain decide_p vdd vdd sg13_hv_pmos w=4u l=0.4u
xm16 held_n held set_chain vdd sg13_hv_pmos w=4u l=0.4u
xm17 held_n decide_p vss vss sg13_hv_nmos w=1u l=0.45u
xm18 held_n held vss vss sg13_hv_nmos w=1u l=0.45u
xm19 reset_chain decide_n vdd vdd sg13_hv_pmos w=4u l=0.4u
xm20 held held_n reset_chain vdd sg13_hv_pmos w=4u l=0.4u
xm21 held decide_n vss vss sg13_hv_nmos w=1u l=0.45u
xm22 held held_n vss vss sg13_hv_nmos w=1u l=0.45u

* output at 1.2 V
xdown held out vddd vss level_down

* wire loads
xw1 left vss cparasitic c=5f
xw2 right vss cparasitic c=5f
xw3 decide_p vss cparasitic c=3f
xw4 decide_n vss cparasitic c=3f
.ends
