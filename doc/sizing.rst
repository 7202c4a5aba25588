Sizing
======

The sizing turns the specification into device sizes with the gm/ID method.
ngspice sweeps sg13_lv_nmos and sg13_lv_pmos through the kit's models at
every corner of the specification and at the ss/cap_bcs crossing.
The sizing code reads those tables, picks the widths of the OTA, its bias
cell and the CTIA capacitors, and then estimates at every corner the figures
that the later benches will measure. It stops with an error when an estimate
misses a check. Sizes are never edited by hand. A change of sizes is a change
of the code in ``manhattan/sizing``, followed by a rerun.

Running it
----------

.. code-block:: sh

   make tables          # ngspice sweeps into build/tables, one thread each, in parallel
   make sizing          # sizes and figures into build/sizing
   make update-sizing   # copies a sizing that passed into sizing/, to be committed

``make sizing`` writes ``build/sizing/ota_folded_cascode.toml`` and
``build/sizing/ctia.toml``. When a check misses, it prints the figures and the
misses and deletes both files. signoff's ``rebuilt`` check holds the committed
copies in ``sizing/`` equal to them, so you must run ``make update-sizing``
and commit both files after any change to the sizing code. The tables take
about 5 s on 8 cores and the sizing about 30 s.

Lookup tables
-------------

Each table holds one device type at one corner, for a device 1 um wide with
one finger. The columns are ID/W, gm/ID, gds/ID, gmb/ID, cgg/W and VTH.
Voltages are magnitudes, so a PMOS table reads like an NMOS one.

.. list-table:: Table grid
   :header-rows: 1

   * - Axis
     - Values
   * - L
     - 0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.5, 2, 2.5, 3 and 4 um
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
input pair's source sits near 0.29 V, which is why the second VSB value is
0.4 V.

Each device type also has a flicker table from .noise runs of one device per
length, at VDS = 0.3 V and VGS from 0.1 to 0.7 V in 50 mV steps. It holds the
gate-referred noise density at 10 Hz, scaled to 1 Hz and multiplied by W·L,
so a device's flicker density is that value over W·L·f. Each corner also has
a cap_cmim table with the area and edge capacitance, solved from an AC run of
two plates of different shapes. The ss/cap_bcs crossing has its own tables.
Its MOS tables equal those of the slow corner, and its capacitors are those
of cap_bcs at 85 °C.

``tests/cases/tables`` holds small typical-corner tables for the unit tests
(L of 1, 2 and 4 um, VGS up to 0.7 V), written by the same command with
``--small``. A test rebuilds them and compares them with the committed
copies.

The OTA
-------

