The folded-cascode OTA
======================

ota_folded_cascode is the CTIA's amplifier. It is a single-ended folded
cascode with an NMOS input pair, PMOS folding sources and cascodes, and a
wide-swing NMOS cascode mirror that turns the folded current into one
output. ota_bias makes its four bias voltages from one reference current.
Both cells are laid out from the library's rows, and signoff holds the OTA to
the four OTA rows of the specification and the project's edge-gain row on
their netlists extracted with R and C, at tt, slow and fast.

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
descriptions with their end dummies, the pair in two rows. Every other row
of the layout has an off dummy finger at each end too, and the schematic
lists each of them on the net of the column beside it. It therefore holds
the pair's dummies on x1 and x2, the tail's on ``tail`` and vss, the
folding sources' on x1, x2 and vdd, the PMOS cascodes' on y1 and ``out``,
the mirror row's on its inner nodes (mirror_z1 and mirror_z2), and the
NMOS cascodes' on y1 and ``out``. A test builds both cells and compares the
end nets of every row of the layout with these dummies.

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

Layout
------

``manhattan/blocks/ota.py`` draws both cells from the sizes of
``sizing/ota_folded_cascode.toml``, the sizes that the schematic reads. The
OTA places its groups in three rings, from the bottom up:

.. list-table:: ota_folded_cascode from the bottom up
   :header-rows: 1

   * - Ring
     - Rows
   * - substrate ring of the mirror
     - the cascode_mirror cell of the OTA's sizes: the mirror row (AB, 6 um
       gates) under the two NMOS cascode rows
   * - substrate ring of the pair, sharing its bottom strip with the mirror's
     - the tail row (three fingers), then the pair in ABBAABBA over BAABBAAB
       rows, 8 fingers a row
   * - n-well ring
     - the two PMOS cascode rows at the left, each over its NMOS cascode,
       with the last folding row (AB) beside them, then two folding rows
       (AABBAA over BBAABB), with x1 on A and x2 on B

Every row has a dummy finger at each end. The folding sources take rows of
6, 6 and 2 fingers, because two rows of seven fingers and their dummies
would be 31.68 um wide, past the 30 um that the OTA may take under the
capacitor array. The short row shares its band with the PMOS cascodes and
is tied to the ring's right strip. The long rows start and end on vdd, so
their dummies add nothing to x1 and x2, and each row keeps vdd's rail
between those of x1 and x2. The pair's centroids coincide in both
directions. Those of the folding sources differ by a seventh of a finger
pitch (0.48 um) across the rows, because the short row holds A left of B.

The nets are joined by Metal3 lines over Metal2 rails, and Metal4 and above
stay free, because the CTIA puts its capacitor array in Metal5 and TopMetal1
over the OTA. The ports are labelled on their Metal2 rails, and vdd and vss
on the rings. x1, x2, ``tail`` and y1 carry a text label but no pin, so the
layout rules can find the pair by its nets while the LEF abstract lists the
ports only. The tail's drain joins the pair's common source by one Via2 on
the tail row's rail, which is the via that the planted fault below leaves
out.

.. figure:: pictures/ota_folded_cascode.png
   :width: 70%

   ota_folded_cascode: the mirror at the bottom, the tail and the pair in the
   middle, and the PMOS cascodes and the folding sources in the n-well ring.

ota_bias has its own two rings. The NMOS diode of vbn and the sink of vcp
share one row (vbn A vss B vcp), beside the long NMOS diode of vcn. Above
them, in the n-well ring, stand the long PMOS diode of vcp and two rows of
the PMOS copies at vbp (PCCNNC and CPPCCN, where P is the reference diode,
N feeds vbn and C feeds vcn). The generator refuses sizes whose finger
counts or finger sizes do not fill these rows.

.. figure:: pictures/ota_bias.png
   :width: 70%

   ota_bias: the NMOS diodes in the substrate ring and the PMOS copies in the
   n-well ring.

