The folded-cascode OTA
======================

ota_folded_cascode is the CTIA's amplifier. It is a single-ended folded
cascode with an NMOS input pair, PMOS folding sources and cascodes, and a
wide-swing NMOS cascode mirror that turns the folded current into one
output. ota_bias makes its four bias voltages from one reference current.
Both cells are schematics so far. Their layouts come with a later part, and
until then signoff holds the schematics to the four OTA rows of the
specification.

The device sizes are those of ``sizing/ota_folded_cascode.toml``, which the
netlist reads when the build writes it. The Sizing chapter lists them with
their currents and gm/ID.

The circuit
-----------

The tail, biased by vbn, feeds the pair. The pair's drains x1 and x2 are the
folding nodes, where the folding sources (gate on vbp) add their current.
The PMOS cascodes (gate on vcp) carry the difference down to the mirror. The
x1 side ends on y1, the diode side of the mirror, and the x2 side on ``out``.
The mirror devices take their gate from y1 and the NMOS cascodes theirs from
vcn. A rise of ``inp`` takes current away from the y1 side, so ``out``
rises, and ``inn`` acts the other way.

The input pair and the mirror are the diff_pair and cascode_mirror circuit
descriptions with their end dummies, so the later layout can use those
primitives as they are. The schematic therefore holds the pair's two
dummies on x1, the mirror row's dummies on its inner nodes (mirror_z1 and
mirror_z2), and the cascode rows' dummies on y1 and ``out``.

.. list-table:: ota_folded_cascode ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp
     - input
     - non-inverting input
   * - inn
     - input
     - inverting input
   * - out
     - output
     - output, at vref = 0.57 V in unity feedback
   * - vbn, vbp, vcn, vcp
     - input
     - gate biases from ota_bias
   * - vdd, vss
     - inout
     - supplies, 1.2 V ± 5 % and ground

ota_bias is shared by a row of pixels and drives gates only. The 250 nA
reference is drawn out of vbp through the PMOS diode MDP. Two PMOS copies
at vbp feed the NMOS diode MDN, which gives vbn, and the long NMOS diode
MDC, which gives vcn. An NMOS sink at vbn feeds the long PMOS diode MDK,
which gives vcp. The cascode-bias diodes are 4 um long replicas, so vcn and
vcp follow the cascodes over process and temperature.

.. list-table:: ota_bias ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vbn
     - output
     - tail gate bias
   * - vbp
     - inout
     - 250 nA drawn out of this node, and the folding sources' gate bias
   * - vcn
     - output
     - NMOS cascode gate bias
   * - vcp
     - output
     - PMOS cascode gate bias
   * - vdd, vss
     - inout
     - supplies, 1.2 V ± 5 % and ground

Symbols
-------

The xschem symbols ``views/symbols/ota_folded_cascode.sym`` and
``views/symbols/ota_bias.sym`` are written from the circuit descriptions by
``make views`` (``python -m manhattan.views``), and signoff's ``rebuilt``
check holds the committed copies equal to a fresh write. To place them, add
``views/symbols`` to XSCHEM_LIBRARY_PATH and include ``build/netlist/ota_folded_cascode.spice``
and ``build/netlist/ota_bias.spice`` in your testbench, because the symbols
carry no circuit of their own. xschem lists each instance's nets in the
order and with the directions of the port tables above.

The ota_loop bench
------------------

``benches/ota_loop.sp`` puts the OTA in unity feedback into 0.5 pF, with
ota_bias fed by 250 nA, and breaks the loop with a Tian probe between
``out`` and ``inn``. The probe is a 0 V source in the feedback path and a
current source into ``out``. Two AC runs from 1 Hz to 1 GHz inject a voltage
and then a current. The loop gain follows from Middlebrook's general
feedback theorem, T = (Tv·Ti − 1)/(Tv + Ti + 2), where Tv is the voltage
return ratio of the first run and Ti the current return ratio of the second.
The DC loop stays closed, so the operating point is that of unity feedback.

The edge gains come from a second copy of the OTA, open loop, with ``inp``
at vref and ``inn`` swept from 0.54 V to 0.60 V in 10 uV steps. The slope of
its output is read where the output crosses vref − 0.31 V and
vref + 0.31 V, so the ± 10 mV tolerance of vref lies inside the measured
range. Each copy and the bias cell have their own supply source.

.. list-table:: ota_loop figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - gain_db
     - loop gain at 1 Hz
   * - ugbw_mhz
     - frequency where the loop gain crosses 0 dB
   * - pm_deg
     - 180° plus the loop gain's phase at that frequency
   * - idd_ua
     - the OTA's own supply current at the operating point, bias cell apart
   * - gain_low_edge_db, gain_high_edge_db
     - open-loop gain with the output at vref − 0.31 V and vref + 0.31 V
   * - gain_edge_db
     - the lower of the two edge gains

A broken OTA must fail on printed figures and never void the run, because
signoff counts a voided run as a crash. ugbw_mhz and pm_deg are in the
bench's may_fail, so a loop that never reaches 0 dB still prints gain_db,
which then fails its row. An open-loop output that never reaches a range
end, or moves the wrong way, gets a slope of 0.001 and an edge gain of
−60 dB. A loop whose phase starts near 180°, which is positive feedback,
prints its gain as a negative number of dB and counts its margin from 0.
The bench also prints slope_low and slope_high, the two slopes as ratios,
where the output crosses the range ends.

