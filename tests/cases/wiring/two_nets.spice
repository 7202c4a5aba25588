* Hand case: out has 1 fF to x2 and 2.5 fF to vss, x2 also 0.5 fF to vdd, and out's two pieces 9 fF
.subckt two_nets out x2 vdd vss
X0 out__a x2 vss vss sg13_lv_nmos w=1u l=1u
Cw0 out__a x2__b 1f
Cw1 out__b vss 2.5e-15
Cw2 x2__label1 vdd 0.5f
Cw3 out__a out__b 9f
Rw0 out out__a 10
.ends