.. list-table:: Outlines, from the bounding box with wells and implants
   :header-rows: 1

   * - Cell
     - Width
     - Height
     - Area
     - Wiring capacitance
   * - ota_folded_cascode
     - 29.58 um
     - 24.09 um
     - 712.58 um²
     - 130.18 fF
   * - ota_bias
     - 29.58 um
     - 12.75 um
     - 377.14 um²
     - 56.90 fF

The areas and the wiring capacitance are signoff's figures from
``signoff run signoff/ctia.toml`` at commit 7e3e531 (the run of ``make
datasheet``), where both cells passed drc, lvs, pex and the LEF check, and
the OTA passed ``make check-layout`` (three closed rings, a dummy at both
ends of every matched row, and the pair's centroids 0.0 nm apart). The bias
cell has no area budget.

The stretch rows ota_width and ota_height of ``signoff/ctia.toml`` hold the
OTA to at most 30 x 20 um, so that it fits under the capacitor array
beside the six switches. ota_width is met at 29.58 um. ota_height is missed
at 24.09 um. The heights of the three ring contents are 5.04 um for the
mirror and its cascodes, 7.56 um for the tail and the pair, and 8.82 um for
the PMOS cascodes and the folding sources, and the rings take 2.67 um. The
folding sources set both the width and the height, because their bias
copies fix their count at seven fingers a side and the offset budget fixes
their area at 37.8 um² a side at a length of 3 um.

.. list-table:: Attempts at the OTA's outline
   :header-rows: 1

   * - Layout
     - Width
     - Height
     - Commit
   * - tightened template, folding sources in two rows of 7 + 7
     - 33.42 um
     - 24.93 um
     - 4dfa558
   * - folding sources in three rows of 5 + 5 + 4
     - 28.62 um
     - 27.87 um
     - 428453b
   * - guard rings half a track from their rows
     - 28.14 um
     - 26.61 um
     - not committed alone
   * - folding rows of 6 + 6 + 2, the short row beside the PMOS cascodes
     - 29.58 um
     - 24.09 um
     - dabe523, and 7e3e531 with the long rows started on vdd

A fold length of 2.5 um, tried in the sizing, found no cascode-bias diodes
that bias the cascodes at every corner. The pair in one row of four 3.74 um
fingers a side would save another 0.84 um, but it moves the pair's fingers
far from the 1.5 um of the lookup tables, and it was not tried. Below 20 um
the OTA needs less gate area, which is the offset budget's, or another
current ratio of the bias copies.

LEF views
---------

``make lef`` writes ``build/views/lef/ota_folded_cascode.lef`` and
``build/views/lef/ota_bias.lef`` with Magic's ``lef write`` from the built
GDS (``manhattan/views/lef.tcl``), and the committed copies in ``views/lef``
are held equal to a fresh write by signoff's ``rebuilt`` check. The script
makes the ports of the schematic netlist the LEF pins, with vdd as power and
vss as ground, and fails on a port without a label. It takes the outline
from the GDS itself, because Magic's own box would add its generated wells.
signoff's ``lef`` check judges both views against the layouts.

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
   * - idd_bias_ua
     - the bias cell's own supply current with its 250 nA reference, which
       no row holds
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

To run the bench at the three corners of the specification, on the
extracted netlists and then on the schematic, use:

.. code-block:: sh

   make layouts
   signoff sim signoff/ctia.toml ota_loop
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
printed 2.997 mV and −1.996 mV. The stand-in bias cell draws a set current
beside its 250 nA reference, unequal in the two cases and unequal to the
stand-in OTA's, and idd_bias_ua must read that sum within 1 %. A dead stand-in with a gain of 0.2
everywhere must print gain_db, idd_ua and edge gains of −60 dB, with no
failed measure but ugbw_mhz and pm_deg. A stand-in with its inputs swapped
latches at a rail. It must print a negative gain_db, an offset_mv beyond
100 mV and −60 dB edge gains, and in the same run it printed a gain_db of
−180 dB and an offset_mv of 290 mV. A run without ota_bias must fail. On
the transistor-level schematic, an opened tail and swapped pair inputs
printed gain_db of −98.1 dB and −77.4 dB at tt, with edge gains of −60 dB,
in a ``signoff sim`` run on edited copies of the netlist.

Results after extraction
------------------------

The extracted figures below were printed by ``signoff run
signoff/ctia.toml`` at commit 7e3e531 (the run of ``make datasheet``), and
the schematic figures by ``signoff sim signoff/ctia.toml ota_loop
--schematic`` at the same commit. Every OTA row holds at every corner after
extraction. The OTA's lowest figures are the gain and the edge gain at slow
and the phase margin at fast.

.. list-table:: ota_loop after extraction, with the schematic's figure and the difference
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - slow
     - fast
   * - gain_db
     - at least 55 dB
     - 67.65 (67.65, 0.00)
     - 64.74 (64.74, 0.00)
     - 71.45 (71.43, +0.02)
   * - ugbw_mhz
     - at least 1 MHz
     - 2.674 (2.806, −4.7 %)
     - 2.173 (2.281, −4.7 %)
     - 3.503 (3.688, −5.0 %)
   * - pm_deg
     - at least 60°
     - 66.66 (70.72, −4.1)
     - 68.23 (71.95, −3.7)
     - 64.03 (68.50, −4.5)
   * - idd_ua
     - at most 3 uA
     - 1.1222 (1.1221)
     - 1.1228 (1.1227)
     - 1.1168 (1.1167)
   * - idd_bias_ua
     - none
     - 1.3010 (1.3010)
     - 1.2855 (1.2855)
     - 1.3235 (1.3235)
   * - gain_low_edge_db
     - at least 50 dB (ota_edge_gain)
     - 63.88 (63.88)
     - 56.14 (56.14)
     - 68.32 (68.31)
   * - gain_high_edge_db
     - at least 50 dB (ota_edge_gain)
     - 65.58 (65.58)
     - 55.66 (55.67)
     - 70.73 (70.73)
   * - gain_edge_db
     - at least 50 dB (ota_edge_gain)
     - 63.88 (63.88)
     - 55.66 (55.67)
     - 68.32 (68.31)
   * - offset_mv
     - none at the corners (ota_offset judges the samples)
     - −0.140 (−0.140)
     - −0.187 (−0.187)
     - −0.094 (−0.094)

The wiring changes the gain and the edge gains by at most 0.02 dB, the
supply current by at most 0.2 nA and the offset by less than 1 uV. It
lowers the unity-gain frequency by about 5 % and the phase margin by 3.7 to
4.5°, so the phase margin at fast keeps 4.0° over its row. The OTA's supply
current is 1.12 uA, and the shared bias cell draws 1.29 to 1.32 uA with its
reference.

.. list-table:: Wiring capacitance of the OTA's signal nets after extraction
   :header-rows: 1

   * - Net
     - Capacitance
     - Largest parts
   * - x1
     - 26.24 fF
     - to vdd, ``tail`` and vbp (the folding rows and the pair's rails)
   * - x2
     - 28.95 fF
     - the same nets
   * - ``tail``
     - 17.12 fF
     - to x1 and x2
   * - y1
     - 9.67 fF
     - to vss
   * - ``out``
     - 4.93 fF
     - to mirror_z2, vss and vdd

The capacitances were summed from the extracted netlist of that run by
``python -m manhattan.datasheet.wiring build/signoff/ctia/netlists/ota_folded_cascode.spice out x1 x2 y1 tail``,
which adds every capacitor between a net's pieces and another net. Its
total, 130.18 fF, equals signoff's wiring figure of the cell. Against the
0.5 pF load, 4.93 fF on ``out`` is 1 %. The fold nodes carry the largest
share, and the share of each node in the lost phase margin was not broken
down. In the layout of commit dabe523, whose folding rows put the x1 and x2
rails on neighbouring tracks and all six of their dummies on x1 and x2, x1
and x2 coupled by 7.05 fF and the phase margin at fast was 61.9°. Keeping
vdd's rail between them brought it to 62.8° in a trial, and starting the
long rows on vdd, which moves four of the six dummies to vdd, to 64.0°.

The edge gain is the budget that keeps the finite-gain error at the range
ends under half the INL row. It has no row in the specification, so
``signoff/ctia.toml`` adds the binding row ota_edge_gain with a minimum of
50 dB, which signoff judges like the others. The slope falls quickly near
the range ends at the slow corner, where the high edge now binds. A DC
sweep of the same schematics in ``tests/test_ota_estimate.py`` gives
57.89 dB at vref − 0.30 V on the low side at slow, against 56.14 dB at
vref − 0.31 V. The sizing's estimate for the low side at vref − 0.30 V is
58.37 dB. These figures were printed by
``pytest -s tests/test_ota_estimate.py`` at commit 7e3e531, where every
gain lies within 0.61 dB of the sizing's estimate and every foot within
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
below come from the samples of ``signoff run signoff/ctia.toml`` (after
extraction) and of ``signoff sim signoff/ctia.toml ota_loop --schematic``,
both at commit 7e3e531.

.. list-table:: ota_loop over 30 mismatch samples at tt
   :header-rows: 1

   * - Figure
     - After extraction
     - On the schematic
   * - offset_mv
     - −2.47 to 2.10 mV, mean −0.26 mV, σ 1.36 mV
     - −2.72 to 2.49 mV, σ 1.26 mV
   * - offset_mv, mean ± 3σ (ota_offset)
     - −4.34 to 3.81 mV, met
     - −3.67 to 3.86 mV, met
   * - pm_deg
     - 57.6 to 71.3°
     - 66.9 to 74.8°
   * - gain_db
     - 61.5 to 75.6 dB
     - 59.0 to 73.1 dB
   * - gain_edge_db
     - 57.1 to 73.5 dB
     - 56.4 to 73.1 dB

The extracted netlist holds each finger as its own device, so each sample
draws other mismatch than the schematic's, and the two runs are two samples
of 30. Their σ lie 5 % above and 2 % below the sizing's 1.291 mV, within the
13 % that a 30-sample σ scatters. The mean of 30 samples scatters by
σ/√30, about 0.25 mV, and the sizing's aim of 1.3 mV leaves the mean ± 3σ
about 0.6 mV of room under 4.5 mV. The extracted run of commit 428453b, whose
netlist drew other mismatch, gave −4.52 to 3.63 mV (mean −0.44 mV, σ 1.36 mV)
and missed the stretch row by 0.02 mV.

No row judges the other figures over mismatch. The gain and the edge gain
of every sample lie above their rows' limits. The phase margin of one
extracted sample, 57.6°, lies under the 60° of the phase-margin row, which
signoff holds at the corners only. After extraction the samples spread by
σ 3.2° about a mean of 65.8°. The schematic's samples, which draw other
mismatch, start at 66.9°. The miss stays on the pending list.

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
edge. These checks run on the schematic, because the extracted run is
signoff's. The values below were printed by
``pytest -s tests/test_ota_loop.py`` at commit 7e3e531.

.. list-table:: ota_loop at tt against a second calculation
   :header-rows: 1

   * - Figure
     - Bench
     - Second calculation
     - Tolerance
   * - gain_db
     - 67.65 dB
     - 67.64 dB, open-loop AC
     - 0.5 dB
   * - ugbw_mhz
     - 2.806 MHz
     - 2.801 MHz, open-loop AC
     - 5 %
   * - pm_deg
     - 70.71°
     - 70.48°, open-loop AC
     - 2°
   * - gain_low_edge_db
     - 63.88 dB
     - 64.08 dB, open-loop AC with the output at 0.2600 V
     - 0.5 dB
   * - gain_high_edge_db
     - 65.58 dB
     - 65.73 dB, open-loop AC with the output at 0.8797 V
     - 0.5 dB
   * - idd_ua
     - 1.1221 uA
     - 1.1222 uA, the folding sources' currents, and 1.1222 uA, the tail's
       and the mirror's
     - 1 %
   * - idd_bias_ua
     - 1.3010 uA
     - 1.3011 uA, the reference diode's 0.2500 uA and its three PMOS
       copies' 1.0511 uA, and 1.25 uA from the sizing's currents
     - 1 %, and 20 % against the sizing
   * - ugbw_mhz
     - 2.806 MHz
     - 3.286 MHz, the sizing's estimate
     - 20 %
   * - ugbw_mhz
     - 2.806 MHz
     - 2.887 MHz, where the short-circuit Gm over 2πf·(0.5 pF + 47.5 fF)
       crosses 1
     - 5 %

The sizing solves the crossing with the inverting input's gate (49.0 fF) on
the load and with the mirror's pole-zero doublet. Its estimate is 17 % above
the bench, and gm1/(2π·0.5 pF) alone would give 3.822 MHz. The
short-circuit method holds ``out`` by 1 F and reads the OTA's
transconductance Gm(f), which is 10.54 uS at 1 kHz. Divided by
2πf·(0.5 pF + 47.5 fF), where 47.5 fF is the cgg of the input gate at the
operating point, it crosses 1 within 2.9 % of the bench. The difference
between Gm and the sizing's gm1 was not broken down. The bias cell's
current lies 4 % over the sizing's sum, which the test does not break down.

The same test runs .noise on the inductor-closed OTA and gives the
input-referred density for the CTIA's noise work. At 1 MHz and tt it reads
78.7 nV/√Hz. The hand value from the sizing's gm1 and I_1 at tt, with the
noise factor 1 + (I_f + I_b)/I_1 = 2.87 and the shot noise of weak
inversion, is √(2·2q·I_1·2.87)/gm1 = 70.6 nV/√Hz. The test allows 15 %.
The hand value leaves out flicker noise and the cascodes. With flicker
noise, the sizing estimates 70.9 nV/√Hz at 1 MHz. At 1 kHz it estimates
231.4 nV/√Hz, against 231.3 nV/√Hz from .noise
(``pytest -s tests/test_ota_estimate.py`` at commit 7e3e531). The remaining
difference at 1 MHz was not broken down.

Crossings
---------

``make crossings`` runs ota_loop once after extraction at twelve crossings
of the specification's ranges (a supply of 1.2 V ± 5 % and an ambient of
−40 to 85 °C) that the three corners leave out. The crossings are listed in
``signoff/crossings.toml``, except ff_hot_low, which is now a corner of
``signoff/ctia.toml`` and judged in every sign-off run. The run is outside CI. The table was printed by
``signoff sim signoff/crossings.toml ota_loop`` at commit 7e3e531, which is
what ``make crossings`` runs (here within ``make datasheet``).

.. list-table:: ota_loop at the crossings, after extraction
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature
     - gain_db
     - ugbw_mhz
     - pm_deg
     - idd_ua
     - idd_bias_ua
     - gain_edge_db
   * - ss_cold
     - ss, 1.14 V, −40 °C
     - 65.97
     - 3.173
     - 67.5
     - 1.097
     - 1.281
     - 62.72
   * - ff_hot_low
     - ff, 1.14 V, 85 °C
     - 68.04
     - 2.282
     - 65.2
     - 1.137
     - 1.310
     - 56.79
   * - ss_cap_bcs
     - ss, cap bcs, 1.14 V, 85 °C
     - 64.74
     - 2.173
     - 68.2
     - 1.123
     - 1.286
     - 55.66
   * - ff_cap_wcs
     - ff, cap wcs, 1.26 V, −40 °C
     - 71.45
     - 3.503
     - 64.0
     - 1.117
     - 1.324
     - 68.32
   * - sf_cold_low
     - sf, 1.14 V, −40 °C
     - 67.12
     - 3.260
     - 66.8
     - 1.106
     - 1.295
     - 63.84
   * - sf_hot_low
     - sf, 1.14 V, 85 °C
     - 65.66
     - 2.212
     - 67.7
     - 1.130
     - 1.297
     - 56.13
   * - fs_cold_low
     - fs, 1.14 V, −40 °C
     - 69.14
     - 3.361
     - 65.2
     - 1.106
     - 1.296
     - 65.28
   * - fs_hot_low
     - fs, 1.14 V, 85 °C
     - 67.21
     - 2.250
     - 66.1
     - 1.131
     - 1.298
     - 56.44
   * - sf_cold_high
     - sf, 1.26 V, −40 °C
     - 68.23
     - 3.324
     - 66.4
     - 1.109
     - 1.307
     - 64.62
   * - sf_hot_high
     - sf, 1.26 V, 85 °C
     - 66.62
     - 2.253
     - 67.3
     - 1.132
     - 1.306
     - 57.25
   * - fs_cold_high
     - fs, 1.26 V, −40 °C
     - 70.32
     - 3.424
     - 64.9
     - 1.109
     - 1.309
     - 67.07
   * - fs_hot_high
     - fs, 1.26 V, 85 °C
     - 68.23
     - 2.294
     - 65.7
     - 1.133
     - 1.308
     - 59.06

Every crossing meets the four OTA rows of the specification and the
ota_edge_gain row. The lowest edge gain is 55.66 dB, at the slow corner and
at ss_cap_bcs, which equals slow because the OTA holds no capacitor. The
hot crossings follow, from 56.13 dB at sf_hot_low. At 1.14 V the high edge
binds, and at 1.26 V the low edge. The lowest gain (64.74 dB) and
unity-gain frequency (2.173 MHz) are at slow too, the lowest phase margin
(64.0°) at fast and ff_cap_wcs, and the highest supply current (1.137 uA)
at ff_hot_low. ss_cold shows that the NMOS pair takes the 0.57 V common
mode at −40 °C. No crossing needed a change of the sizing, so the two-stage
Miller OTA, the fallback for an edge gain under 50 dB, is not needed. The
schematic run of the same crossings at commit a6673ef, before the layout's
dummies were added, gave edge gains within 0.1 dB of these and phase
margins 4.8 to 5.9° higher.

Planted faults
--------------

The [[fault]] entry ``cascode_l_min_gain`` plants
``tests/faults/cascode_l_min_sizes.patch``, which cuts the length of both
cascodes to 0.13 um in the committed sizes, rebuilds with ``make layouts``
and must fail spec:ota_gain. The sizing itself refuses that length (entry
``cascode_l_min_sizing``, see the Sizing chapter), so this patch changes the
sizes that the netlist reads. In the fault check of
``signoff run signoff/ctia.toml`` at commit 7e3e531, spec:ota_gain caught it
after extraction. The loop gain fell to 34.3 to 37.1 dB at the three
corners, with 34.27 dB at fast.

``tests/faults/tail_via_open.patch`` leaves out the Via2 between the tail's
drain and the Metal3 line of the pair's common source in the OTA generator.
The pair's source then floats, and the supply current cannot show it,
because the folding sources set that current. Two entries plant it. In the
same run, ``tail_via_open_gain`` was caught by spec:ota_gain, with a loop
gain of −96.8 to −73.7 dB at the three corners, and ``tail_via_open_lvs``
by lvs, which found the tail's drain and the pair's source as two nets of
the layout against one of the schematic. Both runs printed every figure,
so neither was a voided run.

What is not done
----------------

- The height budget. ota_height is missed at 24.09 um against 20 um, as the
  Layout section explains, and the CTIA part must place the six switches
  beside an OTA of this size or take a new sizing.
- The phase margin over mismatch. One of 30 extracted samples at tt has
  57.6° (Offset section), and no row judges it.
- Rows over mismatch for every figure but the offset. The 30 samples of the
  ota_offset row print every figure, but only offset_mv is judged over
  them. The offset also reaches the CTIA through its residual row.
