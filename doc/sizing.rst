Sizing
======

The sizing turns the specification into device sizes with the gm/ID method.
ngspice sweeps sg13_lv_nmos and sg13_lv_pmos through the kit's models at
every corner of ``signoff/ctia.limits.toml`` and at the ss/cap_bcs crossing.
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
   make update-sizing   # the same into sizing/, to be committed

``make sizing`` writes ``build/sizing/ota_folded_cascode.toml`` and
``build/sizing/ctia.toml``. signoff's ``rebuilt`` check holds the committed
copies in ``sizing/`` equal to them, so you must run ``make update-sizing``
and commit both files after any change to the sizing code. The tables take
about 3 s on 8 cores and the sizing about 10 s.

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
     - 0.05, 0.075, 0.1, 0.125, 0.15, 0.2, 0.3, 0.45 and 0.6 V
   * - VSB
     - 0 and 0.4 V

The VDS grid is dense near saturation, where gds changes fastest. Values
between grid points are interpolated linearly in VSB, VDS and VGS, with ID/W
on a log scale. A length must lie on the grid. A VDS above 0.6 V is read at
0.6 V. That overstates gds, so the gain estimates err low. The input pair's
source sits near 0.29 V, which is why the second VSB value is 0.4 V.

Each corner also has a cap_cmim table with the area and edge capacitance,
solved from an AC run of two plates of different shapes. The ss/cap_bcs
crossing has its own tables. Its MOS tables equal those of the slow corner,
and its capacitors are those of cap_bcs at 85 °C.

``tests/cases/tables`` holds a small typical-corner table for the unit tests
(L of 1, 2 and 4 um, VGS up to 0.7 V), written by the same command with
``--small``. A test rebuilds it and compares it with the committed copy.

The OTA
-------

