ctia_schedule: CTIA on its frame schedule, photocurrent through sw0, 0.5 pF load

.param vref=0.57

* Feed the shared bias cell from its own supply
vbias vddb 0 {vdd}
iref vbp 0 250n
xbias vbn vbp vcn vcp vddb 0 ota_bias

* Place the CTIA on its own supply, the photodiode behind sw0
vctia vddc 0 {vdd}
vvref vref 0 {vref}
xdut in out vref vbn vbp vcn vcp pos_int pos_int_b neg_int neg_int_b sel1 sel1_b sel2 sel2_b
+ vddc 0 ctia
xsw0 pd in pd_en pd_en_b vddc 0 cmos_switch_pd
cpd pd 0 100f
cload out 0 0.5p

* Drive the switches, then give the case's photocurrent, stop time and start
.include ctia_schedule.inc
.include ctia_case.inc

* Solve with KLU, which runs the extracted CTIA about twice as fast
.options klu

.control
set num_threads=1
tran 10n $&tstop
wrdata ctia_schedule.txt v(out) v(in) v(xdut.a) v(xdut.b) v(xdut.t1) v(xdut.t2) v(pd)
.endc
.end
