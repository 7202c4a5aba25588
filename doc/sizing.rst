Sizing
======

The sizing turns the specification into device sizes with the gm/ID method.
ngspice sweeps sg13_lv_nmos and sg13_lv_pmos through the kit's models at
every corner of the specification and at the ss/cap_bcs crossing, and draws
mismatch samples of both at tt for their Pelgrom coefficients.
The sizing code reads those tables, picks the widths of the OTA, its bias
cell and the CTIA capacitors, grows the OTA's input pair and folding sources
until its input offset meets its budget, and then estimates at every corner
the figures that the later benches will measure. It stops with an error when an estimate
misses a check. Sizes are never edited by hand. A change of sizes is a change
of the code in ``manhattan/sizing``, followed by a rerun.

Running it
----------

.. code-block:: sh

   make tables          # ngspice sweeps and the Pelgrom fit into build/tables, one thread each, in parallel
   make sizing          # sizes and figures into build/sizing
   make update-sizing   # copies a sizing that passed into sizing/, to be committed

``make sizing`` writes ``build/sizing/ota_folded_cascode.toml`` and
``build/sizing/ctia.toml``. When a check misses, it prints the figures and the
misses and deletes both files. signoff's ``rebuilt`` check holds the committed
copies in ``sizing/`` equal to them, so you must run ``make update-sizing``
and commit both files after any change to the sizing code. The sweeps take
about 5 s on 8 cores, the Pelgrom fit about 50 s and the sizing about 30 s.

Lookup tables
-------------

Each table holds one device type at one corner, for a device 1.5 um wide with
one finger. The columns are ID/W, gm/ID, gds/ID, gmb/ID, cgg/W and VTH.
Voltages are magnitudes, so a PMOS table reads like an NMOS one.

.. list-table:: Table grid
   :header-rows: 1

   * - Axis
     - Values
   * - L
     - 0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.5, 2, 2.5, 3, 4 and 6 um
   * - VGS
     - 0 to 1.2 V in 10 mV steps
   * - VDS
     - 0.05, 0.075, 0.1, 0.125, 0.15, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0 and 1.2 V
   * - VSB
     - 0 and 0.4 V

The VDS grid is dense near saturation, where gds changes fastest, and it
reaches 1.2 V. The input pair, the bias copies and the cascodes at the range
ends sit between 0.7 and 1.0 V. sg13_lv_nmos carries about 30 % more current
at 0.8 V than at 0.3 V, and a grid that stopped at 0.6 V hid that from the
bias currents. Values between grid points are interpolated linearly in VSB,
VDS and VGS, with ID/W on a log scale. A length must lie on the grid. The
input pair's source sits between 0.36 and 0.38 V, close under the second VSB
value of 0.4 V. A pair much larger than the present one would push its source
past the grid, and the sizing then fails instead of extrapolating.

The finger width of 1.5 um lies in the middle of the OTA's fingers. The
kit's ID/W depends on the finger width. For sg13_lv_nmos at L = 2 um in weak
inversion it is 13 % higher at 1.8 um than at 1 um, and 3 % higher at
0.45 um. A table drawn at 1 um put the current of the input pair, with its
1.87 um fingers, 13 % under an ngspice operating point at the same voltages.

Each device type also has a flicker table from .noise runs of one device per
length, at VDS = 0.3 V and VGS from 0.1 to 0.7 V in 50 mV steps. It holds the
gate-referred noise density at 10 Hz, scaled to 1 Hz and multiplied by W·L,
so a device's flicker density is that value over W·L·f. Each corner also has
a cap_cmim table with the area and edge capacitance, solved from an AC run of
two plates of different shapes. The ss/cap_bcs crossing has its own tables.
Its MOS tables equal those of the slow corner, and its capacitors are those
of cap_bcs at 85 °C.

``tests/cases/tables`` holds small typical-corner tables for the unit tests
(L of 1, 2, 3, 4 and 6 um, VGS up to 0.7 V), written by the same command with
``--small``. A test rebuilds them and compares them with the committed
copies.

