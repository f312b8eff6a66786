.subckt tone_in tone toneac vp vn vtune vdd vss

* The tone returns to a quiet level of its own, a replica load at vcm, so that its DC path puts
* no tone on vcm and from there on the bias lines.
xctone tone toneac cap_cmim w=26u l=26u  $ 1 pF
xrtone toneac tone_level vss rhigh w=0.5u l=370u b=0  $ about 1 Mohm, corner near 160 kHz
xtone_level tone_level tone_level tone_level vp vn vtune vdd vss gm w1=0.5u w2=0.5u
xctone_level tone_level vss cap_cmim w=36u l=36u  $ 2 pF
.ends
