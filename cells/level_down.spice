.subckt level_down in out vddd vss
xm1 middle in vddd vddd sg13_hv_pmos w=2u l=0.4u  $ stays off with its gate above vddd
xm2 middle in vss vss sg13_hv_nmos w=1u l=0.45u
xm3 out middle vddd vddd sg13_hv_pmos w=4u l=0.4u  $ drives the logic input and its wire
xm4 out middle vss vss sg13_hv_nmos w=2u l=0.45u
.ends