The OTA
-------

The OTA is a folded cascode with an NMOS input pair, PMOS folding sources and
cascodes, and a wide-swing NMOS cascode mirror. The design picks a gm/ID at
the typical corner and a length for each group. The width follows from ID/W
at that gm/ID, on the 10 nm grid, in fingers of at most 2 um and at least
0.3 um (the MOS template's contact). The offset budget (see Offset below)
then widens the input pair beyond that width. The input pair has an even
finger count for its common-centroid row.

.. list-table:: OTA devices (sizing/ota_folded_cascode.toml)
   :header-rows: 1

   * - Group
     - Device
     - Nominal ID
     - gm/ID at tt
     - W (fingers × width)
     - L
   * - pair
     - sg13_lv_nmos
     - 0.375 uA each
     - 22 (31 as drawn)
     - 8 × 1.87 um
     - 2 um
   * - tail
     - sg13_lv_nmos
     - 0.75 uA
     - 12 (15 as drawn)
     - 3 × 0.3 um
     - 2 um
   * - fold
     - sg13_lv_pmos
     - 0.583 uA each
     - 22
     - 7 × 1.8 um
     - 3 um
   * - casp
     - sg13_lv_pmos
     - 0.208 uA each
     - 24
     - 2 × 1.18 um
     - 1 um
   * - casn
     - sg13_lv_nmos
     - 0.208 uA each
     - 24
     - 2 × 0.66 um
     - 2 um
   * - mirror
     - sg13_lv_nmos
     - 0.208 uA each
     - 16
     - 1 × 0.84 um
     - 6 um

The tail and each folding source carry 3 and 7/3 times the 250 nA
reference. Every bias copy uses the finger width of the device it copies, so
that its ratio is a count of equal fingers. The kit's ID/W changes with the
finger width (see the list of what the estimates leave out), and a ratio of
unequal widths copies that error. The tail's copy in the bias cell, one
finger at 250 nA, would be narrower than the finger minimum at a gm/ID of 12.
The tail is therefore three minimum fingers, twice as wide as its gm/ID
target asks, and it runs at a gm/ID of about 15 at tt.

The folding sources sit at about 0.1 V of VSD, against the 0.38 V of their
reference diode, and carry about 6 % less than their nominal copy. The
output branches therefore carry 0.15 to 0.18 uA, not the nominal 0.208 uA,
which the figures below include. The architecture ("manhattan-opamp-cells
architecture", section The folded-cascode OTA) starts from I_1 = 0.4 uA,
I_b = 0.2 uA and I_f = 0.6 uA. This split keeps gm1/I_b and the noise factor
1 + (I_f + I_b)/I_1 near those values, and it lets each bias copy be a count
of equal fingers.

The NMOS devices limit the gain. At the slow corner sg13_lv_nmos has a gds/ID
near 0.7 /V even at L = 2 to 4 um, while sg13_lv_pmos at 1 um is below
0.1 /V. The NMOS cascode and mirror are therefore 2 um and 6 um long, and all
cascodes run deep in weak inversion (gm/ID of 24). The folding sources and
the mirror are long (3 um and 6 um) so that they reach the gate area of the
offset budget at a low gm. A 6 um mirror at its gm/ID width has 5 um² of
gate, which keeps its pole near 8 MHz at tt.

The bias cell
-------------

ota_bias makes the four bias voltages from one reference current of 250 nA,
which is drawn out of the vbp node. The reference diode is PMOS, and PMOS
copies feed the NMOS diodes. A copy sits at a VDS far from its diode's, and
the PMOS devices carry nearly the same current at both, while the NMOS
devices do not.

.. list-table:: Bias devices (sizing/ota_folded_cascode.toml)
   :header-rows: 1

   * - Device
     - Role
     - Nominal ID
     - W (fingers × width)
     - L
   * - bp
     - reference diode, gives vbp (3 fingers of a folding source)
     - 0.25 uA
     - 3 × 1.8 um
     - 3 um
   * - source_bn
     - PMOS source at vbp that feeds bn
     - 0.25 uA
     - 3 × 1.8 um
     - 3 um
   * - bn
     - NMOS diode, gives vbn (1 finger of the tail)
     - 0.25 uA
     - 1 × 0.3 um
     - 2 um
   * - sink
     - NMOS sink at vbn that feeds cp
     - 0.25 uA
     - 1 × 0.3 um
     - 2 um
   * - cp
     - PMOS cascode-bias diode, gives vcp
     - 0.25 uA
     - 1 × 1.4 um
     - 4 um
   * - source_cn
     - PMOS source at vbp that feeds cn
     - 0.5 uA
     - 6 × 1.8 um
     - 3 um
   * - cn
     - NMOS cascode-bias diode, gives vcn
     - 0.5 uA
     - 1 × 0.45 um
     - 4 um

The cascode-bias diodes set the voltage left under each cascode (its foot),
which is the VDS of the folding source or of the mirror device. The headroom
at the slow corner is 0.27 V for each two-device stack at the range ends, so
the foot decides how the stack shares it. The sizing searches the two diode
widths, first on a coarse grid and then in 0.05 um steps, for the highest
lowest edge gain over the three corners. It keeps only widths that pass the
mirror's input-cascode check below at every corner. The vcn branch carries
twice the reference, which gains about 0.6 dB of edge gain at the slow corner
over a diode at the reference alone.

The bias cell draws about 1.1 uA from vdd besides the reference. It is
shared by a row of pixels and is not part of the OTA's supply current.

Offset
------

The OTA's input offset reaches the CTIA's output unchanged, because the reset
leaves ``in`` and ``out`` at vref + Vos. The sizing therefore holds σ(Vos) at
tt to at most 1.5 mV, and it aims at 1.3 mV, because a 30-sample σ scatters
by about 13 % and the ota_offset row takes the mean as well as 3σ.

**Pelgrom coefficients.** ``python -m manhattan.sizing.mismatch`` (run by
``make tables``) draws 200 instances of each of ten sizes, W·L from 0.25 to
40 um², of each device type in the kit's ``mos_tt_mismatch`` section, with a
fixed seed for each type. Every instance gets its own draw of the kit's
delvto, factuo, W and L. The fit reads VTH from each instance's operating
point near threshold at |VDS| = 0.6 V, and the current factor from its drain
current at |VGS| = 1.2 V and |VDS| = 0.05 V with the VTH part removed through
its own gm/ID. It fits σ = A/√(W·L) through the origin and writes
``build/tables/tt_pelgrom.txt``. A small set drawn with ``--small`` is
committed in ``tests/cases/tables``.

.. list-table:: Pelgrom coefficients at tt (make tables, one device)
   :header-rows: 1

   * - Type
     - A_VT
     - A_β
     - Kit's delvto_mm and factuo_mm
   * - sg13_lv_nmos
     - 3.954 mV·um
     - 0.632 %·um
     - 3.9 mV and 0.5 %
   * - sg13_lv_pmos
     - 2.141 mV·um
     - 0.499 %·um
     - 2.2 mV and 0.33 %

A_β lies above the kit's factuo_mm, because the absolute spreads of W and L
(4 nm and 2 nm) add a part that does not scale with area. They make up
about half of the current factor's variance at the fitted sizes. A fit
through the origin is led by the small sizes, so it understates σ(β) of a
device wider than about 5 um. The current factor adds little to σ(Vos) in
weak inversion, where ID/gm is about 35 mV.

**Model.** Each device of the pair, the folding sources and the mirror moves
its drain current by gm·ΔVTH and by ID·Δβ/β. The pair's gm refers both to
the input, and both devices of each group count, so each group's part is
√2·√((gm·σVT)² + (ID·σβ)²)/gm1. The cascodes are left out, because the
resistance under each divides their mismatch by their intrinsic gain, and
the tail moves both sides alike.

**Search.** The sizing first sizes every group from its gm/ID target. It
then grows the pair and the folding sources, in rounds, to the least total
gate area that brings the parts to the aim. Each grown group gets an area in
proportion to its part times the root of its present area. A group whose
share falls under its gm/ID size keeps that size. Each round sizes the OTA
anew, because the pair's gm, and so every part, rises with its area. An area
grows at most fourfold a round, and the search ends within 3 % under the aim.
The mirror is not grown, because its gate capacitance sets the mirror pole
near the unity-gain frequency. Grown with the others at L = 8 um it left
ota_loop 63.1° of phase margin at the fast corner, against 69.9° now.

.. list-table:: σ(Vos) at tt and the gate area of each side (sizing/ota_folded_cascode.toml, section offset)
   :header-rows: 1

   * - Group
     - Part of σ(Vos)
     - Gate area
     - Gate area before the offset budget
   * - pair
     - 1.024 mV
     - 29.92 um²
     - 3.00 um² (2 × 0.75 um / 2 um)
   * - folding sources
     - 0.506 mV
     - 37.80 um²
     - 4.34 um² (7 × 0.62 um / 1 um)
   * - mirror
     - 0.602 mV
     - 5.04 um²
     - 2.28 um² (1 × 0.57 um / 4 um)
   * - total
     - 1.291 mV
     - 72.76 um² a side
     - 9.62 um² a side

The pair is the only group that the search widened. The folding sources at
3 um reach 37.8 um² at their gm/ID width, more than their share needs, so
the pair takes the rest of the aim. The pair's gm/ID rose from 22 to 31 at
tt, which raised gm1 from 8.4 to 12.0 uS and lowered the other two parts.
The gate area of the three groups grew by 63 um² a side, and the pair's
input capacitance from 11 to 49 fF. The OTA draws the pair in two rows of
8 fingers and the folding sources in rows of 6, 6 and 2 fingers (OTA
chapter, Layout).

Before this budget, 300 samples of ota_loop (``signoff sim signoff/ctia.toml
ota_loop --schematic --samples 300 --corner tt``, on the sizes of commit
01ca44c with the bench's offset print added) gave σ(Vos) = 3.88 mV.

Capacitors
----------

Each integration capacitor is 4 cap_cmim units of 4.30 × 7.66 um, 201.46 fF
at tt. The units stand in four columns of two rows, 0.6 um apart, inside a
ring of dummies, and the active units take 19.00 × 15.92 um
(``array_width_um`` and ``array_height_um``). The drawn cap_array_ctia is
31.76 × 32.00 um, because its dummies, the two capacitors' bottom plates and
the shield between them need wider gaps (Primitives chapter). Two long rows
spend less on the spaces between units than four short rows of
4.63 × 3.53 um did, so the narrower columns give back the 1.6 um that the
shield adds across them. The unit count is the 200 fF target rounded to an
even count at the typical corner, and the sizing fails if it does not fill
the array's 8 inner units.

Switches
--------

The CTIA's switches are sized from their own ngspice runs, because their
sources reach 0.87 V and the tables stop at a VSB of 0.4 V. ``make tables``
runs each candidate transmission gate at tt, slow and fast for its
on-resistance and its charge injection into 200 fF, and the select switch at
ff, 85 °C and 1.14 V for its leakage. The sizing picks the smallest candidate
whose on-resistance keeps the loop's switch pole five times above the
crossover, and fails when none does. The select switches' PMOS fingers are
0.3 um wide in every candidate, which shrinks the charge that a held plate
loses through its PMOS dummy and the switch. The injection and plate-capacitance
budgets do not stop the sizing. A size that goes over one is written into
the ``[budget]`` table of ``sizing/ctia.toml``, and a test requires a row for
each entry in ``signoff/pending``. The CTIA chapter gives the runs, the
chosen sizes and the figures that decided them.

Figures at each corner
----------------------

The figures below are those that ``make update-sizing`` wrote into
``sizing/`` from tables built by ``make tables``. They are estimates. The
ota_loop, ctia_transfer and ctia_noise benches measure the real figures.

.. list-table:: OTA estimates (sizing/ota_folded_cascode.toml)
   :header-rows: 1

   * - Corner
     - DC gain
     - Gain at vref − 0.3 V
     - Gain at vref + 0.3 V
     - Unity gain in unity feedback into 0.5 pF
     - Phase margin
     - Supply current
     - Input noise, white and at 1 kHz
   * - tt
     - 67.6 dB
     - 64.5 dB
     - 66.0 dB
     - 3.29 MHz
     - 77.0°
     - 1.12 uA
     - 70.6 and 231 nV/√Hz
   * - slow
     - 64.6 dB
     - 58.4 dB
     - 57.5 dB
     - 2.75 MHz
     - 77.4°
     - 1.12 uA
     - 84.6 and 271 nV/√Hz
   * - fast
     - 70.9 dB
     - 68.3 dB
     - 70.3 dB
     - 4.15 MHz
     - 75.9°
     - 1.11 uA
     - 55.0 and 186 nV/√Hz
   * - slow_cap_bcs
     - 64.6 dB
     - 58.4 dB
     - 57.5 dB
     - 2.75 MHz
     - 77.4°
     - 1.12 uA
     - 84.6 and 271 nV/√Hz

.. list-table:: CTIA estimates (sizing/ctia.toml)
   :header-rows: 1

   * - Corner
     - C1 = C2
     - Full scale
     - Feedback factor
     - Finite-gain error at the ends
     - Noise (kT/C terms, OTA white, OTA flicker, total)
     - Dynamic range
   * - tt
     - 201.5 fF
     - 6.04 nA
     - 0.575
     - 0.3 mV
     - 248, 211, 33, 328 uV
     - 65.3 dB
   * - slow
     - 221.3 fF
     - 6.64 nA
     - 0.598
     - 0.7 mV
     - 259, 226, 37, 346 uV
     - 64.8 dB
   * - fast
     - 181.7 fF
     - 5.45 nA
     - 0.546
     - 0.2 mV
     - 231, 191, 29, 301 uV
     - 66.0 dB
   * - slow_cap_bcs
     - 181.7 fF
     - 5.45 nA
     - 0.550
     - 0.7 mV
     - 286, 237, 40, 373 uV
     - 64.1 dB

The lowest edge gain is 57.5 dB, at the slow corner and at the ss/cap_bcs
crossing, which share their MOS tables. The lowest dynamic range is 64.1 dB,
at the crossing, where the smaller capacitor raises kT/C. The larger input
pair lowers the feedback factor from about 0.64 to 0.57 at tt, but its
higher gm and larger gate area lower the OTA's white and flicker noise more.

How the estimates are made
--------------------------

The sizing solves the bias cell and the OTA at each corner and output
voltage. Each diode's VGS comes from its current, each copy's current from
its VGS and its own VDS, and the tail, folding and branch currents, the
pair's source and the two feet are iterated together. The gain is gm of an
input device times the output resistance. The upper half is the PMOS cascode
over the folding source and the input device's drain, the lower half the
NMOS cascode over the mirror device. Each resistance uses gm, gmb and gds at
the device's own VDS and VSB.

The unity-gain frequency is that of unity feedback, where the output drives
the 0.5 pF load and the gate of the inverting input. It is solved from
|Gm(f)| = 2πf·(0.5 pF + C_in), where C_in is the input device's gate
capacitance and Gm(f) = gm1·(1 + jf/2f_m)/(1 + jf/f_m) carries the mirror's
doublet, because the mirror side of the signal current falls away above the
mirror pole f_m. The phase margin counts the folding node (cascode gm + gmb
over its gate capacitance) and the mirror (mirror gm over twice its gate
capacitance, with the zero at twice the pole), at that frequency. The
simpler gm1/(2π·0.5 pF) read 35 % over ota_loop once the pair's gate
reached 49 fF and the mirror pole came down to 8 MHz.

The white noise follows the weak-inversion budget of the architecture
(section Signal range and budgets). The input devices, the folding sources
and the mirror devices carry the shot noise 2qI, so the folding sources and
the mirror multiply the pair's noise power by 1 + (I_f + I_b)/I_1. The flicker
noise of the same devices is read from the flicker tables at each device's
VGS and referred to the input through its gm. The cascodes are left out,
because the resistance under each divides its noise by its intrinsic gain.
The tail and the bias cell are left out too, because they move both halves
alike and the mirror cancels that. The OTA's noise is integrated over the
closed-loop bandwidth of the CTIA, with the feedback factor
C/(C + C_pd + C_in) and the load 0.5 pF plus C in series with C_pd + C_in,
and the flicker part from 1 kHz up, as in the architecture's .noise run.
Three kT/C terms at the corner's temperature and capacitance are added. The
dynamic range is 20·log10(0.6 V / total).

The architecture's design value for the output noise is 400 uV. Every
corner and the ss/cap_bcs crossing stay under it, the crossing with 373 uV.
The ctia_dynamic_range row of 60 dB holds there with 4.1 dB to spare.

.. list-table:: Checks that stop the sizing
   :header-rows: 1

   * - Check
     - Limit
   * - gain at vref − 0.3 V and at vref + 0.3 V
     - at least 50 dB at every corner and at the crossing
   * - DC gain, unity-gain frequency, phase margin, supply current
     - the ota_gain, ota_ugbw, ota_phase_margin and ota_supply_current rows
   * - dynamic range
     - the ctia_dynamic_range row
   * - finite-gain error at the range ends, 0.3 V/(A·β)
     - half the error that the ctia_inl row allows over 0.6 V (1.5 mV)
   * - VDS of the mirror's input cascode
     - at least 4 U_T, so that the wide-swing mirror copies its current
   * - σ(Vos) at tt
     - at most 1.5 mV, the OTA's offset budget
   * - bias
     - each cascode's foot lies between 0 and 0.4 V, each cascode keeps at
       least 50 mV of VDS, and the folding sources carry more than the input
       devices

What the estimates leave out
----------------------------

- Drain junction capacitance is not in the pole estimates, because the
  tables hold cgg only.
- The OTA noise frozen on the photodiode capacitance at each switch opening
  is not in the budget. ctia_noise measures it.
- The table's ID/W is that of a 1.5 um finger, and the kit's ID/W moves
  with the finger width (see Lookup tables). That moves a device's VGS at
  its current by a few mV. The copy ratios are not affected, because they
  are counts of equal fingers. The OTA's fingers run from 0.3 um (the tail)
  to 1.87 um (the pair).
- Mismatch is estimated for the OTA's offset at tt only. Its effect on the
  gain, the phase margin and the edge gain is not estimated. 30 samples of
  ota_loop at tt put the phase margin between 63.7° and 76.2° (OTA
  chapter).
- The switches are not sized here. Their source reaches 0.87 V above their
  body, beyond the tables' 0.4 V of VSB, so the CTIA part sizes them with its
  own runs.

Checks against a second calculation
-----------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Test
   * - gm/ID in deep weak inversion
     - 1/(n·U_T), with n from the table's subthreshold slope, within 10 %
     - tests/test_lookup.py
   * - gm and ID of the sized input device at tt
     - an ngspice operating point at the same voltages, within 10 %
     - tests/test_sizing.py
   * - foot and output resistance of the lower half at tt
     - an ngspice run of the NMOS cascode, mirror device and vcn diode
     - tests/test_sizing.py
   * - gains at vref and at the range ends, branch currents, feet and supply
       current at tt, slow and fast
     - a DC sweep of the ota_folded_cascode and ota_bias schematics in
       ngspice, within 1 dB, 3 % and 10 mV
     - tests/test_ota_estimate.py
   * - input noise density at 1 kHz and 1 MHz at tt
     - a .noise run of the same OTA, within 15 %
     - tests/test_ota_estimate.py
   * - white noise, kT/C and dynamic range at tt
     - the same formulas by hand in the test
     - tests/test_sizing.py
   * - every typical-corner figure, σ(Vos) and its parts
     - a fresh evaluation from the committed small tables
     - tests/test_sizing.py
   * - A_VT of both device types
     - a hand reading of the ΔVTH spread of 100 pairs at W = L = 2 um, and the
       kit's delvto_mm, within 20 %
     - tests/test_mismatch.py
   * - the spread of gate areas
     - the least-area shares worked by hand, for two groups in both orders,
       with a group held at its floor and with a group that is not grown
     - tests/test_sizing.py
   * - σ(Vos) and each group's part at tt
     - 60 OTA copies in unity feedback at tt in one ngspice run of the kit's
       mismatch section, with all three groups or one group drawing
       mismatch, within 30 %, and the copies' mean ± 3σ within the
       ota_offset row's 4.5 mV
     - tests/test_offset.py

Runs at commit a6673ef printed the figures below. The sizing's estimates lie
above both Monte Carlo runs, by 27 % against the 60 copies and by 25 % against
the 30 samples of the ota_offset row, mostly through the pair, whose part
was not broken down further.

.. list-table:: Second calculations at commit a6673ef
   :header-rows: 1

   * - Figure
     - Sizing
     - Second calculation
     - Run
   * - ID and gm of the input device at its tt voltages
     - 0.391 uA, 12.01 uS
     - 0.415 uA, 12.76 uS
     - ``pytest -s tests/test_sizing.py``
   * - A_VT, sg13_lv_nmos and sg13_lv_pmos
     - 4.062 and 2.034 mV·um (small set)
     - 3.949 and 2.231 mV·um from 100 pairs, kit 3.9 and 2.2 mV·um
     - ``pytest -s tests/test_mismatch.py``
   * - σ(Vos) at tt
     - 1.291 mV
     - 1.015 mV over 60 copies, mean −0.03 mV
     - ``pytest -s tests/test_offset.py``
   * - parts of the pair, the folding sources and the mirror
     - 1.024, 0.506 and 0.602 mV
     - 0.871, 0.489 and 0.634 mV over 60 copies
     - ``pytest -s tests/test_offset.py``
   * - σ(Vos) at tt
     - 1.291 mV
     - 1.03 mV over 30 samples, ota_offset from −3.40 to +2.79 mV
     - ``signoff sim signoff/ctia.toml ota_loop --schematic``
   * - gains at vref and at the range ends, tt, slow and fast
     - 64.6 to 70.9 dB
     - within 0.63 dB
     - ``pytest -s tests/test_ota_estimate.py``
   * - feet at tt, slow and fast
     - 92.6 to 161.3 mV
     - within 4.0 mV
     - ``pytest -s tests/test_ota_estimate.py``
   * - input noise at tt, 1 kHz and 1 MHz
     - 231.4 and 70.9 nV/√Hz
     - 231.3 and 78.7 nV/√Hz
     - ``pytest -s tests/test_ota_estimate.py``

Planted fault
-------------

``tests/faults/cascode_l_min.patch`` cuts the length of both cascodes to
0.13 um. signoff plants it in a copy of the project and runs ``make sizing``,
which must fail and print that no pair of cascode-bias diodes biases the
cascodes. A short NMOS cascode needs more VGS than a 4 um diode can give, so
its foot falls below zero. A second entry, ``cascode_l_min_gain``, puts the
same lengths into the committed sizes and must fail spec:ota_gain (see the
OTA chapter).

``tests/faults/offset_area_unspent.patch`` empties the list of groups that
the offset search may grow, so the pair keeps its gm/ID size. ``make sizing``
must then fail and print that no gate area brings σ(Vos) to the aim. In
``signoff run signoff/ctia.toml`` at commit dbdb695 it exited with 2 and
printed that message.