To run the bench on the schematic at the three corners of the
specification, use:

.. code-block:: sh

   make layouts
   signoff sim signoff/ctia.toml ota_loop --schematic

The bench's arithmetic is tested on a behavioural stand-in with a known
two-pole response and known slopes at the range ends
(``tests/test_ota_loop_bench.py``, ``tests/cases/ota_standin.spice``).
The stand-in gives the inn node a load, so a bench that used the voltage
injection alone would read 6 dB high. Two cases have the lower slope at one
end and then at the other, and gain_edge_db must pick it in both. A dead
stand-in with a gain of 0.2 everywhere must print gain_db, idd_ua and edge
gains of −60 dB, with no failed measure but ugbw_mhz and pm_deg. A stand-in
with its inputs swapped must print a negative gain_db and −60 dB edge
gains. A run without ota_bias must fail. On the transistor-level schematic,
an opened tail and swapped pair inputs printed gain_db of −98.1 dB and
−77.4 dB at tt, with edge gains of −60 dB, in a ``signoff sim`` run on
edited copies of the netlist.

Results on the schematic
------------------------

The figures below were printed by
``signoff sim signoff/ctia.toml ota_loop --schematic`` at commit 0cd39bc.
Every OTA row holds at every corner. The rows stay on the
pending list, because signoff judges them on the extracted layout, which
does not exist yet.

.. list-table:: ota_loop on the schematic
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - slow
     - fast
   * - gain_db
     - at least 55 dB
     - 65.15
     - 61.82
     - 69.59
   * - ugbw_mhz
     - at least 1 MHz
     - 2.301
     - 1.849
     - 3.037
   * - pm_deg
     - at least 60°
     - 82.8
     - 83.5
     - 81.5
   * - idd_ua
     - at most 3 uA
     - 1.104
     - 1.108
     - 1.092
   * - gain_low_edge_db
     - at least 50 dB (ota_edge_gain)
     - 61.44
     - 53.07
     - 66.91
   * - gain_high_edge_db
     - at least 50 dB (ota_edge_gain)
     - 63.34
     - 53.14
     - 68.59
   * - gain_edge_db
     - at least 50 dB (ota_edge_gain)
     - 61.44
     - 53.07
     - 66.91

The edge gain is the budget that keeps the finite-gain error at the range
ends under half the INL row. It has no row in the specification, so
``signoff/ctia.toml`` adds the binding row ota_edge_gain with a minimum of
50 dB, which signoff judges like the others. The slope falls quickly near
the range ends at the slow corner. A DC sweep of the same schematics in
``tests/test_ota_estimate.py`` gives 54.75 dB at vref − 0.30 V on the low
side, against 53.07 dB at vref − 0.31 V. The sizing's estimate for the low
side at vref − 0.30 V is 54.95 dB.

Checks against a second calculation
-----------------------------------

Each figure of the bench is compared at tt with a second method in
``tests/test_ota_loop.py``. The open-loop method closes the loop at DC only,
through a 1 GH inductor from ``out`` to ``inn``, with 1 F from ``inn`` to
ground and the AC signal on ``inp``. For the edge gains, a DC source in the
feedback path holds ``inn`` 0.31 V above or below ``out``, which sets the
output at a range end while the inputs stay at vref. The values below were
printed by ``pytest -s tests/test_ota_loop.py`` at commit 0cd39bc.

.. list-table:: ota_loop at tt against a second calculation
   :header-rows: 1

   * - Figure
     - Bench
     - Second calculation
     - Tolerance
   * - gain_db
     - 65.15 dB
     - 65.16 dB, open-loop AC
     - 0.5 dB
   * - ugbw_mhz
     - 2.301 MHz
     - 2.344 MHz, open-loop AC
     - 5 %
   * - pm_deg
     - 82.78°
     - 82.47°, open-loop AC
     - 2°
   * - gain_low_edge_db
     - 61.44 dB
     - 61.60 dB, open-loop AC with the output at 0.2600 V
     - 0.5 dB
   * - gain_high_edge_db
     - 63.34 dB
     - 63.32 dB, open-loop AC with the output at 0.8796 V
     - 0.5 dB
   * - idd_ua
     - 1.1038 uA
     - 1.1038 uA, the folding sources' currents, and 1.1038 uA, the tail's
       and the mirror's
     - 1 %
   * - ugbw_mhz
     - 2.301 MHz
     - 2.683 MHz, gm1/(2π·0.5 pF) with the sizing's gm1
     - 20 %
   * - ugbw_mhz
     - 2.301 MHz
     - 2.382 MHz, the short-circuit Gm of 7.48 uS over 2π·0.5 pF
     - 5 %