The OTA is a folded cascode with an NMOS input pair, PMOS folding sources and
cascodes, and a wide-swing NMOS cascode mirror. The design picks a gm/ID at
the typical corner and a length for each group. The width follows from ID/W
at that gm/ID, on the 10 nm grid, in fingers of at most 2 um and at least
0.3 um (the MOS template's contact). The input pair has an even finger count
for its common-centroid row.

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
     - 22
     - 2 × 0.75 um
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
     - 7 × 0.62 um
     - 1 um
   * - casp
     - sg13_lv_pmos
     - 0.208 uA each
     - 24
     - 2 × 1.14 um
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
     - 1 × 0.57 um
     - 4 um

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
0.1 /V. The NMOS cascode and mirror are therefore 2 um and 4 um long, and all
cascodes run deep in weak inversion (gm/ID of 24).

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
     - 3 × 0.62 um
     - 1 um
   * - source_bn
     - PMOS source at vbp that feeds bn
     - 0.25 uA
     - 3 × 0.62 um
     - 1 um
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
     - 1 × 1.35 um
     - 4 um
   * - source_cn
     - PMOS source at vbp that feeds cn
     - 0.5 uA
     - 6 × 0.62 um
     - 1 um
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

Capacitors
----------

Each integration capacitor is 8 cap_cmim units of 4.63 × 3.53 um. The units
are spaced by 0.6 um in a 6 × 6 array whose outer ring is dummies, so the
array is 30.78 × 24.18 um. The unit count is the 200 fF target rounded to an
even count at the typical corner, and the sizing fails if it does not fill
the array's 16 inner units.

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
     - Unity gain into 0.5 pF
     - Phase margin
     - Supply current
     - Input noise, white and at 1 kHz
   * - tt
     - 65.1 dB
     - 62.0 dB
     - 63.6 dB
     - 2.68 MHz
     - 83.9°
     - 1.10 uA
     - 99.5 and 836 nV/√Hz
   * - slow
     - 61.5 dB
     - 55.0 dB
     - 54.7 dB
     - 2.20 MHz
     - 84.4°
     - 1.10 uA
     - 121.9 and 1002 nV/√Hz
   * - fast
     - 69.4 dB
     - 67.0 dB
     - 68.5 dB
     - 3.48 MHz
     - 82.9°
     - 1.09 uA
     - 76.3 and 656 nV/√Hz
   * - slow_cap_bcs
     - 61.5 dB
     - 55.0 dB
     - 54.7 dB
     - 2.20 MHz
     - 84.4°
     - 1.10 uA
     - 121.9 and 1002 nV/√Hz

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
     - 201.4 fF
     - 6.04 nA
     - 0.645
     - 0.4 mV
     - 249, 238, 110, 361 uV
     - 64.4 dB
   * - slow
     - 221.0 fF
     - 6.63 nA
     - 0.666
     - 0.8 mV
     - 259, 259, 126, 387 uV
     - 63.8 dB
   * - fast
     - 181.7 fF
     - 5.45 nA
     - 0.619
     - 0.2 mV
     - 231, 212, 91, 327 uV
     - 65.3 dB
   * - slow_cap_bcs
     - 181.8 fF
     - 5.45 nA
     - 0.621
     - 0.9 mV
     - 286, 269, 135, 415 uV
     - 63.2 dB

The lowest edge gain is 54.7 dB, at the slow corner and at the ss/cap_bcs
crossing, which share their MOS tables. The lowest dynamic range is 63.2 dB,
at the crossing, where the smaller capacitor raises kT/C.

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

The unity-gain frequency is gm/(2π·0.5 pF). The phase margin counts the
folding node (cascode gm + gmb over its gate capacitance) and the mirror
(mirror gm over twice its gate capacitance, with the zero at twice the
pole).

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

The architecture's design value for the output noise is 400 uV. The
ss/cap_bcs crossing exceeds it with 415 uV, mainly because of the flicker
noise that the architecture's budget leaves out. The ctia_dynamic_range row
of 60 dB still holds there with 3.2 dB to spare.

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
- The table's ID/W is that of a 1 um finger. At 0.3 um, sg13_lv_nmos
  carries 13 % more per width at tt and 41 % more at ff and −40 °C (L = 2 um,
  VGS = VDS = 0.3 V). That moves a narrow device's VGS at its current by a few mV. The
  copy ratios are not affected, because they are counts of equal fingers.
  The tail, its copies and the mirror have 0.3 to 0.57 um fingers.
- Mismatch is not estimated. The ctia_residual row and its 30 samples judge
  it.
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
   * - every typical-corner figure
     - a fresh evaluation from the committed small tables
     - tests/test_sizing.py

A run of ``pytest -s tests/test_ota_estimate.py`` at commit e3f3a2c, on the
schematics with their end dummies, printed agreement within 0.31 dB in gain,
1.7 % in current and 4.5 mV in the
feet at all three corners, and within 2 % at 1 kHz and 8 % at 1 MHz for the
noise.

Planted fault
-------------

``tests/faults/cascode_l_min.patch`` cuts the length of both cascodes to
0.13 um. signoff plants it in a copy of the project and runs ``make sizing``,
which must fail and print that no pair of cascode-bias diodes biases the
cascodes. A short NMOS cascode needs more VGS than a 4 um diode can give, so
its foot falls below zero. A second entry, ``cascode_l_min_gain``, puts the
same lengths into the committed sizes and must fail spec:ota_gain (see the
OTA chapter).
