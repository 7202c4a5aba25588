.. Written by python -m manhattan.datasheet --report build/signoff/ctia/report.json --sim build/signoff/ctia-crossings.sim.ota_loop/spec --out doc/datasheet.rst
   from signoff's report and a signoff sim run. Do not edit it by hand.

OTA datasheet
=============

ota_folded_cascode is the CTIA's amplifier, a single-ended folded cascode with an NMOS input
pair, PMOS folding sources and cascodes, and a wide-swing NMOS cascode mirror that turns the
folded current into one output. ota_bias makes its four gate biases from one 250 nA reference
current. It drives gates only, so you can share one bias cell among a row of pixels. The bias
cell's current is not counted in the OTA's supply current.

The figures are measured by the ota_loop bench (``benches/ota_loop.sp``) with the OTA in unity
feedback into 0.5 pF, vref = 0.57 V on inp and ota_bias fed by 250 nA. The edge gains are the
open-loop gain of a second copy with its output at vref − 0.31 V and vref + 0.31 V.

This datasheet was written by ``python -m manhattan.datasheet`` at commit 7e3e531. The
specification rows come from the full ``signoff run signoff/ctia.toml``, signoff 1.6c's report
of the configuration ctia, whose verdict was OPEN. The corner and crossing tables and the plots
come from ``signoff sim signoff/crossings.toml ota_loop``, which simulated the extracted
netlists. Every value is rounded to four significant digits for display, and the values.csv
files of both runs hold them as signoff printed them.

Ports
-----

ota_folded_cascode and ota_bias have these ports, in the order of their subcircuits and xschem
symbols.

.. list-table:: ota_folded_cascode ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp
     - in
     - non-inverting input, at vref = 0.57 V
   * - inn
     - in
     - inverting input
   * - out
     - out
     - output
   * - vbn
     - in
     - tail gate bias from ota_bias
   * - vbp
     - in
     - folding-source gate bias from ota_bias
   * - vcn
     - in
     - NMOS cascode gate bias from ota_bias
   * - vcp
     - in
     - PMOS cascode gate bias from ota_bias
   * - vdd
     - inout
     - supply, 1.2 V ± 5 %
   * - vss
     - inout
     - ground

.. list-table:: ota_bias ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vbn
     - out
     - tail gate bias
   * - vbp
     - inout
     - folding-source gate bias, with the 250 nA reference drawn out of it
   * - vcn
     - out
     - NMOS cascode gate bias
   * - vcp
     - out
     - PMOS cascode gate bias
   * - vdd
     - inout
     - supply, 1.2 V ± 5 %
   * - vss
     - inout
     - ground

Specification rows
------------------

Each row must hold at every corner. The worst value is the one nearest its limit over the
report's corners, after extraction.

.. list-table:: OTA rows
   :header-rows: 1

   * - Row
     - Meaning
     - Limit
     - Worst after extraction
     - Corner
     - Status
   * - ota_gain
     - OTA open-loop DC gain, loop gain by probe in unity feedback
     - at least 55 dB
     - 64.74 dB
     - slow
     - met
   * - ota_ugbw
     - OTA unity-gain bandwidth into 0.5 pF
     - at least 1 MHz
     - 2.173 MHz
     - slow
     - met
   * - ota_phase_margin
     - OTA phase margin in unity feedback into 0.5 pF
     - at least 60 deg
     - 64.03 deg
     - fast
     - met
   * - ota_supply_current
     - OTA supply current from 1.2 V, shared bias cell excluded
     - at most 3 uA
     - 1.123 uA
     - slow
     - met
   * - ota_edge_gain
     - OTA open-loop gain at vref - 0.31 V and vref + 0.31 V, the lower of the two
     - at least 50 dB
     - 55.66 dB
     - slow
     - met
   * - ota_offset
     - OTA offset in unity feedback, mean plus and minus 3 sigma over 30 mismatch samples at tt
     - at least -4.5, at most 4.5 mV
     - -4.337 mV
     - tt, 3sigma of 30 samples
     - met (stretch)
   * - ota_width
     - OTA outline width under the 29.32 um wide capacitor array
     - at most 30 um
     - 29.58 um
     - the bounding box of ota_folded_cascode
     - met (stretch)
   * - ota_height
     - OTA outline height, leaving about 9 um of the array's height to the six switches
     - at most 20 um
     - 24.09 um
     - the bounding box of ota_folded_cascode
     - missed (stretch)

Corners
-------

These are the ota_loop figures at the specification's corners, from ``signoff sim
signoff/crossings.toml ota_loop``. The conditions are those that signoff gave each run.

idd_bias_ua is the supply current of ota_bias, which includes its 250 nA reference. No
specification row holds it.

