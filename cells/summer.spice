.subckt summer out in1 in2 vp vn vtune vdd vss
xin out in1 in2 vp vn vtune vdd vss gm w1=1u w2=1u
xload out out out vp vn vtune vdd vss gm w1=1u w2=1u
.ends