The OTA is a folded cascode with an NMOS input pair, PMOS folding sources and
cascodes, and a wide-swing NMOS cascode mirror. The design picks a gm/ID at
the typical corner and a length for each group. The width follows from ID/W
at that gm/ID, on the 10 nm grid, in fingers of at most 2 um and at least
0.3 um (the MOS template's contact). Matched groups have an even finger
count.

.. list-table:: OTA devices (sizing/ota_folded_cascode.toml)
   :header-rows: 1

   * - Group
     - Device
     - ID
     - gm/ID at tt
     - W (fingers × width)
     - L
   * - pair
     - sg13_lv_nmos
     - 0.4 uA each
     - 22
     - 2 × 0.8 um
     - 2 um
   * - tail
     - sg13_lv_nmos
     - 0.8 uA
     - 12 or less
     - 1 × 0.96 um
     - 2 um
   * - fold
     - sg13_lv_pmos
     - 0.6 uA each
     - 22
     - 4 × 1.11 um
     - 1 um
   * - casp
     - sg13_lv_pmos
     - 0.2 uA each
     - 24
     - 2 × 1.1 um
     - 1 um
   * - casn
     - sg13_lv_nmos
     - 0.2 uA each
     - 24
     - 2 × 0.64 um
     - 2 um
   * - mirror
     - sg13_lv_nmos
     - 0.2 uA each
     - 16 or less
     - 2 × 0.3 um
     - 4 um

The tail is widened from its gm/ID of 12 to 0.96 um, so that its copy in the
bias cell, at 250 nA, is not narrower than 0.3 um. The mirror reaches the
0.3 um finger minimum before its gm/ID of 16. Both therefore run at a lower
gm/ID than picked, which the corner figures include.

The NMOS devices limit the gain. At the slow corner sg13_lv_nmos has a gds/ID
near 0.7 /V even at L = 2 to 4 um, while sg13_lv_pmos at 1 um is below
0.1 /V. The NMOS cascode and mirror are therefore 2 um and 4 um long, and all
cascodes run deep in weak inversion (gm/ID of 24).

The bias cell
-------------

ota_bias makes the four bias voltages from one reference current of 250 nA
that enters the vbn node. Every device is a scaled copy of the device it
biases or a long diode of the same type, so the voltages follow process and
temperature.

.. list-table:: Bias devices (sizing/ota_folded_cascode.toml)
   :header-rows: 1

   * - Device
     - Role
     - ID
     - W (fingers × width)
     - L
   * - bn
     - diode from the reference, gives vbn (copy of the tail)
     - 0.25 uA
     - 1 × 0.3 um
     - 2 um
   * - sink
     - NMOS sink at vbn, one for the vbp and one for the vcp branch
     - 0.25 uA
     - 1 × 0.3 um
     - 2 um
   * - bp
     - PMOS diode, gives vbp (copy of a folding source)
     - 0.25 uA
     - 1 × 1.85 um
     - 1 um
   * - cp
     - PMOS cascode-bias diode, gives vcp
     - 0.25 uA
     - 1 × 0.9 um
     - 4 um
   * - source
     - PMOS source at vbp that feeds the vcn branch
     - 0.5 uA
     - 2 × 1.85 um
     - 1 um
   * - cn
     - NMOS cascode-bias diode, gives vcn
     - 0.5 uA
     - 1 × 0.35 um
     - 4 um

The cascode-bias diodes set the voltage left under each cascode (its foot),
which is the VDS of the folding source or of the mirror device. The headroom
at the slow corner is 0.27 V for each two-device stack at the range ends, so
the foot decides how the stack shares it. The sizing searches the two diode
widths, first on a coarse grid and then in 0.05 um steps, for the highest
lowest edge gain over all corners. The vcn branch carries twice the
reference. At the reference alone, the narrowest legal 4 um diode gives too
low a vcn, and the slow-corner edge gain falls to about 50.9 dB.

The bias cell draws 1 uA from vdd besides the reference. It is shared by a
row of pixels and is not part of the OTA's supply current.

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
     - Input noise
   * - tt
     - 65.5 dB
     - 61.2 dB
     - 62.5 dB
     - 2.80 MHz
     - 84.2°
     - 99.6 nV/√Hz
   * - slow
     - 62.2 dB
     - 52.5 dB
     - 52.6 dB
     - 2.33 MHz
     - 84.4°
     - 119.6 nV/√Hz
   * - fast
     - 67.4 dB
     - 64.0 dB
     - 65.6 dB
     - 3.55 MHz
     - 83.6°
     - 78.6 nV/√Hz
   * - slow_cap_bcs
     - 62.2 dB
     - 52.5 dB
     - 52.6 dB
     - 2.33 MHz
     - 84.4°
     - 119.6 nV/√Hz

.. list-table:: CTIA estimates (sizing/ctia.toml)
   :header-rows: 1

   * - Corner
     - C1 = C2
     - Full scale
     - Feedback factor
     - Finite-gain error at the ends
     - Noise (kT/C terms, OTA, total)
     - Dynamic range
   * - tt
     - 201.4 fF
     - 6.04 nA
     - 0.642
     - 0.4 mV
     - 249, 244, 348 uV
     - 64.7 dB
   * - slow
     - 221.0 fF
     - 6.63 nA
     - 0.664
     - 1.1 mV
     - 259, 262, 369 uV
     - 64.2 dB
   * - fast
     - 181.7 fF
     - 5.45 nA
     - 0.617
     - 0.3 mV
     - 231, 222, 320 uV
     - 65.5 dB
   * - slow_cap_bcs
     - 181.8 fF
     - 5.45 nA
     - 0.619
     - 1.2 mV
     - 286, 273, 395 uV
     - 63.6 dB

The lowest edge gain is 52.5 dB, at the slow corner and at the ss/cap_bcs
crossing, which share their MOS tables. The lowest dynamic range is 63.6 dB,
at the crossing, where the smaller capacitor raises kT/C.

How the estimates are made
--------------------------

The gain is gm of an input device times the output resistance. The upper
half is the PMOS cascode over the folding source and the input device's
drain, the lower half the NMOS cascode over the mirror device. Each
resistance uses gm, gmb and gds at the device's own VDS and VSB. The feet
come from solving each cascode's gate voltage against its bias diode. The
edge gains are found at vref ± 0.3 V with the cascode's VDS reduced
accordingly.

The unity-gain frequency is gm/(2π·0.5 pF). The phase margin counts the
folding node (cascode gm + gmb over its gate capacitance) and the mirror
(mirror gm over twice its gate capacitance, with the zero at twice the
pole).

The noise follows the plan's weak-inversion budget. Each device carries the
shot noise 2qI, so the folding sources and the mirror multiply the pair's
noise power by 1 + (I_f + I_b)/I_1 = 3. The input-referred density is
integrated over the closed-loop bandwidth of the CTIA, with the feedback
factor C/(C + C_pd + C_in) and the load 0.5 pF plus C in series with
C_pd + C_in. Three kT/C terms at the corner's temperature and capacitance are
added. The dynamic range is 20·log10(0.6 V / total).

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
   * - cascode bias
     - each cascode's foot lies between 0 and 0.4 V and each cascode keeps
       at least 50 mV of VDS

What the estimates leave out
----------------------------

- Every mirror is assumed to copy its current exactly. ota_loop measures the
  real branch currents.
- Drain junction capacitance is not in the pole estimates, because the
  tables hold cgg only.
- Flicker noise and the OTA noise frozen on the photodiode capacitance at
  each switch opening are not in the budget. ctia_noise measures both.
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
   * - gm and ID of the sized input device
     - an ngspice operating point at the same voltages, within 10 %
     - tests/test_sizing.py
   * - foot and output resistance of the lower half
     - an ngspice run of the NMOS cascode, mirror device and vcn diode
     - tests/test_sizing.py
   * - input noise density, kT/C and dynamic range
     - the same formulas by hand in the test
     - tests/test_sizing.py
   * - every typical-corner figure
     - a fresh evaluation from the committed small table
     - tests/test_sizing.py

The gain, unity-gain frequency and phase margin estimates are compared with
the ota_loop bench when the OTA part brings it.
