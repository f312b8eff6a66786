.subckt csa in out hold holdb ib vdd vss

* bias
xm_ib ib ib vdd vdd sg13_hv_pmos w=8u l=2u ng=2  $ vdd-1.07 V at 10 uA
xm_nref cascode_bias ib vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xm_cascode_diode cascode_bias cascode_bias nbias vss sg13_hv_nmos w=8u l=2u  $ stacked on nbias, sets the fold node near 1.15 V so the cascode clears amp at ss_cold
xm_nbias nbias nbias vss vss sg13_hv_nmos w=2u l=2u
xc_ib ib vdd cap_cmim w=26u l=26u  $ 1 pF, keeps out coupling off the diode line
xm_load_ref load_bias nbias vss vss sg13_hv_nmos w=2u l=2u
xm_load_diode load_bias load_bias vdd vdd sg13_hv_pmos w=4u l=4u  $ one eighth of xm_load
xm_sink_ref sink_bias ib vdd vdd sg13_hv_pmos w=8u l=2u ng=2  $ own branch, nbias also sets the fold level and the replica
xm_sink_diode sink_bias sink_bias sink_diode_source vss sg13_hv_nmos w=2u l=2u  $ one unit of xm_sink
xr_sink_diode sink_diode_source vss vss rppd w=0.5u l=95.2u b=0  $ 49.5 kohm, 33 units of the sink's degeneration

* bias filters
* the mirrors multiply their diodes' noise by 33 and 8, so each mirror gate sits behind 8 Mohm.
* the corners are 5, 6.6 and 20 kHz, and the resistors' own noise stays near 1 % of the shaped noise
xr_sink sink_bias sink_gate vss rhigh w=0.5u l=2940u b=0  $ 8 Mohm
xc_sink sink_gate vss cap_cmim w=51.6u l=51.6u  $ 4 pF, degeneration cuts the gate's weight by 3.2
xr_load load_bias load_gate vss rhigh w=0.5u l=2940u b=0
xc_load load_gate vdd cap_cmim w=44.7u l=44.7u  $ 3 pF, the load has a quarter of the sink's gm
xr_cascode cascode_bias cascode_gate vss rhigh w=0.5u l=2940u b=0
xc_cascode_gate cascode_gate vss cap_cmim w=26u l=26u  $ 1 pF, the fold node is driven only through its capacitance

* fast start
* the switches short the filters while hold is high, so the gates follow their diodes within a
* microsecond and leave reset at the line's value. the filters then hold any error in the
* ib line for tens of microseconds, so that line must be settled when hold falls
xm_sink_start_n sink_bias hold sink_gate vss sg13_hv_nmos w=1u l=0.5u  $ both polarities, the sink line sits near mid-supply
xm_sink_start_p sink_bias holdb sink_gate vdd sg13_hv_pmos w=1u l=0.5u
xm_load_start load_bias holdb load_gate vdd sg13_hv_pmos w=1u l=0.5u
xm_cascode_start cascode_bias holdb cascode_gate vdd sg13_hv_pmos w=1u l=0.5u

* input and folded cascode
xm_input fold in vdd vdd sg13_hv_pmos w=1200u l=0.5u ng=120  $ 250 uA, gm/id 17, cgg near 1.4 pF for a 5 pF detector
xm_sink fold sink_gate sink_source vss sg13_hv_nmos w=66u l=2u ng=6  $ 330 uA, long and overdriven to keep its noise low
xr_sink_source sink_source vss vss rppd w=6u l=34.6u b=0  $ 1.5 kohm, 0.5 V, gm*r of 2.2 leaves the resistor's 4kT/R as most of the sink noise
xm_cascode amp cascode_gate fold vss sg13_hv_nmos w=40u l=0.5u ng=4  $ 80 uA in weak inversion, low fold impedance limits the input miller capacitance
xm_load amp load_gate vdd vdd sg13_hv_pmos w=32u l=4u ng=8  $ 80 uA, long and overdriven for output resistance and low noise, amp leaves it the headroom
xc_compensation amp vss cap_cmim w=14u l=14u  $ 0.3 pF, holds the crossover near 40 MHz, well below the follower pole

* output follower
* out rests at the level of in, one v_sg below vdd, which left the load in triode at the top of
* a 50 fC step. the follower holds amp one more v_sg lower, inside the loop, so its offset and
* nonlinearity are corrected and out keeps its level for the s2d
xm_follower vss amp out out sg13_hv_pmos w=80u l=0.5u ng=8  $ 30 uA, near the input's density, bulk on its source for the smallest shift
xm_follow_source out follow_gate vdd vdd sg13_hv_pmos w=60u l=1u ng=6  $ 30 uA, wide for a low vdsat, its drain sits one input v_sg below vdd
xm_follow_diode follow_gate follow_gate vdd vdd sg13_hv_pmos w=20u l=1u ng=2  $ one third of xm_follow_source
xm_follow_ref follow_gate nbias vss vss sg13_hv_nmos w=2u l=2u  $ 10 uA, a copy of xm_load_ref

* feedback
xc_feedback in out cap_cmim w=11.5u l=11.5u  $ 200 fF, 5 mV/fC
xm_feedback in feedback_gate out vdd sg13_hv_pmos w=0.3u l=60u  $ near 7.5 Mohm in triode at tt, 1.5 us with 200 fF
xm_reset in holdb out vdd sg13_hv_pmos w=1u l=0.5u

* feedback gate replica
* the replica input sits at the input device's current density, so its drain tracks in,
* and the replica feedback device sets the same overdrive on xm_feedback
xm_replica_input replica replica vdd vdd sg13_hv_pmos w=4.8u l=0.5u  $ 1 uA, density of xm_input
xm_replica feedback_gate feedback_gate replica vdd sg13_hv_pmos w=2u l=10u
xm_replica_sink feedback_gate nbias vss vss sg13_hv_nmos w=2u l=20u  $ about 1 uA
xc_gate feedback_gate vdd cap_cmim w=18u l=18u  $ holds the gate against out coupling
.ends
