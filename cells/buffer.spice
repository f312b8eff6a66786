.subckt buffer inp inn outp outn ib vdd vss

* Two matched unity-gain followers (pseudo-differential). Each side is a two-stage
* Miller amplifier whose output is tied back to the gate of its own pair, so the gain of
* each side is T/(1+T) with no ratio to match, and a common-mode input leaves the
* outputs equally. The tone's differential residue is the mismatch of the two closed-loop
* gains at the tone, about (f/f_u) times the relative gm1/Cc mismatch.

* bias: the bias cell's ib_buf line sinks 10 uA from this diode
xm_ib ib ib vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xm_nref nref ib vdd vdd sg13_hv_pmos w=4u l=2u  $ 5 uA
xm_ndiode nref nref vss vss sg13_hv_nmos w=10u l=4u

* side p: inp -> outp
xm_tail_p tail_p nref vss vss sg13_hv_nmos w=80u l=16u ng=8  $ 10 uA; the two tails set the gm1 match, so 1280 um^2 each
xm_in_p x_p inp tail_p vss sg13_hv_nmos w=20u l=1u  $ 5 uA, wide for gm/id and a low v_gs: the tail keeps 0.35 V at a 1.17 V input at ss_cold
xm_fb_p d_p outp tail_p vss sg13_hv_nmos w=20u l=1u
xm_load_p d_p d_p sd_p vdd sg13_hv_pmos w=20u l=0.5u ng=2  $ near weak inversion, so d_p sits high enough for a 2.9 V input at ss, bcs, -40 C on 3.0 V
xm_mirror_p x_p d_p sx_p vdd sg13_hv_pmos w=20u l=0.5u ng=2
xr_load_p vdd sd_p vss rppd w=0.5u l=38u b=0  $ 20 kohm, 0.1 V: the resistors set the mirror ratio (mirror ratio error enters gm1 at half weight)
xr_mirror_p vdd sx_p vss rppd w=0.5u l=38u b=0
xm_out_p outp x_p vdd vdd sg13_hv_pmos w=50u l=0.5u ng=5  $ 50 uA; gm2 over the 1 pF pad sets the second pole
xm_sink_p outp nref vss vss sg13_hv_nmos w=100u l=4u ng=10  $ 50 uA
xr_z_p x_p z_p vss rppd w=1u l=25u b=0  $ about 6.5 kohm, puts the Miller zero in the left half plane near the output pole
xc_c_p z_p outp cap_cmim w=18.4u l=18.4u  $ 0.5 pF, f_u = gm1/(2 pi Cc), 25 MHz at tt

* side n: inn -> outn
xm_tail_n tail_n nref vss vss sg13_hv_nmos w=80u l=16u ng=8
xm_in_n x_n inn tail_n vss sg13_hv_nmos w=20u l=1u
xm_fb_n d_n outn tail_n vss sg13_hv_nmos w=20u l=1u
xm_load_n d_n d_n sd_n vdd sg13_hv_pmos w=20u l=0.5u ng=2
xm_mirror_n x_n d_n sx_n vdd sg13_hv_pmos w=20u l=0.5u ng=2
xr_load_n vdd sd_n vss rppd w=0.5u l=38u b=0
xr_mirror_n vdd sx_n vss rppd w=0.5u l=38u b=0
xm_out_n outn x_n vdd vdd sg13_hv_pmos w=50u l=0.5u ng=5
xm_sink_n outn nref vss vss sg13_hv_nmos w=100u l=4u ng=10
xr_z_n x_n z_n vss rppd w=1u l=25u b=0
xc_c_n z_n outn cap_cmim w=18.4u l=18.4u
.ends
