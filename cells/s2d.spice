.subckt s2d in outp outn vcm ib vdd vss ldegen=62u

* bias
xm_ib ib ib vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xm_nref nref ib vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xm_ndiode nref nref vss vss sg13_hv_nmos w=2u l=2u

* rest level replica of the csa output
xm_replica ref ref vdd vdd sg13_hv_pmos w=24u l=0.5u ng=2  $ 5 uA at the csa input density
xm_replica_sink ref nref vss vss sg13_hv_nmos w=1u l=2u

* level shift
xm_shift_in vdd in shift_in vss sg13_hv_nmos w=4u l=1u
xm_shift_in_sink shift_in nref vss vss sg13_hv_nmos w=1u l=2u  $ 5 uA
xm_shift_ref vdd ref shift_ref vss sg13_hv_nmos w=4u l=1u
xm_shift_ref_sink shift_ref nref vss vss sg13_hv_nmos w=1u l=2u

* degenerated pair
xm_tail_in source_in ib vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xm_tail_ref source_ref ib vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xm_pair_in drain_n shift_in source_in source_in sg13_hv_pmos w=20u l=0.5u ng=2
xm_pair_ref drain_p shift_ref source_ref source_ref sg13_hv_pmos w=20u l=0.5u ng=2
xr_degen source_in source_ref vss rppd w=0.5u l={ldegen} b=0  $ sets the gain with the load, 2/g_m of the pair included
xr_load_n drain_n vss vss rppd w=0.5u l=286u b=0  $ 146 kohm, a gain of 2.45 with the degeneration
xr_load_p drain_p vss vss rppd w=0.5u l=286u b=0  $ as xr_load_n

* drain_p rises with the pulse, so most of its DC is sunk here and it rests 0.7 V above vss.
* drain_n only falls and keeps the whole current.
xm_sink_p drain_p nref vss vss sg13_hv_nmos w=4u l=8u  $ 5 uA, long so that its gds costs about 1 % of the p gain

* output followers
* every bank unit loads the outputs, the off ones through their keepers to vbank
xm_source_p outp ib vdd vdd sg13_hv_pmos w=36u l=2u ng=9  $ 45 uA, 1/g_m of the follower into cr's 1.8 pF near 4 ns
xm_follow_p vss drain_p outp outp sg13_hv_pmos w=45u l=0.5u ng=3  $ the former density at 45 uA, so its v_sg is unchanged
xm_source_n outn ib vdd vdd sg13_hv_pmos w=36u l=2u ng=9  $ as the p side
xm_follow_n vss drain_n outn outn sg13_hv_pmos w=45u l=0.5u ng=3  $ as the p side
.ends
