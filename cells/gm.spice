.subckt gm out in1 in2 vp vn vtune vdd vss w1=1u w2=1u l1=8u l2=8u av={max(1,floor((w1/l1+w2/l2)/0.15+0.75))}

* The A_V loop is built of av units, one for every 0.15 square of triode input, so that the
* noise it puts on V_DS stays under a tenth of the cell's own as a cell is scaled.

* triode inputs
* Fingers stay between 0.43 and 0.6 um wide, where the current per square is within 1 % of the
* 0.5 um replica that sets vcm, so every cell rests near vcm. Ratios below 0.5 um take a longer l.
xm1 x in1 vss vss sg13_hv_nmos w={w1} l={l1} ng={ceil(w1/0.6u-0.001)}  $ g_m = k' (w/l) V_DS, 8 um doubles V_DS and halves the noise that V_DS carries
xm2 x in2 vss vss sg13_hv_nmos w={w2} l={l2} ng={ceil(w2/0.6u-0.001)}

* regulated cascode
xm3 out gate x vss sg13_hv_nmos w={32u*(w1/l1+w2/l2)} l=0.5u ng={ceil(8*(w1/l1+w2/l2)-0.001)}  $ near weak inversion, high g_m keeps x quiet against the triode conductance
xm4 drive x vtune vtune sg13_hv_pmos w={av*36u} l=1u ng={av*6}  $ A_V, about 4.3 uA a unit near weak inversion, so that its noise at x is a twentieth of the cell's
xm5 drive vn vss vss sg13_hv_nmos w={av*4.5u} l=4u ng={av}  $ 5.7 uA a unit, A_V's current and the shift current
xc_drive drive vss cap_cmim w=12u l={av*12u}  $ sets the A_V loop crossover below the pole at x

* level shift
* A fixed current through the resistor holds the cascode gate about 0.4 V above the A_V drain, so
* A_V keeps 0.15 to 0.67 V of source-drain voltage over the corners instead of a difference of
* thresholds. The capacitor across it takes the shift source's noise to the drive node, where the
* loop suppresses it.
xm8 gate vp vdd vdd sg13_hv_pmos w={av*2.3u} l=4u ng={av}  $ 1.4 uA a unit
xr_shift gate drive vss rhigh w={av*0.5u} l=110u b=0  $ 300 kohm a unit, balances the A_V margin when hot against the sink margin when cold
xc_shift gate drive cap_cmim w=12u l={av*12u}

* output source
* 9 um a square of input carries three quarters of the reference unit, an I/g_m near 0.9 V at tt:
* enough for a 0.5 V fall at a triode gate, and it rests every node low enough (about 2.0 V
* at ss devices with best-case passives on 3.0 V) that a 50 fC pulse stays clear of the source's
* saturation voltage.
xm6 out vp vdd vdd sg13_hv_pmos w={72u*(w1/l1+w2/l2)} l=4u ng={ceil(8*(w1/l1+w2/l2)-0.001)}  $ 9 um a square of input, 4 um for matching
.ends
