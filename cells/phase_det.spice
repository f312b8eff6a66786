.subckt phase_det sig ref outp outn ib vdd vss

* bias
xm1 ib ib vdd vdd sg13_hv_pmos w=4u l=2u ng=2 m=5  $ takes the 10 uA from the bias cell, 2 uA units
xcbias ib vdd cap_cmim w=10u l=10u

* limiters
xsig sig sig_hip sig_hin sig_lop sig_lon ib vdd vss limiter
xref ref ref_hip ref_hin ref_lop ref_lon ib vdd vss limiter

* gilbert cell a, reference on the tail pair
xtaila tail_a ib vdd vdd sg13_hv_pmos w=4u l=2u ng=2  $ 2 uA
xa1 upper_a1 ref_hip tail_a tail_a sg13_hv_pmos w=4u l=0.4u
xa2 upper_a2 ref_hin tail_a tail_a sg13_hv_pmos w=4u l=0.4u
xa3 mixn sig_lop upper_a1 upper_a1 sg13_hv_pmos w=4u l=0.4u
xa4 mixp sig_lon upper_a1 upper_a1 sg13_hv_pmos w=4u l=0.4u
xa5 mixp sig_lop upper_a2 upper_a2 sg13_hv_pmos w=4u l=0.4u
xa6 mixn sig_lon upper_a2 upper_a2 sg13_hv_pmos w=4u l=0.4u

* gilbert cell b, ports swapped
xtailb tail_b ib vdd vdd sg13_hv_pmos w=4u l=2u ng=2
xb1 upper_b1 sig_hip tail_b tail_b sg13_hv_pmos w=4u l=0.4u
xb2 upper_b2 sig_hin tail_b tail_b sg13_hv_pmos w=4u l=0.4u
xb3 mixn ref_lop upper_b1 upper_b1 sg13_hv_pmos w=4u l=0.4u
xb4 mixp ref_lon upper_b1 upper_b1 sg13_hv_pmos w=4u l=0.4u
xb5 mixp ref_lop upper_b2 upper_b2 sg13_hv_pmos w=4u l=0.4u
xb6 mixn ref_lon upper_b2 upper_b2 sg13_hv_pmos w=4u l=0.4u

* loads and first pole
xloadp mixp vss vss rppd w=1u l=619u b=0  $ 160k, 0.64 V full scale for the 4 uA of both cells
xloadn mixn vss vss rppd w=1u l=619u b=0
xc1 mixp mixn cap_cmim w=41u l=41u  $ 2.5 pF across 2 x 160k, 0.8 us

* second pole
xr2 mixp outp vss rppd w=0.5u l=769u b=0  $ 400k
xr3 mixn outn vss rppd w=0.5u l=769u b=0
xc2 outp outn cap_cmim w=26u l=26u  $ 1 pF across 2 x 400k, 0.8 us

* wire loads
xw1 tail_a vss cparasitic c=5f
xw2 tail_b vss cparasitic c=5f
xw3 upper_a1 vss cparasitic c=3f
xw4 upper_a2 vss cparasitic c=3f
xw5 upper_b1 vss cparasitic c=3f
xw6 upper_b2 vss cparasitic c=3f
.ends
