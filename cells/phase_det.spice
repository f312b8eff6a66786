.subckt phase_det sig ref outp outn ib vdd vss

* bias
xm1 ib ib vdd vdd sg13_hv_pmos w=4u l=2u ng=2 m=5  $ takes the 10 uA from the bias cell
xm2 level ib vdd vdd sg13_hv_pmos w=4u l=2u ng=2
xm3 level level vss vss sg13_hv_nmos w=1u l=4u  $ 2 uA, input level near 1 V for the pmos pairs
xc1 level vss cap_cmim w=15u l=15u

* ac coupling
xc2 sig sig_ac cap_cmim w=26u l=26u  $ 1 pF
xr1 sig_ac level vss rhigh w=0.5u l=588u b=0  $ 1.6 Mohm, 100 kHz corner
xc3 ref ref_ac cap_cmim w=26u l=26u
xr2 ref_ac level vss rhigh w=0.5u l=588u b=0

* limiters
* The reference limiter returns its loads through a resistor, which lifts its outputs
* by 1 V to drive the upper pair of the Gilbert cell.
xsig sig_ac level sigp sign ib vss vdd vss limiter
xref ref_ac level refp refn ib lift vdd vss limiter
xr3 lift vss vss rppd w=0.5u l=240u b=0  $ 125k at 8 uA, 1 V
xc4 lift vss cap_cmim w=15u l=15u

* gilbert cell
xm4 tail ib vdd vdd sg13_hv_pmos w=4u l=2u ng=2 m=5  $ 10 uA
xm5 upper1 refp tail tail sg13_hv_pmos w=10u l=0.5u ng=2  $ switched fully by 0.8 V
xm6 upper2 refn tail tail sg13_hv_pmos w=10u l=0.5u ng=2
xm7 mixn sigp upper1 upper1 sg13_hv_pmos w=10u l=0.5u ng=2
xm8 mixp sign upper1 upper1 sg13_hv_pmos w=10u l=0.5u ng=2
xm9 mixp sigp upper2 upper2 sg13_hv_pmos w=10u l=0.5u ng=2
xm10 mixn sign upper2 upper2 sg13_hv_pmos w=10u l=0.5u ng=2
xr4 mixp vss vss rppd w=0.5u l=173u b=0  $ 90k, sets the slope with the 10 uA tail
xr5 mixn vss vss rppd w=0.5u l=173u b=0

* two-pole low-pass
xc5 mixp mixn cap_cmim w=54u l=54u  $ 4.4 pF across 2 x 90k, 0.8 us
xr6 mixp outp vss rppd w=0.5u l=769u b=0  $ 400k
xr7 mixn outn vss rppd w=0.5u l=769u b=0
xc6 outp outn cap_cmim w=26u l=26u  $ 1 pF across 2 x 400k, 0.8 us

* wire loads
xw1 upper1 vss cparasitic c=5f
xw2 upper2 vss cparasitic c=5f
xw3 tail vss cparasitic c=5f
.ends