.. list-table:: ota_loop at the corners, after extraction
   :header-rows: 1

   * - Corner
     - Conditions
     - ota_gain (dB)
     - ota_ugbw (MHz)
     - ota_phase_margin (deg)
     - ota_supply_current (uA)
     - idd_bias_ua (uA)
     - ota_edge_gain (dB)
   * - tt
     - tt, 1.2 V, 27 C
     - 67.65
     - 2.674
     - 66.66
     - 1.122
     - 1.301
     - 63.88
   * - slow
     - ss, 1.14 V, 85 C, res wcs, cap wcs, hbt wcs
     - 64.74
     - 2.173
     - 68.23
     - 1.123
     - 1.286
     - 55.66
   * - fast
     - ff, 1.26 V, -40 C, res bcs, cap bcs, hbt bcs
     - 71.45
     - 3.503
     - 64.03
     - 1.117
     - 1.324
     - 68.32

Crossings
---------

The crossings combine the ends of the supply and temperature ranges with process and capacitor
corners that the three corners leave out. They come from the same run.

.. list-table:: ota_loop at the crossings, after extraction
   :header-rows: 1

   * - Corner
     - Conditions
     - ota_gain (dB)
     - ota_ugbw (MHz)
     - ota_phase_margin (deg)
     - ota_supply_current (uA)
     - idd_bias_ua (uA)
     - ota_edge_gain (dB)
   * - ss_cold
     - ss, 1.14 V, -40 C, res wcs, cap wcs, hbt wcs
     - 65.97
     - 3.173
     - 67.51
     - 1.097
     - 1.281
     - 62.72
   * - ff_hot_low
     - ff, 1.14 V, 85 C, res bcs, cap bcs, hbt bcs
     - 68.04
     - 2.282
     - 65.21
     - 1.137
     - 1.310
     - 56.79
   * - ss_cap_bcs
     - ss, 1.14 V, 85 C, res wcs, cap bcs, hbt wcs
     - 64.74
     - 2.173
     - 68.23
     - 1.123
     - 1.286
     - 55.66
   * - ff_cap_wcs
     - ff, 1.26 V, -40 C, res bcs, cap wcs, hbt bcs
     - 71.45
     - 3.503
     - 64.03
     - 1.117
     - 1.324
     - 68.32
   * - sf_cold_low
     - sf, 1.14 V, -40 C
     - 67.12
     - 3.260
     - 66.76
     - 1.106
     - 1.295
     - 63.84
   * - sf_hot_low
     - sf, 1.14 V, 85 C
     - 65.66
     - 2.212
     - 67.66
     - 1.129
     - 1.297
     - 56.13
   * - fs_cold_low
     - fs, 1.14 V, -40 C
     - 69.14
     - 3.361
     - 65.22
     - 1.106
     - 1.296
     - 65.28
   * - fs_hot_low
     - fs, 1.14 V, 85 C
     - 67.21
     - 2.250
     - 66.08
     - 1.131
     - 1.298
     - 56.44
   * - sf_cold_high
     - sf, 1.26 V, -40 C
     - 68.23
     - 3.324
     - 66.44
     - 1.109
     - 1.307
     - 64.62
   * - sf_hot_high
     - sf, 1.26 V, 85 C
     - 66.62
     - 2.253
     - 67.30
     - 1.132
     - 1.306
     - 57.25
   * - fs_cold_high
     - fs, 1.26 V, -40 C
     - 70.32
     - 3.424
     - 64.88
     - 1.109
     - 1.309
     - 67.07
   * - fs_hot_high
     - fs, 1.26 V, 85 C
     - 68.23
     - 2.294
     - 65.67
     - 1.132
     - 1.308
     - 59.06

Mismatch
--------

These rows are judged over mismatch samples at the typical corner, in the same run. A range is
the mean ± 3σ of the samples.

.. list-table:: ota_loop over mismatch samples, after extraction
   :header-rows: 1

   * - Row
     - Samples
     - Value
   * - ota_offset
     - tt, 3sigma of 30 samples
     - -4.337 to 3.813 mV

Plots
-----

.. figure:: pictures/ota_loop_bode.png

   Loop gain and 180° plus the loop phase at tt, slow and fast. The dots mark the unity-gain frequency. Drawn at commit 7e3e531 from ``signoff sim signoff/crossings.toml ota_loop``.

.. figure:: pictures/ota_loop_transfer.png

   Open-loop output against inn, and open-loop gain against the output, at tt, slow and fast. The dashed lines are the range ends at vref ± 0.31 V. Drawn at commit 7e3e531 from ``signoff sim signoff/crossings.toml ota_loop``.
