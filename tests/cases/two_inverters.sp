two inverters in a hierarchy
.subckt inv a y vdd vss
xm1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xm2 y a mid vss sg13_lv_nmos w=1u
+ l=0.13u
xm3 mid vdd vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt two a y vdd vss
x1 a b vdd vss inv
x2 b y vdd vss inv
.ends
vdd vdd 0 1.2
xt a y vdd 0 two
.end
