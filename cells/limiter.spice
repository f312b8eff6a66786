.subckt limiter in reference outp outn gate floor vdd vss

* first stage
xm1 tail1 gate vdd vdd sg13_hv_pmos w=4u l=2u ng=2 m=2  $ 4 uA, twice the 2 uA ib unit
xm2 first_n in tail1 tail1 sg13_hv_pmos w=10u l=0.5u ng=2  $ short for speed, body on source
xm3 first_p reference tail1 tail1 sg13_hv_pmos w=10u l=0.5u ng=2
xr1 first_n floor vss rhigh w=0.5u l=73.5u b=0  $ 200k, 0.8 V full swing, rhigh for less load capacitance
xr2 first_p floor vss rhigh w=0.5u l=73.5u b=0

* second stage
xm4 tail2 gate vdd vdd sg13_hv_pmos w=4u l=2u ng=2 m=2
xm5 outn first_p tail2 tail2 sg13_hv_pmos w=10u l=0.5u ng=2
xm6 outp first_n tail2 tail2 sg13_hv_pmos w=10u l=0.5u ng=2
xr3 outn floor vss rhigh w=0.5u l=73.5u b=0
xr4 outp floor vss rhigh w=0.5u l=73.5u b=0

* wire loads
xw1 first_n vss cparasitic c=5f
xw2 first_p vss cparasitic c=5f
xw3 outp vss cparasitic c=10f
xw4 outn vss cparasitic c=10f
.ends
