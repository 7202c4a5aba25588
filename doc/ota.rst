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
   * - offset_mv
     - the output minus vref (v(out) − v(inp)) at the operating point in unity
       feedback

A broken OTA must fail on printed figures and never void the run, because
signoff counts a voided run as a crash. ugbw_mhz and pm_deg are in the
bench's may_fail, so a loop that never reaches 0 dB still prints gain_db,
which then fails its row. The loop magnitude is floored at 1e-9 before it
is taken in dB, because a loop that an offset latches at a rail can have
exactly no gain, and db() of zero is an error that voids the run. Such a
loop prints a gain of −180 dB. An open-loop output that never reaches a
range end, or moves the wrong way, gets a slope of 0.001 and an edge gain
of −60 dB. A loop whose phase starts near 180°, which is positive feedback,
prints its gain as a negative number of dB and counts its margin from 0.
The bench also prints slope_low and slope_high, the two slopes as ratios,
where the output crosses the range ends.

To run the bench on the schematic at the three corners of the
specification, use:

.. code-block:: sh

   make layouts
   signoff sim signoff/ctia.toml ota_loop --schematic

The bench's arithmetic is tested on a behavioural stand-in with a known
two-pole response, known slopes at the range ends and an input offset
(``tests/test_ota_loop_bench.py``, ``tests/cases/ota_standin.spice``).
The stand-in gives the inn node a load, so a bench that used the voltage
injection alone would read 6 dB high. Two cases have the lower slope at one
end and then at the other, and gain_edge_db must pick it in both. Their
input offsets are +3 mV and −2 mV, and offset_mv must match the hand value
gain·offset/(1 + gain + ro/ri) within 1 %, where ro is the stand-in's
output resistance and ri the resistance between its inputs. In
``pytest -s tests/test_ota_loop_bench.py`` at commit a6673ef the two cases
printed 2.997 mV and −1.996 mV. A dead stand-in with a gain of 0.2
everywhere must print gain_db, idd_ua and edge gains of −60 dB, with no
failed measure but ugbw_mhz and pm_deg. A stand-in with its inputs swapped
latches at a rail. It must print a negative gain_db, an offset_mv beyond
100 mV and −60 dB edge gains, and in the same run it printed a gain_db of
−180 dB and an offset_mv of 290 mV. A run without ota_bias must fail. On
the transistor-level schematic, an opened tail and swapped pair inputs
printed gain_db of −98.1 dB and −77.4 dB at tt, with edge gains of −60 dB,
in a ``signoff sim`` run on edited copies of the netlist.

Results on the schematic
------------------------

The figures below were printed by
``signoff sim signoff/ctia.toml ota_loop --schematic`` at commit a6673ef.
Every OTA row holds at every corner. The rows stay on the pending list,
because signoff judges them on the extracted layout, which does not exist
yet. The last column gives the tt figures of the same command at commit
0cd39bc, before the sizing held the offset.

.. list-table:: ota_loop on the schematic
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - slow
     - fast
     - tt at 0cd39bc
   * - gain_db
     - at least 55 dB
     - 67.65
     - 64.78
     - 71.44
     - 65.15
   * - ugbw_mhz
     - at least 1 MHz
     - 2.835
     - 2.305
     - 3.726
     - 2.301
   * - pm_deg
     - at least 60°
     - 72.06
     - 73.24
     - 69.93
     - 82.8
   * - idd_ua
     - at most 3 uA
     - 1.122
     - 1.123
     - 1.117
     - 1.104
   * - gain_low_edge_db
     - at least 50 dB (ota_edge_gain)
     - 63.88
     - 56.16
     - 68.33
     - 61.44
   * - gain_high_edge_db
     - at least 50 dB (ota_edge_gain)
     - 65.58
     - 55.68
     - 70.73
     - 63.34
   * - gain_edge_db
     - at least 50 dB (ota_edge_gain)
     - 63.88
     - 55.68
     - 68.33
     - 61.44
   * - offset_mv
     - none at the corners (ota_offset judges the samples)
     - −0.139
     - −0.186
     - −0.093
     - not printed

The offset figures in the table are without mismatch. The Offset section
below gives the offset over mismatch samples.

Against commit 0cd39bc, the gain and the unity-gain frequency rose with the
larger input pair. The phase margin fell from about 82° to 70 to 73°,
because the mirror pole now lies a few MHz above the unity-gain frequency.
The sizing estimates that pole at 7.96 MHz at tt, against 17.6 MHz before.
The Offset section of the Sizing chapter explains why the mirror was not
grown with the pair.

