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

This datasheet was written by ``python -m manhattan.datasheet`` at commit ed61121. The
specification rows come from signoff 1.6c's report of the configuration ctia, whose verdict was
OPEN. The corner and crossing tables and the plots come from ``signoff sim ctia-crossings
ota_loop --schematic``. Every value is rounded to four significant digits for display, and the
values.csv files of both runs hold them as signoff printed them.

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
report's corners on the schematic.

.. list-table:: OTA rows
   :header-rows: 1

   * - Row
     - Meaning
     - Limit
     - Worst on the schematic
     - Corner
     - Status
   * - ota_gain
     - OTA open-loop DC gain, loop gain by probe in unity feedback
     - at least 55 dB
     - 64.78 dB
     - slow
     - met on the schematic, pending (1)
   * - ota_ugbw
     - OTA unity-gain bandwidth into 0.5 pF
     - at least 1 MHz
     - 2.305 MHz
     - slow
     - met on the schematic, pending (1)
   * - ota_phase_margin
     - OTA phase margin in unity feedback into 0.5 pF
     - at least 60 deg
     - 69.93 deg
     - fast
     - met on the schematic, pending (1)
   * - ota_supply_current
     - OTA supply current from 1.2 V, shared bias cell excluded
     - at most 3 uA
     - 1.123 uA
     - slow
     - met on the schematic, pending (1)
   * - ota_edge_gain
     - OTA open-loop gain at vref - 0.31 V and vref + 0.31 V, the lower of the two
     - at least 50 dB
     - 55.68 dB
     - slow
     - met on the schematic, pending (1)
   * - ota_offset
     - OTA offset in unity feedback, mean plus and minus 3 sigma over 30 mismatch samples at tt
     - at least -4.5, at most 4.5 mV
     - -3.399 mV
     - tt, 3sigma of 30 samples
     - met on the schematic (stretch)

A pending row is open in signoff, and its number gives the reason that the report holds for it:

1. ota_folded_cascode and ota_bias have schematics only. ota_loop meets the row on them at tt, slow and fast, and the OTA layout part brings the extracted run.

Corners
-------

These are the ota_loop figures at the specification's corners, from ``signoff sim ctia-crossings
ota_loop --schematic``. The conditions are those that signoff gave each run.

.. list-table:: ota_loop at the corners, on the schematic
   :header-rows: 1

   * - Corner
     - Conditions
     - ota_gain (dB)
     - ota_ugbw (MHz)
     - ota_phase_margin (deg)
     - ota_supply_current (uA)
     - ota_edge_gain (dB)
   * - tt
     - tt, 1.2 V, 27 C
     - 67.65
     - 2.835
     - 72.06
     - 1.122
     - 63.88
   * - slow
     - ss, 1.14 V, 85 C, res wcs, cap wcs, hbt wcs
     - 64.78
     - 2.305
     - 73.24
     - 1.123
     - 55.68
   * - fast
     - ff, 1.26 V, -40 C, res bcs, cap bcs, hbt bcs
     - 71.44
     - 3.726
     - 69.93
     - 1.117
     - 68.33

Crossings
---------

The crossings combine the ends of the supply and temperature ranges with process and capacitor
corners that the three corners leave out. They come from the same run.

.. list-table:: ota_loop at the crossings, on the schematic
   :header-rows: 1

   * - Corner
     - Conditions
     - ota_gain (dB)
     - ota_ugbw (MHz)
     - ota_phase_margin (deg)
     - ota_supply_current (uA)
     - ota_edge_gain (dB)
   * - ss_cold
     - ss, 1.14 V, -40 C, res wcs, cap wcs, hbt wcs
     - 65.97
     - 3.368
     - 72.34
     - 1.097
     - 62.72
   * - ff_hot_low
     - ff, 1.14 V, 85 C, res bcs, cap bcs, hbt bcs
     - 68.08
     - 2.425
     - 70.88
     - 1.137
     - 56.89
   * - ss_cap_bcs
     - ss, 1.14 V, 85 C, res wcs, cap bcs, hbt wcs
     - 64.78
     - 2.305
     - 73.24
     - 1.123
     - 55.68
   * - ff_cap_wcs
     - ff, 1.26 V, -40 C, res bcs, cap wcs, hbt bcs
     - 71.44
     - 3.726
     - 69.93
     - 1.117
     - 68.33
   * - sf_cold_low
     - sf, 1.14 V, -40 C
     - 67.13
     - 3.457
     - 71.80
     - 1.105
     - 63.85
   * - sf_hot_low
     - sf, 1.14 V, 85 C
     - 65.71
     - 2.348
     - 72.80
     - 1.129
     - 56.15
   * - fs_cold_low
     - fs, 1.14 V, -40 C
     - 69.14
     - 3.566
     - 70.76
     - 1.106
     - 65.27
   * - fs_hot_low
     - fs, 1.14 V, 85 C
     - 67.24
     - 2.393
     - 71.60
     - 1.130
     - 56.45
   * - sf_cold_high
     - sf, 1.26 V, -40 C
     - 68.24
     - 3.523
     - 71.64
     - 1.108
     - 64.63
   * - sf_hot_high
     - sf, 1.26 V, 85 C
     - 66.68
     - 2.393
     - 72.58
     - 1.132
     - 57.28
   * - fs_cold_high
     - fs, 1.26 V, -40 C
     - 70.32
     - 3.637
     - 70.57
     - 1.109
     - 67.07
   * - fs_hot_high
     - fs, 1.26 V, 85 C
     - 68.26
     - 2.438
     - 71.36
     - 1.132
     - 59.10

Mismatch
--------

These rows are judged over mismatch samples at the typical corner, in the same run. A range is
the mean ± 3σ of the samples.

.. list-table:: ota_loop over mismatch samples, on the schematic
   :header-rows: 1

   * - Row
     - Samples
     - Value
   * - ota_offset
     - tt, 3sigma of 30 samples
     - -3.399 to 2.786 mV

Plots
-----

.. figure:: pictures/ota_loop_bode.png

   Loop gain and 180° plus the loop phase at tt, slow and fast. The dots mark the unity-gain frequency. Drawn at commit ed61121 from ``signoff sim ctia-crossings ota_loop --schematic``.

.. figure:: pictures/ota_loop_transfer.png

   Open-loop output against inn, and open-loop gain against the output, at tt, slow and fast. The dashed lines are the range ends at vref ± 0.31 V. Drawn at commit ed61121 from ``signoff sim ctia-crossings ota_loop --schematic``.
