ota_loop: folded-cascode OTA in unity feedback into 0.5 pF, loop gain by a Tian probe
* The OTA's output drives its inverting input through vprobe, a 0 V source for voltage
* injection, and iprobe injects current into out. Two AC runs, one for each source, give the
* loop gain T by Middlebrook's general feedback theorem:
*   Tv = -v(out)/v(inn) with vprobe at 1 V AC
*   Ti = (1 - iv)/iv with iprobe at 1 A AC, iv being the current from out to inn in vprobe
*   T = (Tv Ti - 1)/(Tv + Ti + 2)
* The DC loop stays closed, so the operating point is the unity-feedback one.
* A second copy of the OTA, open loop with inp at vref, has inn swept across its range, and the
* slope of its output gives the open-loop gain at vref - 0.31 V and vref + 0.31 V.
* signoff supplies the models, the corner's temperature, the supply {vdd} and both cells.
* Figures: gain_db, ugbw_mhz, pm_deg, idd_ua (the OTA's own supply, the bias cell apart),
* gain_low_edge_db, gain_high_edge_db and gain_edge_db (the lower of the two).

.param vref=0.57

* The shared bias cell on its own supply, fed by the 250 nA reference
vbias vddb 0 {vdd}
iref vbp 0 250n
xbias vbn vbp vcn vcp vddb 0 ota_bias

* The OTA in unity feedback through the probe, on its own supply
vota vddo 0 {vdd}
vin inp 0 {vref}
xdut inp inn out vbn vbp vcn vcp vddo 0 ota_folded_cascode
vprobe inn out dc 0 ac 1
iprobe 0 out dc 0 ac 0
cload out 0 0.5p

* The open-loop copy, on a third supply
vopen vddl 0 {vdd}
vlp lp 0 {vref}
vln ln 0 {vref}
xopen lp ln lout vbn vbp vcn vcp vddl 0 ota_folded_cascode
cloadl lout 0 0.5p

.control
set num_threads=1

* The OTA's supply current at the unity-feedback operating point
op
let idd_ua = -i(vota) * 1e6
print idd_ua

* Voltage injection, then current injection
ac dec 20 1 1g
let tv = -v(out) / v(inn)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g
let iv = -i(vprobe)
let ti = (1 - iv) / iv
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let pm = 180 + 180 / pi * cph(t)
let fmhz = real(frequency) / 1e6
meas ac gain_db find tdb at=1
meas ac ugbw_mhz find fmhz when tdb=0
meas ac pm_deg find pm when tdb=0

* Open-loop gain at both ends of vref +/- 0.31 V
dc vln 0.54 0.60 10u
let gain = -deriv(v(lout))
meas dc slope_low find gain when v(lout)=0.26
meas dc slope_high find gain when v(lout)=0.88
let gain_low_edge_db = db(slope_low)
let gain_high_edge_db = db(slope_high)
let gain_edge_db = gain_low_edge_db
if gain_high_edge_db < gain_low_edge_db
  let gain_edge_db = gain_high_edge_db
end
print gain_low_edge_db gain_high_edge_db gain_edge_db
.endc
.end