The edge gain is the budget that keeps the finite-gain error at the range
ends under half the INL row. It has no row in the specification, so
``signoff/ctia.toml`` adds the binding row ota_edge_gain with a minimum of
50 dB, which signoff judges like the others. The slope falls quickly near
the range ends at the slow corner, where the high edge now binds. A DC
sweep of the same schematics in ``tests/test_ota_estimate.py`` gives
57.91 dB at vref − 0.30 V on the low side at slow, against 56.16 dB at
vref − 0.31 V. The sizing's estimate for the low side at vref − 0.30 V is
58.37 dB. These figures were printed by
``pytest -s tests/test_ota_estimate.py`` at commit a6673ef, where every
gain lies within 0.63 dB of the sizing's estimate and every foot within
4.0 mV.

Offset
------

The sizing grows the input pair and the folding sources until σ(Vos) at tt
meets its budget, and it keeps the mirror at its gm/ID size. The Offset
section of the Sizing chapter gives the budget, the part of each device
group and the sizes that meet it.

The stretch row ota_offset of ``signoff/ctia.toml`` holds offset_mv over 30
mismatch samples at tt to −4.5 to 4.5 mV, taken as the mean ± 3σ. A stretch
row is printed by signoff and gates nothing, so ``tests/test_offset.py``
holds 60 OTA copies in one ngspice run to the same bound in CI. The figures
below come from
the samples of the run of
``signoff sim signoff/ctia.toml ota_loop --schematic`` at commit a6673ef.

.. list-table:: ota_loop over 30 mismatch samples at tt
   :header-rows: 1

   * - Figure
     - Result
   * - offset_mv
     - −2.28 to 2.26 mV, σ 1.03 mV
   * - offset_mv, mean ± 3σ (ota_offset)
     - −3.40 to 2.79 mV, met
   * - pm_deg
     - 63.7 to 76.2°
   * - gain_db
     - 58.4 to 79.2 dB
   * - gain_edge_db
     - 55.1 to 72.1 dB

No row judges the other figures over mismatch. The gain, phase margin and
edge gain of every sample still lie above their rows' limits.

Checks against a second calculation
-----------------------------------

Each figure of the bench is compared at tt with a second method in
``tests/test_ota_loop.py``. The open-loop method closes the loop at DC only,
through a 1 GH inductor from ``out`` to ``inn``, with 1 F from ``inn`` to
ground and the AC signal on ``inp``. In the bench, ``out`` drives the
OTA's own inverting input, whose gate is now about a tenth of the 0.5 pF
load. The mid-range run therefore loads ``out`` with the inverting input of
a second OTA, whose other input and output are held at vref.

For the edge gains, a DC source in the feedback path holds ``inn`` 0.31 V
above or below ``out``, which sets the output at a range end while the
inputs stay at vref. These runs leave the second OTA out, because the
bench's open copy drives no gate. In a trial with the second OTA in these
runs, its gate leaked about 0.1 nA at 0.88 V and took 1.8 dB off the high
edge. The values below were printed by
``pytest -s tests/test_ota_loop.py`` at commit a6673ef.

.. list-table:: ota_loop at tt against a second calculation
   :header-rows: 1

   * - Figure
     - Bench
     - Second calculation
     - Tolerance
   * - gain_db
     - 67.65 dB
     - 67.65 dB, open-loop AC
     - 0.5 dB
   * - ugbw_mhz
     - 2.835 MHz
     - 2.828 MHz, open-loop AC
     - 5 %
   * - pm_deg
     - 72.06°
     - 71.83°, open-loop AC
     - 2°
   * - gain_low_edge_db
     - 63.88 dB
     - 64.08 dB, open-loop AC with the output at 0.2600 V
     - 0.5 dB
   * - gain_high_edge_db
     - 65.58 dB
     - 65.74 dB, open-loop AC with the output at 0.8797 V
     - 0.5 dB
   * - idd_ua
     - 1.1221 uA
     - 1.1222 uA, the folding sources' currents, and 1.1222 uA, the tail's
       and the mirror's
     - 1 %
   * - ugbw_mhz
     - 2.835 MHz
     - 3.286 MHz, the sizing's estimate
     - 20 %
   * - ugbw_mhz
     - 2.835 MHz
     - 2.900 MHz, where the short-circuit Gm over 2πf·(0.5 pF + 47.5 fF)
       crosses 1
     - 5 %

The sizing solves the crossing with the inverting input's gate (49.0 fF) on
the load and with the mirror's pole-zero doublet. Its estimate is 16 % above
the bench, and gm1/(2π·0.5 pF) alone would give 3.822 MHz. The
short-circuit method holds ``out`` by 1 F and reads the OTA's
transconductance Gm(f), which is 10.54 uS at 1 kHz. Divided by
2πf·(0.5 pF + 47.5 fF), where 47.5 fF is the cgg of the input gate at the
operating point, it crosses 1 within 2.3 % of the bench. The difference
between Gm and the sizing's gm1 was not broken down.

