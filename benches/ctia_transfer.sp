ctia_transfer: CTIA difference transfer over 31 differences in both parities, photocurrent through sw0, 0.5 pF load

.param vref=0.57
.csparam tr_vref={vref}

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

* Drive the switches and the photocurrent of every frame
.include ctia_transfer.inc

* Tighten the tolerance
* At the default reltol the readouts move by up to 0.5 mV with the time step, and at
* 1e-4 the sweep stopped on a too-small time step at vbp at the sf, -40 C, 1.26 V crossing.
.options reltol=1e-5

* Solve with KLU
* On the extracted CTIA with R and C at tt it took the run from 353 s to 164 s, and inl_pct and
* swap_error_mv agreed to 0.0002 % and 0.001 mV.
.options klu

* Let the time step grow to 1 us between the control edges
* The tran step of 100 ns otherwise caps it there. On the CTIA extracted with C alone at tt this
* took the run from 258 s to 165 s and moved inl_pct by 0.005 % and swap_error_mv by 0.05 mV.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Calibrate with a +FS and a -FS pair in each parity
tran 100n $&tr_stop_calibration 0 1u
meas tran cal_high_even find v(out) at=$&tr_read2
meas tran cal_low_odd find v(out) at=$&tr_read3
meas tran cal_high_odd find v(out) at=$&tr_read5
meas tran cal_low_even find v(out) at=$&tr_read6
let plus = (cal_high_even + cal_high_odd) / 2 - tr_vref
let minus = (cal_low_odd + cal_low_even) / 2 - tr_vref

* Keep the nominal full scale when the gain is more than 25 % off T/(2C)
* A dead capacitor would otherwise scale the currents by a nonsense gain.
let measured = (plus - minus) / (2 * tr_full)
let kept = abs(measured / tr_ideal - 1) gt tr_guard
let gain = kept * tr_ideal + (1 - kept) * measured
let offset = (1 - kept) * (plus + minus) / 2

* Set the end differences for vref - 0.3 V and vref + 0.3 V
let high = (tr_swing - offset) / gain
let low = (-tr_swing - offset) / gain
alterparam ipd_high=$&high
alterparam ipd_low=$&low
reset

* Measure both ends in both parities and adjust each once
tran 100n $&tr_stop_ends 0 1u
meas tran end_high_even find v(out) at=$&tr_read8
meas tran end_low_odd find v(out) at=$&tr_read9
meas tran end_high_odd find v(out) at=$&tr_read11
meas tran end_low_even find v(out) at=$&tr_read12
let high = tran1.high + (1 - tran1.kept) * (tr_swing + tr_vref - (end_high_even + end_high_odd) / 2) / tran1.gain
let low = tran1.low + (1 - tran1.kept) * (tr_vref - tr_swing - (end_low_odd + end_low_even) / 2) / tran1.gain
alterparam ipd_high=$&high
alterparam ipd_low=$&low
reset

* Sweep the 31 differences in both parities
tran 100n $&tr_stop_sweep 0 1u
wrdata ctia_transfer.txt v(out) v(xdut.a) v(xdut.b)

* Print the calibration for the post script
let vref_v = tr_vref
let full_scale_na = tr_swing / tran1.gain * 1e9
let offset_mv = tran1.offset * 1e3
let calibration_kept = tran1.kept
let end_low_na = tran2.low * 1e9
let end_high_na = tran2.high * 1e9
print vref_v full_scale_na offset_mv calibration_kept end_low_na end_high_na
.endc
.end
