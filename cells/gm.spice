.subckt gm out in1 in2 vp vn vtune vdd vss w1=1u w2=1u

* triode inputs
xm1 x in1 vss vss sg13_hv_nmos w={w1} l=4u  $ g_m = k' (w1/l) V_DS, 4 um for matching and linearity
xm2 x in2 vss vss sg13_hv_nmos w={w2} l=4u

* regulated cascode
xm3 out gate x vss sg13_hv_nmos w={2*(w1+w2)} l=0.5u  $ low 1/g_m at x against the triode conductance
xm4 gate x vtune vtune sg13_hv_pmos w=4u l=3u  $ A_V, 12 um^2 holds V_DS within 0.7 % (1 sigma)
xm5 gate vn vss vss sg13_hv_nmos w=1u l=8u  $ 1 uA load, long so its mismatch is divided by the A_V gain

* output source
xm6 out vp vdd vdd sg13_hv_pmos w={12*(w1+w2)} l=4u  $ current scales with input width, 4 um for matching
.ends