The same test runs .noise on the inductor-closed OTA and gives the
input-referred density for the CTIA's noise work. At 1 MHz and tt it reads
78.7 nV/√Hz. The hand value from the sizing's gm1 and I_1 at tt, with the
noise factor 1 + (I_f + I_b)/I_1 = 2.87 and the shot noise of weak
inversion, is √(2·2q·I_1·2.87)/gm1 = 70.6 nV/√Hz. The test allows 15 %.
The hand value leaves out flicker noise and the cascodes. With flicker
noise, the sizing estimates 70.9 nV/√Hz at 1 MHz. At 1 kHz it estimates
231.4 nV/√Hz, against 231.3 nV/√Hz from .noise
(``pytest -s tests/test_ota_estimate.py`` at commit a6673ef). The remaining
difference at 1 MHz was not broken down.

Crossings
---------

``make crossings`` runs ota_loop once on the schematic at twelve crossings
of the specification's ranges (a supply of 1.2 V ± 5 % and an ambient of
−40 to 85 °C) that the three corners leave out. The crossings are listed in
``signoff/crossings.toml``. The run is outside CI. The table was printed by
``make crossings`` at commit a6673ef.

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
     - 65.97
     - 3.368
     - 72.3
     - 1.097
     - 62.72
   * - ff_hot_low
     - ff, 1.14 V, 85 °C
     - 68.08
     - 2.425
     - 70.9
     - 1.137
     - 56.89
   * - ss_cap_bcs
     - ss, cap bcs, 1.14 V, 85 °C
     - 64.78
     - 2.305
     - 73.2
     - 1.123
     - 55.68
   * - ff_cap_wcs
     - ff, cap wcs, 1.26 V, −40 °C
     - 71.44
     - 3.726
     - 69.9
     - 1.117
     - 68.33
   * - sf_cold_low
     - sf, 1.14 V, −40 °C
     - 67.13
     - 3.457
     - 71.8
     - 1.105
     - 63.85
   * - sf_hot_low
     - sf, 1.14 V, 85 °C
     - 65.71
     - 2.348
     - 72.8
     - 1.129
     - 56.15
   * - fs_cold_low
     - fs, 1.14 V, −40 °C
     - 69.14
     - 3.566
     - 70.8
     - 1.106
     - 65.27
   * - fs_hot_low
     - fs, 1.14 V, 85 °C
     - 67.24
     - 2.393
     - 71.6
     - 1.130
     - 56.46
   * - sf_cold_high
     - sf, 1.26 V, −40 °C
     - 68.24
     - 3.523
     - 71.6
     - 1.108
     - 64.63
   * - sf_hot_high
     - sf, 1.26 V, 85 °C
     - 66.68
     - 2.393
     - 72.6
     - 1.132
     - 57.28
   * - fs_cold_high
     - fs, 1.26 V, −40 °C
     - 70.32
     - 3.637
     - 70.6
     - 1.109
     - 67.07
   * - fs_hot_high
     - fs, 1.26 V, 85 °C
     - 68.26
     - 2.438
     - 71.4
     - 1.132
     - 59.10

Every crossing meets the four OTA rows of the specification and the
ota_edge_gain row, with an edge gain of 55.68 dB or more. The lowest gain
and edge gain are at the slow corner itself, and the lowest phase margin
(69.9°) is at the fast corner. The highest supply current is 1.137 uA, at
ff_hot_low. The OTA holds no capacitor, so the capacitor corners change
nothing, and ss_cap_bcs equals slow and ff_cap_wcs equals fast. ss_cold
shows that the NMOS pair takes the 0.57 V common mode at −40 °C. The hot
crossings are the lowest in edge gain after the slow corner. At 1.14 V the
high edge binds, and at 1.26 V the low edge. No crossing needed a change of
the sizing, so the two-stage Miller OTA, the fallback for an edge gain under
50 dB, is not needed.

Planted fault
-------------

The [[fault]] entry ``cascode_l_min_gain`` plants
``tests/faults/cascode_l_min_sizes.patch``, which cuts the length of both
cascodes to 0.13 um in the committed sizes, rebuilds with ``make layouts``
and must fail spec:ota_gain. The sizing itself refuses that length (entry
``cascode_l_min_sizing``, see the Sizing chapter), so this patch changes the
sizes that the netlist reads. In the fault check of
``signoff run signoff/ctia.toml`` at commit a6673ef, spec:ota_gain/schematic
caught it. The loop gain fell to 34.3 to 37.1 dB at the three corners, with
34.27 dB at fast.

What is not done
----------------

- The layouts of ota_folded_cascode and ota_bias, and so the extracted runs
  that sign the four rows off. Note that ota_pair is 56.04 um long in one
  row, more than the 30 um that the plan leaves the whole OTA under the
  capacitor array, so the OTA layout must fold the pair into two rows.
- Rows over mismatch for every figure but the offset. The 30 samples of the
  ota_offset row print every figure, but only offset_mv is judged over
  them. The offset also reaches the CTIA through its residual row.
- The tail-via fault, which needs the layout.
