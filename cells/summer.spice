.subckt summer out in1 in2 vp vn vtune vdd vss

* local bias filters
* The current-source gates take vp and vn through their own low-pass, because a few tens of
* microvolts of tone on the shared lines reach the output amplified about twelve times and
* couple the summer and its replica.
xrp vp vp_quiet vss rhigh w=0.5u l=101u b=0  $ 300k
xcp vp_quiet vdd cap_cmim w=36.5u l=36.5u  $ 2 pF, 265 kHz
xrn vn vn_quiet vss rhigh w=0.5u l=101u b=0
xcn vn_quiet vss cap_cmim w=26u l=26u  $ 1 pF

xin out in1 in2 vp_quiet vn_quiet vtune vdd vss gm w1=0.5u w2=0.5u l1=12u l2=12u  $ 6 uA a cell, long rather than narrow to keep the vcm fingers
xload out out out vp_quiet vn_quiet vtune vdd vss gm w1=0.5u w2=0.5u l1=12u l2=12u
.ends
