.subckt csa in out hold holdb ib vdd vss

* bias
xm_ib ib ib vdd vdd sg13_hv_pmos w=8u l=2u ng=2  $ vdd-1.07 V at 10 uA
xm_nref cascode_gate ib vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xm_cascode_diode cascode_gate cascode_gate nbias vss sg13_hv_nmos w=2u l=2u  $ stacked on nbias, sets the fold node near 1.3 V
xm_nbias nbias nbias vss vss sg13_hv_nmos w=2u l=2u
xc_ib ib vdd cap_cmim w=26u l=26u  $ 1 pF, out couples into the load and cascode gates and would leave a slow tail
xc_cascode_gate cascode_gate vss cap_cmim w=26u l=26u
xm_load_ref load_gate nbias vss vss sg13_hv_nmos w=2u l=2u
xm_load_diode load_gate load_gate vdd vdd sg13_hv_pmos w=2u l=0.5u

* input and folded cascode
xm_input fold in vdd vdd sg13_hv_pmos w=1200u l=0.5u ng=120  $ 250 uA, gm/id 17, cgg near 1.4 pF for a 5 pF detector
xm_sink fold nbias vss vss sg13_hv_nmos w=66u l=2u ng=6  $ 330 uA, long and overdriven to keep its noise low
xm_cascode out cascode_gate fold vss sg13_hv_nmos w=40u l=0.5u ng=4  $ 80 uA in weak inversion, low fold impedance limits the input miller capacitance
xm_load out load_gate vdd vdd sg13_hv_pmos w=16u l=0.5u ng=4  $ 80 uA, short to keep the output capacitance low

* feedback
xc_feedback in out cap_cmim w=11.5u l=11.5u  $ 200 fF, 5 mV/fC
xm_feedback in feedback_gate out vdd sg13_hv_pmos w=0.3u l=60u  $ near 9 Mohm in triode, 1.8 us with 200 fF
xm_reset in holdb out vdd sg13_hv_pmos w=1u l=0.5u

* feedback gate replica
* the replica input sits at the input device's current density, so its drain tracks in,
* and the replica feedback device sets the same overdrive on xm_feedback
xm_replica_input replica replica vdd vdd sg13_hv_pmos w=4.8u l=0.5u  $ 1 uA, density of xm_input
xm_replica feedback_gate feedback_gate replica vdd sg13_hv_pmos w=2u l=10u
xm_replica_sink feedback_gate nbias vss vss sg13_hv_nmos w=2u l=20u  $ about 1 uA
xc_gate feedback_gate vdd cap_cmim w=18u l=18u  $ holds the gate against out coupling
.ends