The open-loop method reads a slightly higher unity-gain frequency, because
its ``inn`` is held by 1 F and so the output does not drive the pair's gate.
The unity-gain frequency is 14 % under gm1/(2π·0.5 pF). The pair's gm at
the operating point is 8.43 uS, equal to the sizing's, but the OTA's
short-circuit transconductance at 1 kHz, with ``out`` held by 1 F, is only
7.48 uS. That Gm over 2π·0.5 pF gives 2.382 MHz, within 3.5 % of the bench,
and the test holds the two within 5 %. Where the rest of the pair's signal
current goes was not broken down.

The same test runs .noise on the inductor-closed OTA and gives the
input-referred density for the CTIA's noise work. At 1 MHz and tt it reads
111.3 nV/√Hz. The hand value from the sizing's gm1 = 8.43 uS at I_1 =
0.383 uA, with the noise factor 1 + (I_f + I_b)/I_1 = 2.87 and the shot noise
of weak inversion, is √(2·2q·I_1·2.87)/gm1 = 99.5 nV/√Hz. The test allows
15 %. The hand value leaves out flicker noise, which the sizing estimates
at 26 nV/√Hz at 1 MHz, and the cascodes. The sizing's estimate with flicker
noise is 102.9 nV/√Hz (``tests/test_ota_estimate.py``). The remaining
difference was not broken down.

Crossings
---------

``make crossings`` runs ota_loop once on the schematic at twelve crossings
of the specification's ranges (a supply of 1.2 V ± 5 % and an ambient of
−40 to 85 °C) that the three corners leave out. The crossings are listed in
``signoff/crossings.toml``. The run is outside CI. The table was printed by
``make crossings`` at commit 0cd39bc.

.. list-table:: ota_loop at the crossings, on the schematic
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature
     - gain_db
     - ugbw_mhz
     - pm_deg
     - idd_ua
     - gain_edge_db
   * - ss_cold
     - ss, 1.14 V, −40 °C
     - 63.97
     - 2.687
     - 82.9
     - 1.064
     - 60.66
   * - ff_hot_low
     - ff, 1.14 V, 85 °C
     - 65.44
     - 2.005
     - 81.7
     - 1.128
     - 54.32
   * - ss_cap_bcs
     - ss, cap bcs, 1.14 V, 85 °C
     - 61.82
     - 1.849
     - 83.5
     - 1.108
     - 53.07
   * - ff_cap_wcs
     - ff, cap wcs, 1.26 V, −40 °C
     - 69.59
     - 3.037
     - 81.5
     - 1.092
     - 66.91
   * - sf_cold_low
     - sf, 1.14 V, −40 °C
     - 65.07
     - 2.771
     - 82.7
     - 1.078
     - 61.64
   * - sf_hot_low
     - sf, 1.14 V, 85 °C
     - 62.78
     - 1.897
     - 83.2
     - 1.118
     - 53.56
   * - fs_cold_low
     - fs, 1.14 V, −40 °C
     - 67.27
     - 2.889
     - 82.0
     - 1.076
     - 63.30
   * - fs_hot_low
     - fs, 1.14 V, 85 °C
     - 64.56
     - 1.961
     - 82.3
     - 1.117
     - 54.04
   * - sf_cold_high
     - sf, 1.26 V, −40 °C
     - 66.28
     - 2.828
     - 82.5
     - 1.081
     - 62.97
   * - sf_hot_high
     - sf, 1.26 V, 85 °C
     - 63.67
     - 1.926
     - 83.1
     - 1.120
     - 54.16
   * - fs_cold_high
     - fs, 1.26 V, −40 °C
     - 68.53
     - 2.949
     - 81.9
     - 1.079
     - 65.68
   * - fs_hot_high
     - fs, 1.26 V, 85 °C
     - 65.51
     - 1.990
     - 82.2
     - 1.119
     - 55.97

Every crossing meets the four OTA rows of the specification and the
ota_edge_gain row, with an edge gain of 53.07 dB or more. The lowest gain and edge gain are at the slow corner itself. The OTA
holds no capacitor, so the capacitor corners change nothing, and ss_cap_bcs
equals slow and ff_cap_wcs equals fast. ss_cold shows that the NMOS pair
takes the 0.57 V common mode at −40 °C. The hot crossings are the lowest in
edge gain after the slow corner. At 1.14 V the high edge binds, and at
1.26 V the low edge. No crossing needed a change of the sizing, so the
two-stage Miller OTA, the fallback for an edge gain under 50 dB, is not
needed.

Planted fault
-------------

The [[fault]] entry ``cascode_l_min_gain`` plants
``tests/faults/cascode_l_min_sizes.patch``, which cuts the length of both
cascodes to 0.13 um in the committed sizes, rebuilds with ``make layouts``
and must fail spec:ota_gain. The sizing itself refuses that length (entry
``cascode_l_min_sizing``, see the Sizing chapter), so this patch changes the
sizes that the netlist reads. In the fault check of the clean-clone CI run
at commit 5af5791, the loop gain fell to 32.6 to 34.5 dB at the three
corners.

What is not done
----------------

- The layouts of ota_folded_cascode and ota_bias, and so the extracted runs
  that sign the four rows off.
- Mismatch. The OTA rows have no samples, and the offset reaches the CTIA
  through its residual row.
- The tail-via fault, which needs the layout.
