ota_loop: folded-cascode OTA in unity feedback into 0.5 pF, loop gain by a Tian probe

.param vref=0.57

* Feed the shared bias cell from its own supply
vbias vddb 0 {vdd}
iref vbp 0 250n
xbias vbn vbp vcn vcp vddb 0 ota_bias

* Close the loop through the probe, on the OTA's own supply
vota vddo 0 {vdd}
vin inp 0 {vref}
xdut inp inn out vbn vbp vcn vcp vddo 0 ota_folded_cascode
vprobe inn out dc 0 ac 1
iprobe 0 out dc 0 ac 0
cload out 0 0.5p

* Leave a second copy open for the edge gains
vopen vddl 0 {vdd}
vlp lp 0 {vref}
vln ln 0 {vref}
xopen lp ln lout vbn vbp vcn vcp vddl 0 ota_folded_cascode
cloadl lout 0 0.5p

.control
set num_threads=1

* Read both supply currents and the offset in unity feedback
* The 250 nA reference flows from vbias through the reference diode, so idd_bias_ua includes it.
op
let idd_ua = -i(vota) * 1e6
let idd_bias_ua = -i(vbias) * 1e6
let offset_mv = (v(out) - v(inp)) * 1e3
print idd_ua idd_bias_ua offset_mv

* Inject a voltage, then a current
* Middlebrook's general feedback theorem gives the loop gain from the two runs:
* Tv = -v(out)/v(inn), Ti = (1 - iv)/iv with iv the current from out to inn in vprobe,
* and T = (Tv Ti - 1)/(Tv + Ti + 2).
ac dec 20 1 1g
let tv = -v(out) / v(inn)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g
let iv = -i(vprobe)
let ti = (1 - iv) / iv
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)

* Measure gain, crossing and margin
* A loop whose phase starts near 180 degrees feeds back positively. Its margin is counted from
* 0 and its gain printed negative, so both fail instead of reading as a healthy loop.
let pm = 180 + 180 / pi * cph(t)
let pm = pm - 360 * (pm[0] gt 270)
let negative = (pm[0] gt 90) * (pm[0] lt 270)

* Floor the magnitude at 1e-9
* A loop latched at a rail by its offset can have no gain at all, and db(0) is an error.
let tmag = mag(t) + 1e-9
let tdb = db(tmag) * negative - abs(db(tmag)) * (1 - negative)
let fmhz = real(frequency) / 1e6
meas ac gain_db find tdb at=1
meas ac ugbw_mhz find fmhz when tdb=0
meas ac pm_deg find pm when tdb=0
wrdata ota_loop_ac.txt tdb pm

* Sweep the open copy across both range ends
dc vln 0.54 0.60 10u
let gain = -deriv(v(lout))
wrdata ota_loop_dc.txt v(lout) gain

* Measure each slope only where the output crosses its level
* An output that never reaches a range end, or falls the wrong way, keeps a slope of 0.001,
* so its edge gain prints as -60 dB and fails instead of voiding the run.
let low_slope = 0
let high_slope = 0
if vecmin(v(lout)) lt 0.26
  if vecmax(v(lout)) gt 0.26
    meas dc slope_low find gain when v(lout)=0.26
    let low_slope = slope_low
  end
end
if vecmin(v(lout)) lt 0.88
  if vecmax(v(lout)) gt 0.88
    meas dc slope_high find gain when v(lout)=0.88
    let high_slope = slope_high
  end
end
let low_slope = low_slope * (low_slope gt 1e-3) + 1e-3 * (low_slope le 1e-3)
let high_slope = high_slope * (high_slope gt 1e-3) + 1e-3 * (high_slope le 1e-3)

* Print both edge gains and the lower one
let gain_low_edge_db = db(low_slope)
let gain_high_edge_db = db(high_slope)
let gain_edge_db = gain_low_edge_db
if gain_high_edge_db lt gain_low_edge_db
  let gain_edge_db = gain_high_edge_db
end
print gain_low_edge_db gain_high_edge_db gain_edge_db
.endc
.end
