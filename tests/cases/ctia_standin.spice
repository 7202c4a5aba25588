* Ideal stand-ins for the ctia_transfer bench, under the names that it instantiates

* Hold the bias nodes and give the 250 nA reference a path
.subckt ota_bias vbn vbp vcn vcp vdd vss
rbp vbp vdd 1meg
rbn vbn vss 1meg
rcn vcn vss 1meg
rcp vcp vdd 1meg
.ends

* Switch ideally between 0.5 and 0.7 V of the control line
.model standin_switch sw vt=0.6 vh=0.1 ron=1k roff=1e13

.subckt cmos_switch_pd a b en en_b vdd vss
s0 a b en vss standin_switch
.ends

* Build the CTIA's switch map from ideal parts
* The OTA has a gain of about 1e4 that saturates smoothly at the rails, 10 kOhm of
* output resistance and 50 fF on its input. The global parameter standin_cscale
* scales both capacitors, so that the transfer gain is T/(2 standin_cscale C), and
* standin_plate puts a capacitance from C1's top plate to ground. That capacitance
* has 1 kOhm in series, because a node of capacitors alone rang under the trapezoidal
* rule and took the time step down to 1 ns for the whole run.
.subckt ctia in out vref vbn vbp vcn vcp pos_int pos_int_b neg_int neg_int_b sel1 sel1_b sel2 sel2_b
+ vdd vss
bota core vss v=0.6 + 0.6*tanh((1e4*(v(vref)-v(in)) - 0.03)/0.6)
rota core out 10k
cin in vss 50f
c1 t1 a {201.46f*standin_cscale}
c2 t2 b {201.46f*standin_cscale}
cplate t1 plate {standin_plate}
rplate plate vss 1k
s1 a in pos_int vss standin_switch
s2 b in neg_int vss standin_switch
s3 out a neg_int vss standin_switch
s4 out b pos_int vss standin_switch
s5 b t1 sel1 vss standin_switch
s6 a t2 sel2 vss standin_switch
.ends
