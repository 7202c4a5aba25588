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

This datasheet was written by ``python -m manhattan.datasheet`` at commit bdde402. The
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
     - 61.82 dB
     - slow
     - met on the schematic, pending (1)
   * - ota_ugbw
     - OTA unity-gain bandwidth into 0.5 pF
     - at least 1 MHz
     - 1.849 MHz
     - slow
     - met on the schematic, pending (1)
   * - ota_phase_margin
     - OTA phase margin in unity feedback into 0.5 pF
     - at least 60 deg
     - 81.54 deg
     - fast
     - met on the schematic, pending (1)
   * - ota_supply_current
     - OTA supply current from 1.2 V, shared bias cell excluded
     - at most 3 uA
     - 1.108 uA
     - slow
     - met on the schematic, pending (1)
   * - ota_edge_gain
     - OTA open-loop gain at vref - 0.31 V and vref + 0.31 V, the lower of the two
     - at least 50 dB
     - 53.07 dB
     - slow
     - met on the schematic, pending (1)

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
     - 65.15
     - 2.301
     - 82.78
     - 1.104
     - 61.44
   * - slow
     - ss, 1.14 V, 85 C, res wcs, cap wcs, hbt wcs
     - 61.82
     - 1.849
     - 83.47
     - 1.108
     - 53.07
   * - fast
     - ff, 1.26 V, -40 C, res bcs, cap bcs, hbt bcs
     - 69.59
     - 3.037
     - 81.54
     - 1.092
     - 66.91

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
     - 63.97
     - 2.687
     - 82.95
     - 1.064
     - 60.66
   * - ff_hot_low
     - ff, 1.14 V, 85 C, res bcs, cap bcs, hbt bcs
     - 65.44
     - 2.005
     - 81.68
     - 1.128
     - 54.32
   * - ss_cap_bcs
     - ss, 1.14 V, 85 C, res wcs, cap bcs, hbt wcs
     - 61.82
     - 1.849
     - 83.47
     - 1.108
     - 53.07
   * - ff_cap_wcs
     - ff, 1.26 V, -40 C, res bcs, cap wcs, hbt bcs
     - 69.59
     - 3.037
     - 81.54
     - 1.092
     - 66.91
   * - sf_cold_low
     - sf, 1.14 V, -40 C
     - 65.07
     - 2.771
     - 82.66
     - 1.078
     - 61.64
   * - sf_hot_low
     - sf, 1.14 V, 85 C
     - 62.78
     - 1.897
     - 83.21
     - 1.118
     - 53.56
   * - fs_cold_low
     - fs, 1.14 V, -40 C
     - 67.27
     - 2.889
     - 82.04
     - 1.076
     - 63.30
   * - fs_hot_low
     - fs, 1.14 V, 85 C
     - 64.56
     - 1.961
     - 82.33
     - 1.117
     - 54.03
   * - sf_cold_high
     - sf, 1.26 V, -40 C
     - 66.28
     - 2.828
     - 82.53
     - 1.081
     - 62.97
   * - sf_hot_high
     - sf, 1.26 V, 85 C
     - 63.67
     - 1.926
     - 83.11
     - 1.120
     - 54.16
   * - fs_cold_high
     - fs, 1.26 V, -40 C
     - 68.53
     - 2.949
     - 81.89
     - 1.078
     - 65.68
   * - fs_hot_high
     - fs, 1.26 V, 85 C
     - 65.51
     - 1.989
     - 82.22
     - 1.119
     - 55.97

Plots
-----

.. figure:: pictures/ota_loop_bode.png

   Loop gain and 180° plus the loop phase at tt, slow and fast. The dots mark the unity-gain frequency. Drawn at commit bdde402 from ``signoff sim ctia-crossings ota_loop --schematic``.

.. figure:: pictures/ota_loop_transfer.png

   Open-loop output against inn, and open-loop gain against the output, at tt, slow and fast. The dashed lines are the range ends at vref ± 0.31 V. Drawn at commit bdde402 from ``signoff sim ctia-crossings ota_loop --schematic``.
