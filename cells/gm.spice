.subckt gm out in1 in2 vp vn vtune vdd vss w1=1u w2=1u l1=8u l2=8u

* triode inputs
* Fingers stay between 0.43 and 0.6 um wide, where the current per square is within 1 % of the
* 0.5 um replica that sets vcm, so every cell rests near vcm. Ratios below 0.5 um take a longer l.
xm1 x in1 vss vss sg13_hv_nmos w={w1} l={l1} ng={ceil(w1/0.6u-0.001)}  $ g_m = k' (w/l) V_DS, 8 um doubles V_DS and halves the noise that V_DS carries
xm2 x in2 vss vss sg13_hv_nmos w={w2} l={l2} ng={ceil(w2/0.6u-0.001)}

* regulated cascode
xm3 out gate x vss sg13_hv_nmos w={32u*(w1/l1+w2/l2)} l=0.5u ng={ceil(8*(w1/l1+w2/l2)-0.001)}  $ near weak inversion, high g_m keeps x quiet against the triode conductance
xm4 drive x vtune vtune sg13_hv_pmos w=8u l=1.5u  $ A_V, 12 um^2 holds V_DS within 0.7 % (1 sigma), wide for loop gain at the tone
xm5 drive vn vss vss sg13_hv_nmos w=2u l=8u  $ 2 uA, A_V's 1 uA and the shift current
xc_drive drive vss cap_cmim w=4u l=4u  $ sets the A_V loop crossover below the pole at x

* level shift
* A fixed 1 uA through the resistor holds the cascode gate 0.3 V above the A_V drain, so A_V
* keeps 0.25 to 0.5 V of source-drain voltage over the corners instead of a difference of thresholds.
xm8 gate vp vdd vdd sg13_hv_pmos w=1.7u l=4u  $ 1 uA
xr_shift gate drive vss rhigh w=0.5u l=110u b=0  $ 300 kohm, balances the A_V margin when hot against the sink margin when cold

* output source
xm6 out vp vdd vdd sg13_hv_pmos w={96u*(w1/l1+w2/l2)} l=4u ng={ceil(8*(w1/l1+w2/l2)-0.001)}  $ 12 um a square of input, 4 um for matching
.ends
