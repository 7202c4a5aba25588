* Two floating plates with known couplings, named as signoff extract names an extracted netlist
.subckt other t1 a
C1 t1 a 9f
.ends
.subckt ctia t1 t2 a b vss
X0 t1__label2xt1 a__label6xt1 cap_cmim l=4.3u w=7.66u
C0 t1 a 2f
C1 t1__label2xt1 vss 1e-15
C2 vss t1__label2xn3 0.5f
C3 t1 t1__label2xt1 7f
C4 t1 t2__label3xt1 0.3f
C5 t2 b 4f
C6 xdut_x1__a_450_2100t4 t2 0.25f
R0 t1 t1__label2xt1 2.5
.ends
