The CTIA frame-difference cell
==============================

ctia is the pixel's frame-difference integrator. It holds the
folded-cascode OTA, the two 201 fF capacitors of cap_array_ctia and six
switches, and it reads the difference of the photocurrents of two
consecutive frames, out − vref = (I(k) − I(k−1))·T/(2C), in every frame.
After extraction it holds that line to the INL row at tt, slow and fast. At
ff, 85 °C and 1.14 V, and at sf, 85 °C and 1.14 V, it misses the row when
both frames of a pair are lit, because a held plate near VDD loses charge
(Transfer bench). signoff judges its layout in drc, lvs and pex and runs
ctia_transfer on its netlist with R and C from Magic, and
``tests/test_schedule.py`` holds it to the numpy charge model on the
schematic and on the extracted netlist.

The circuit
-----------

The photodiode's cathode is on ``in``, the OTA's inverting input. C1 has its
bottom plate on node a and its top plate t1, which sw5 selects onto node b.
C2 is mirrored, with its bottom plate on b and its top plate t2, which sw6
selects onto a. sw1 (a to ``in``) and sw4 (b to ``out``) set the positive
direction, sw2 (b to ``in``) and sw3 (a to ``out``) the negative one. The
selected capacitor is the feedback element, and the other one holds its
charge on a floating top plate. Closing all four commutator switches shorts
``out`` to ``in`` with the selected capacitor, which resets it.

Each switch is a cmos_switch from its driven side ``a`` to the side ``b``
that carries its half-size compensation dummies. The dummies sit where the
injected charge would become an error.

.. list-table:: Switches
   :header-rows: 1

   * - Switch
     - Cell
     - ``a``
     - ``b`` (dummies)
     - Control pair
   * - sw1
     - cmos_switch_com
     - a
     - ``in``
     - pos_int, pos_int_b
   * - sw2
     - cmos_switch_com
     - b
     - ``in``
     - neg_int, neg_int_b
   * - sw3
     - cmos_switch_com
     - ``out``
     - a
     - neg_int, neg_int_b
   * - sw4
     - cmos_switch_com
     - ``out``
     - b
     - pos_int, pos_int_b
   * - sw5
     - cmos_switch_sel
     - b
     - t1
     - sel1, sel1_b
   * - sw6
     - cmos_switch_sel
     - a
     - t2
     - sel2, sel2_b
   * - sw0 (in the bench)
     - cmos_switch_pd
     - photodiode
     - ``in``
     - pd_en, pd_en_b

The charge of sw1 and sw2 lands on ``in`` and is integrated, so their dummies
sit there. When sw3 or sw4 opens, its capacitor-side node stays on ``in``
through the other direction's switch, so their dummies sit on a and b.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - inout
     - virtual ground, photodiode node
   * - out
     - output
     - CTIA output, drives the 0.5 pF column line
   * - vref
     - input
     - non-inverting input and output reference, 0.57 V ± 10 mV at every supply
   * - vbn, vbp, vcn, vcp
     - input
     - bias voltages from ota_bias (gates only)
   * - pos_int, pos_int_b, neg_int, neg_int_b, sel1, sel1_b, sel2, sel2_b
     - input
     - switch controls, each with its complement
   * - vdd, vss
     - supply
     - 1.2 V and ground

The xschem symbol is ``views/symbols/ctia.sym`` and the LEF abstract
``views/lef/ctia.lef``. The netlist ``build/netlist/ctia.spice`` instantiates
ota_folded_cascode, cap_array_ctia, cmos_switch_com and cmos_switch_sel by
name, so you include their netlists beside it.

Layout
------

``manhattan/blocks/ctia.py`` draws the cell as one layout of 31.76 × 32.00 um,
the outline of its capacitor array. The OTA stands at the bottom, the six
switches in a strip above it, and cap_array_ctia covers both in Metal5 and
TopMetal1. The bias cell stays outside, because a row of pixels shares it.

.. figure:: pictures/ctia.png
   :width: 70%

   ctia: the OTA below, the switch strip above it with sw6, sw3, sw4, sw1, sw2
   and sw5 from the left, and the capacitor array over both, turned so that
   its columns run across and the t2 and t1 bridges stand at the left and
   right.

The switch strip shares the OTA's top n-well strip. Its PMOS row lies in that
n-well and its NMOS row in a substrate ring above, so the transistors take
29.76 um of height, 5.67 um above the OTA's own outline of 24.09 um. Each
switch row holds the switch's two fingers and its half-W dummy in one
diffusion (columns b a b b), which the row template takes with its
``shorted`` option. The order along the strip puts sw6 under t2's
island at the left and sw5 under t1's island at the right, and each
direction's two switches beside each other, so that ``in`` and ``out`` each
join two neighbouring switches.

cap_array_ctia is drawn turned (``turned = true``), so that both bridges stand
at the sides and end on their islands at the same height above the strip
(``island = "end"``). Each top plate reaches its select switch from its island
through one Via4 and a Metal3 column of 4.9 um, and nothing else connects to
it. The array has two rows of four columns of 4.30 × 7.66 um units, 201.46 fF
a capacitor at tt, which the sizing chooses instead of four rows of
4.63 × 3.53 um units to give back the height that the shield below costs.

The wiring is drawn around one fact of the circuit. Any capacitance between
two of the nets ``a``, ``b``, ``in`` and ``out`` lies between the OTA's input
and output in some phase, and stays there when the capacitors are exchanged,
so it carries the store phase's value into the subtract phase. A coupling
from ``a`` to ``b`` of about 5 fF, the plates' own sheets side by side, gave
0.66 % INL on the ideal stand-in of ``tests/test_transfer_bench.py``. The
layout therefore keeps these nets apart:

* A vss shield in Metal5 runs between the two bottom plates' sheets and around
  the B sheet's end (``shield = true``), one wide space (0.6 um) from each. The
  extracted array alone shows no coupling left from ``b1`` to ``b2``.
* The Metal4 lines of ``b``, ``in`` and ``out`` and the four direction
  controls run under the array's vss ring above the strip, with vss lines
  between them. ``a`` runs under its own bottom plate, and every other Metal4
  track over the strip is a vss line tied up to the ring.
* Each switch's signal columns in Metal3 have vss columns beside them, and the
  control columns never stand next to a signal column.

The array's A columns stand at its ends, next to the dummies, so the
extraction gives ``t1`` about 2.0 fF more than ``t2`` to ``vss`` and ``vdd``.
A held plate's fixed parasitic scales the value that it holds, so the two
parities then have different gains. A Metal4 plate of ``t2``, 1.0 × 2.6 um
under the array's vss ring at the block's left edge, makes the two equal.

``python -m manhattan.ctia.plates NETLIST`` sums each top plate's
capacitances to every other net from an extracted netlist, with the pieces
of a net taken together. The table gives its figures on the netlist
(``build/extracted/ctia.spice``) of ``make extracted`` at commit 737937b,
which ``signoff extract`` writes from the same extraction as ``signoff run``.
The substrate is tied to ``vss``
in the block, so its share is in that column. ``tests/test_plates.py``
compares each total with the current of an ngspice AC run of the same
netlist's R and C, with every other net held, and they agree to 0.001 fF.

.. list-table:: Top-plate capacitances of the extracted ctia (fF)
   :header-rows: 1

   * - Plate
     - own bottom plate
     - vss and substrate
     - vdd
     - other bottom plate
     - other top plate
     - its select pair
     - others
     - besides its own bottom plate
   * - t1
     - 3.72
     - 6.17
     - 0.36
     - 1.06
     - 0.91
     - 0.79 and 0.59
     - 0.25
     - 10.13
   * - t2
     - 4.01
     - 6.18
     - 0.37
     - 1.50
     - 0.91
     - 0.53 and 0.58
     - 0.16
     - 10.23

Beside the array's own 4.86 fF (t1) and 3.38 fF (t2) to other nets and the
select switch's 6.06 fF of device capacitance, which the schematic already
holds, each plate carries about 10 fF of wiring besides its own bottom plate.
That is over the plan's budget of 1 % of C (``library:miss:floating_plate``),
but the two plates' fixed parts are equal.

.. list-table:: Drawing steps, ctia_transfer's sweep from the dark at tt on a C-only extraction, with the earlier 2 × 0.5 um select PMOS
   :header-rows: 1

   * - Drawing
     - Coupling a to b
     - inl_pct
     - swap_error_mv
   * - switch strip under the array, no shield, Metal4 lines in any order
     - about 10.7 fF
     - 2.99 %
     - −14.09
   * - with the shield and the Metal4 lines apart
     - 0.69 fF
     - 0.65 %
     - 6.90
   * - with the vss columns beside the signal columns
     - 0.30 fF
     - 0.46 %
     - 9.47
   * - with t2's balance plate (four rows of units)
     - 0.30 fF
     - 0.17 %
     - 9.47
   * - two rows of units, balance plate re-sized (this drawing)
     - 0.43 fF
     - 0.14 %
     - 9.27

The steps were run with ``signoff sim`` on a copy of ``signoff/ctia.toml`` whose
ctia cell has ``parasitics = "c"``, during this drawing's work, because the
R and C run of the signed-off configuration takes about three times as long.
Removing the a-to-b capacitances alone from the first extraction brought its
inl_pct from 2.99 % to 1.76 %, and adding 2.32 fF from ``t2`` to ``vss`` to
the third brought 0.46 % to 0.18 %.

Switch sizes
------------

The switches' sources reach 0.87 V, while the gm/ID tables stop at a VSB of
0.4 V. The sizing therefore characterises four candidate transmission gates
for each role with its own ngspice runs (``make tables``, about 7 s). Each
candidate has equal NMOS and PMOS fingers, 0.5 um × 2, 1 um × 2, 1 um × 4 or
2 um × 4, and the smallest one that meets the on-resistance rule is chosen.
The select switches' PMOS fingers are 0.3 um wide in every candidate, for the
reason given below.

The on-resistance of two commutators and one select switch in series, with
the series capacitance C·(1 − β) of the loop, makes a pole. The rule puts that
pole at least five times above the loop's crossover at every corner, which
costs at most about 11° of phase, and gives each switch a third of the
resistance. sw0 has the same rule with the 100 fF photodiode capacitance.

.. list-table:: Chosen sizes (``sizing/ctia.toml``)
   :header-rows: 1

   * - Role
     - NMOS
     - PMOS
     - Worst R (tt, slow, fast)
     - R limit (tt, slow, fast)
     - Injection into 200 fF, with and without dummies
   * - commutator (sw1 to sw4)
     - 2 × 0.5 um / 0.13 um
     - 2 × 0.5 um / 0.13 um
     - 8.4, 18.2, 4.5 kΩ
     - 66.1, 73.7, 56.1 kΩ
     - 0.69 mV, −1.04 mV
   * - select (sw5, sw6)
     - 2 × 0.5 um / 0.13 um
     - 2 × 0.3 um / 1 um
     - 39.9, 68.1, 25.5 kΩ
     - 66.1, 73.7, 56.1 kΩ
     - 0.84 mV, 5.46 mV
   * - photodiode (sw0)
     - 2 × 0.5 um / 0.13 um
     - 2 × 0.5 um / 0.13 um
     - 7.6, 19.2, 3.6 kΩ
     - 169.7, 196.5, 139.0 kΩ
     - 0.42 mV, −0.98 mV

The on-resistance is the worst over the switch's node range (vref ± 0.31 V,
and vref − 0.12 V to vref + 0.02 V for sw0). The injection is the worst over
the corners and over vref − 0.3 V, vref and vref + 0.3 V, with the switch
opened over the schedule's 5 ns edge. Every larger candidate injects more,
so the smallest one decides every role.

The select switches' PMOS is 1 um long because the held top plate rises to
about 1.1 V when both frames of a pair are lit, near VDD at 1.14 V. Its
fingers are the narrowest that the MOS template draws, 0.3 um, because a held
plate loses charge through two paths that both shrink with the finger. The
PMOS dummy is on while its switch is open, with its gate at 0 V and its
channel at the plate, and its gate oxide passes 107 pA at 1.12 V at ff, 85 °C
and 1.14 V for a dummy of 0.5 um × 1 um. The switch itself passes about as
much subthreshold current there (113 pA for 2 × 0.5 um). Both figures come
from a DC run of the switch's devices at that corner, outside the project's
benches. At that corner, with the plate at
vref + 0.6 V, the chosen select switch leaks 0.474 nA. The dummy stays,
because the switch's uncompensated injection moves a stored full scale by
more than ctia_swap allows (Transfer bench below). One of its figures goes
over the plan's design budgets, and the sizing lists it in the ``[budget]``
table, which ``signoff/pending`` must name. It puts 6.06 fF on the floating
plate at tt, over 1 % of C (2.01 fF), mostly through its PMOS dummy, which is
on while the switch is off.

Each switch figure was compared once with a second calculation
(``tests/test_switches.py``). The on-resistance at vref and tt equals the
NMOS and the PMOS measured alone in parallel (6.88 kΩ both). The injection
without dummies at 0.27 V is −0.954 mV against −0.751 mV for half the channel
charge. The plate capacitance from a 10 mV ramp is 6.12 fF against 6.06 fF,
and the leakage from the droop of a held plate is 0.469 nA against 0.473 nA.

Frame schedule
--------------

``manhattan/ctia/schedule.py`` holds the frame schedule as one table, which
both the control writer and the charge model read.

.. list-table:: Frame schedule
   :header-rows: 1

   * - Phase
     - Length
     - pos_int
     - neg_int
     - sel1
     - sel2
     - pd_en
   * - power-up reset (once)
     - 1 us
     - 1
     - 1
     - 1
     - 1
     - 1
   * - odd store
     - 10 us
     - 1
     - 0
     - 1
     - 0
     - 1
   * - odd subtract
     - 10 us
     - 1
     - 0
     - 0
     - 1
     - 1
   * - odd readout
     - 1 us
     - 1
     - 0
     - 0
     - 1
     - 0
   * - odd reset
     - 1 us
     - 1
     - 1
     - 0
     - 1
     - 1
   * - even store
     - 10 us
     - 0
     - 1
     - 0
     - 1
     - 1
   * - even subtract
     - 10 us
     - 0
     - 1
     - 1
     - 0
     - 1
   * - even readout
     - 1 us
     - 0
     - 1
     - 1
     - 0
     - 0
   * - even reset
     - 1 us
     - 1
     - 1
     - 1
     - 0
     - 1

The power-up reset's 1 us clears both capacitors only when it starts with
the supply and the OTA's bias already settled. Every bench here starts that
way, from an operating point at the corner's supply. At power-on you must
hold the reset until the supply and the bias are up and the OTA has settled.
A 1 us reset after a fast supply ramp ends with ``in`` still short of vref,
and frames 1 and 2 then read wrong. The project has run no start-up bench
and gives no length for that hold. No row of the specification covers
start-up.

At each phase boundary the falling lines ramp down over 5 ns, and the rising
lines start 20 ns after that. Each line's complement is its exact inverse.
``make schedule`` writes the control sources of six frames into
``build/benches/ctia_schedule.inc``, and signoff's ``rebuilt`` check holds the
committed ``benches/ctia_schedule.inc`` equal to it.

.. code-block:: sh

   python -m manhattan.ctia.schedule --frames 6 --out benches/ctia_schedule.inc

``photocurrent_source`` writes the photocurrent as a PWL source with one
current a frame, constant through the frame and changed at the start of its
store phase. The power-up reset carries the first frame's current. A request
that breaks the schedule fails with a message: a phase shorter than two
gaps, an odd frame count where pairs are asked for, or a negative current.
A bench that starts with charged capacitors can ask for a hold before the
power-up reset, with the OTA in unity feedback and both top plates open.

Charge model
------------

``manhattan/ctia/model.py`` is the ideal CTIA in numpy. It follows the
charge on every capacitor plate through the switch map, driven by the
schedule's own line levels, with an ideal OTA and ideal switches. Between two
control edges the switch state is fixed, the nodes that closed switches join
form groups, and each undriven group keeps its charge. The loop is closed
when a capacitor lets ``out`` set ``in``, which then sits at vref. Otherwise
``out`` holds and ``in`` floats. The photodiode's 100 fF collects the
photocurrent while sw0 is open, and that charge flows into the reset loop
when sw0 closes. The model takes any starting voltage on either capacitor.
It can also take an OTA with finite gain, as a function that gives the input
error for each output level, and the virtual ground then sits that far
below vref.

The model's figures agree with the hand calculations to 1 uV
(``tests/test_model.py``). For example, 5.4 nA and 1.2 nA on 201 fF read
±208.96 mV in both parities and both orders, and 0.2 V on each capacitor at
power-up reads −200.04 mV in the second frame without the power-up reset and
0 mV with it. With a gain of 1000 the store output is the ideal one divided
by 1 + 1/(Aβ), with β = C/(C + C_pd), to 1 nV.

Schedule test
-------------

``benches/ctia_schedule.sp`` holds the CTIA with ota_bias fed by 250 nA, a
continuous photocurrent through sw0 on 100 fF, 0.5 pF on ``out`` and
vref = 0.57 V. ``tests/test_schedule.py`` runs it on the schematic and on
the extracted netlists of ctia and ota_bias from ``signoff extract`` (``make
extracted``, which ``make pytest`` runs first), and compares, in each judged frame, the output at readout and v(a) − v(b) near
the end of the store phase with the model, and the readout with the frame
difference, each within 12 mV (2 % of the 0.6 V range). The full-scale
current and C are the sizing's at each corner.

* ``pairs`` runs 0.9, 0.2, 0.9, 0.9, 0.2 and 0.9 full scale in six frames.
  It judges frames 2 to 6, so it holds (I_a, I_b) and (I_b, I_a) in odd and
  in even frames and equal currents in frame 4.
* ``charged_start`` holds 0.2 V on each capacitor, then runs the power-up
  reset and two frames at 0.6 and 0.3 full scale, and judges the second
  frame.
* ``full_scale_held`` runs four frames at full scale at ff, 85 °C and
  1.14 V, and gives the held top plates' range.

The figures below come from ``python -m pytest -s tests/test_schedule.py`` at
commit 737937b, in mV. Its fourteen runs on the schematic and on the extracted
netlists took 84 s side by side on 8 cores, a pairs run about 28 s on the
schematic and 84 s on the extracted netlist.

.. list-table:: Largest difference of each case, schematic and extracted
   :header-rows: 1

   * - Case
     - tt
     - slow
     - fast
   * - pairs, readout against the model
     - 4.9 and 2.8
     - 4.5 and 3.1
     - 5.2 and 2.8
   * - pairs, readout against the frame difference
     - 4.9 and 2.8
     - 4.5 and 3.1
     - 5.2 and 2.8
   * - pairs, store v(a) − v(b) against the model
     - 2.0 and 9.4
     - 3.3 and 10.2
     - 2.0 and 9.9
   * - charged_start, frame 2, the larger of readout and store
     - 3.4 and 1.6
     - 3.3 and 2.5
     - 3.6 and 1.6

On the schematic the largest differences are 0.82 %, 0.76 % and 0.87 % of the
0.6 V range at tt, slow and fast. The store value v(a) − v(b) changes sign
from odd to even frames (−241.0 mV in frame 3 and +241.4 mV in frame 4 at tt),
while the output keeps one sign convention.

.. list-table:: pairs at tt on the schematic, in mV
   :header-rows: 1

   * - Frame
     - Parity
     - out − vref
     - Model
     - Frame difference
     - v(a) − v(b)
     - Model
   * - 2
     - even
     - −214.9
     - −210.0
     - −210.0
     - 53.6
     - 54.0
   * - 3
     - odd
     - 210.1
     - 210.0
     - 210.0
     - −241.0
     - −242.9
   * - 4
     - even
     - −2.8
     - 0.0
     - 0.0
     - 241.4
     - 242.9
   * - 5
     - odd
     - −214.8
     - −210.0
     - −210.0
     - −53.6
     - −54.0
   * - 6
     - even
     - 210.1
     - 210.0
     - 210.0
     - 241.0
     - 242.9

At ff, 85 °C and 1.14 V, ``full_scale_held`` reads 4.6, 4.4 and 4.4 mV in
frames 2 to 4 on the schematic against 0 mV in the model, and its stores lie
3.9 mV from the model. The held top plates stay between 0.569 and 1.142 V
(t1 from 0.856 V, t2 from 0.569 V). On the extracted netlist its readouts
read 5.4, 6.9 and 5.9 mV, but its stores lie 12.4 to 13.1 mV from the model,
over the 12 mV, so that case is a listed miss (an expected failure in the
test, and ``library:miss:schedule_extracted_store`` in ``signoff/pending``).
The store is read while the top plate of the stored capacitor moves, and the
wiring capacitance of a, b, t1 and t2 takes a share of its charge. There the
held plates stay between 0.569 and 1.108 V.

The probes keep the names a, b, t1 and t2 on the extracted netlist, because
the extraction keeps a plain node of each net. A netlist that is missing or
older than its layout fails the extracted cases with a message.

Schedule faults
---------------

Two planted faults patch single rows of the schedule table, so the circuit's
controls and the model follow them alike. Both are [[fault]] entries that
run ``pytest -k 'pairs and tt'`` on test_schedule and must print
``pairs at tt misses``. The figures below come from that command on a patched
copy of commit 1537888.

* ``schedule_direction_swapped`` gives the even frames the positive
  direction, so two frames add. Frame 2 reads 320.9 mV against a frame
  difference of −210.0 mV.
* ``schedule_select_swapped`` exchanges sel1 and sel2 in the subtract
  phases, so the held value is never subtracted. Frame 2 reads −468.8 mV
  against −210.0 mV.

Transfer bench
--------------

``benches/ctia_transfer.sp`` measures the difference transfer that the
ctia_inl row holds, the INL over the 0.6 V output range. It holds the CTIA
as the schedule bench does, with ota_bias fed by 250 nA, a continuous
photocurrent through sw0 on 100 fF, 0.5 pF on ``out`` and vref = 0.57 V. It
includes ``benches/ctia_transfer.inc``, which ``python -m
manhattan.ctia.transfer`` writes from the frame schedule and the sizing's
typical capacitance (``make schedule``). signoff's ``rebuilt`` check holds
the committed file equal to a fresh write.

One ngspice run makes three transients of the same 174-frame sequence, each
from the power-up reset, and changes the photocurrents between them with
``alterparam``:

1. Calibration runs to frame 6. Frames 1 to 6 carry 0, FS, 0, 0, FS and 0
   of the nominal full scale (6.04 nA, 0.3 V on 201.46 fF), so frames 2 and
   5 read +FS and frames 3 and 6 read −FS, each in both parities. The four
   readouts give the transfer gain and the output offset.
2. Ends run to frame 12. The end differences are set so that their outputs
   land at vref − 0.3 V and vref + 0.3 V. Frames 8 and 11 read the upper end
   and frames 9 and 12 the lower one, and each end difference is adjusted
   once by its mean error and the calibrated gain.
3. Sweep runs all 174 frames. 31 differences step evenly from 1.25 times
   below to 1.25 times above the mid-point of the two ends, so points 4 and
   28 are exactly the ends. Each difference is measured from the dark, and
   each one between the ends also between two lit frames.

When the calibrated gain is more than 25 % off T/(2C), the control script
keeps the nominal current and prints ``calibration_kept = 1``, so a dead
capacitor never scales the currents by a nonsense gain.

Each difference is measured in a triple of frames, whose first frame is not
judged. A triple has three frames, so the next one starts in the other
parity, and each pair of mirror points runs twice, which measures every
difference once in each parity. Let d' be the mirror point of d about the
middle, L = max(0, −(d_low + d_high)) and T = L + d_high, the upper end's
current.

* The sweep from the dark runs L, L + d and L + d + d' for the 31 points, so
  a positive difference follows a dark frame, and a negative difference
  reads a dark frame after the stored current.
* The lit sweep runs T − d, T and T + d' for the 23 points between the ends,
  so both frames of every judged pair carry light and one of them is at the
  upper end's current. Its middle point is a still scene at full light.

L is twice the output offset over the gain, so the store and subtract phases
of a fitted point stay within vref ± 0.3 V widened by about twice the output
offset. A held top plate sits at vref plus its stored value and rises by the
next store's swing, so in the lit sweep it reaches about 1.1 V.

The post script, ``python -m benches.ctia_transfer``, reads each judged
frame's output 0.1 us before the end of its readout phase. It fits one
least-squares line through the 96 points from point 4 to point 28 of both
sweeps, both parities with one sign, chosen by their input. inl_pct is the
largest deviation from that line in % of 0.6 V.

.. list-table:: Figures of ctia_transfer
   :header-rows: 1

   * - Figure
     - Meaning
   * - inl_pct
     - largest deviation from the line through both sweeps, in % of 0.6 V
   * - inl_dark_pct
     - the same for the sweep from the dark alone, with its own line
   * - lit_shift_mv
     - mean of each lit readout less the readout from the dark of the same
       point and parity
   * - end_low_error_mv, end_high_error_mv
     - mean readout of point 4 or 28 over both parities, less −0.3 V or
       +0.3 V
   * - slope_mv_per_na, intercept_mv
     - the fitted line, with the intercept relative to vref
   * - slope_odd_mv_per_na, intercept_odd_mv, slope_even_mv_per_na,
       intercept_even_mv
     - each parity's own line through the same points
   * - swap_error_mv
     - change of C1's voltage across the even capacitor swap, below
   * - full_scale_na, offset_mv, calibration_kept, end_low_na, end_high_na
     - the calibrated full-scale current, the output offset, the gain
       guard's flag and the two end differences, printed by the deck

The fit is used only when each end lies within 2 mV of its target, the
fitted slope lies within 25 % of T/(2C) and the calibration kept its own
gain. When a guard trips, the post script writes the reason into
``run.log`` and prints as inl_pct and inl_dark_pct the largest deviation from
the ideal line through vref, out − vref = d·T/(2C), so a broken transfer
fails the row on a number. A missing or garbled run file stops the post
script with a message and a non-zero exit, which signoff counts as a failed
run.

The capacitor swap case reuses the calibration frames. C1 stores full scale
in the odd frame 5, and at the store-to-subtract edge of the dark even frame
6 the loop moves from C2 back to C1. swap_error_mv is C1's voltage,
v(b) − v(a) while sel1 is closed, at frame 6's readout less its value where
sel1 starts to fall at the end of frame 5's store phase. The project row
ctia_swap holds it within ±12 mV, 2 % of the 0.6 V range. Select switches
driven from one shared pair lost 246 mV there in the design review.

signoff runs the deck on the extracted CTIA with R and C from Magic at tt,
slow, fast and ff_hot_low (ff, 85 °C, 1.14 V, the capacitors bcs), which
``signoff/ctia.toml`` adds to the specification's corners. The deck runs with
reltol = 1e-5, solves with KLU and lets its time step grow to 1 us between
the control edges (``tran 100n tstop 0 1u``). At the default reltol the
readouts moved by up to 0.5 mV with the time step. The figures below come
from the ``signoff run signoff/ctia.toml -v`` of ``.ci/run`` on a clean clone
of commit 737937b, with every corner on one thread beside the other benches
on 8 cores.

.. list-table:: ctia_transfer on the extracted CTIA
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - ff_hot_low
   * - inl_pct (row: at most 0.5)
     - 0.272
     - 0.341
     - 0.246
     - 0.861
   * - inl_dark_pct
     - 0.154
     - 0.189
     - 0.133
     - 0.345
   * - lit_shift_mv
     - 1.10
     - 1.59
     - 0.61
     - 3.35
   * - end_low_error_mv
     - 0.001
     - 0.002
     - −0.005
     - −0.012
   * - end_high_error_mv
     - 0.004
     - 0.004
     - 0.002
     - −0.022
   * - full_scale_na
     - 6.103
     - 6.706
     - 5.501
     - 5.517
   * - offset_mv
     - 1.77
     - 1.09
     - 2.46
     - 5.81
   * - slope_odd_mv_per_na, slope_even_mv_per_na
     - 49.170, 49.182
     - 44.752, 44.763
     - 54.544, 54.554
     - 54.382, 54.393
   * - intercept_odd_mv, intercept_even_mv
     - 2.271, 1.499
     - 1.714, 1.018
     - 2.744, 1.867
     - 5.667, 4.837
   * - swap_error_mv (project row: within ±12)
     - 7.82
     - 8.31
     - 9.18
     - 7.77

ctia_inl is met at tt, slow and fast and missed at ff_hot_low, where it is
listed in ``signoff/pending`` (``ctia:spec:ctia_inl``) with its best figure.
The project row ctia_inl_met holds the same figure to 0.5 % at the three
corners of the specification, so that a loss there fails the sign-off, and
the planted fault cap_shorted_inl fails that row. At ff_hot_low the cell does
not read out − vref = (I(k) − I(k−1))·T/(2C) to the row when both frames of
a pair are lit. A held top plate that rises toward VDD loses charge through
the gate oxide of its select switch's PMOS dummy and through the switch's
subthreshold current, so the stored value reads back smaller and the lit
pairs read high (lit_shift_mv). The sweep from the dark alone reads
0.345 % there. The loss grows with the sum of the two frames' light,
not with their difference, so no line takes it up.

Four select switches were run on the extracted cell at ff_hot_low, each with
the 1 um PMOS length. The earlier sizing ran with ``signoff sim
signoff/crossings.toml ctia_transfer`` on the layout of commit 8265d09 with
this bench, and this drawing in the sign-off run above. The drawn strip needs
the dummy finger, so the two without a dummy ran the deck on edited extracted
netlists. The 2 × 0.3 um case is this drawing's netlist with the dummy's
device lines taken out. The 1 × 0.3 um case is the earlier drawing's netlist
with the dummy and one finger taken out and the other finger narrowed to
0.3 um. Those runs took the corner's models and cells as signoff does
(``tests/benchrun.py``), outside signoff.

.. list-table:: Select switches at ff_hot_low, extracted
   :header-rows: 1

   * - Select PMOS
     - inl_pct
     - swap_error_mv
     - Outcome
   * - 2 × 0.5 um with its 0.5 um dummy (the earlier sizing)
     - 1.020
     - 6.43
     - misses ctia_inl
   * - 2 × 0.3 um with its 0.3 um dummy (this drawing)
     - 0.861
     - 7.77
     - misses ctia_inl
   * - 2 × 0.3 um without a dummy
     - 0.219
     - 15.86
     - misses ctia_swap, also at tt (12.83 mV)
   * - 1 × 0.3 um without a dummy
     - 0.461
     - 13.35
     - misses ctia_swap, also at fast (13.22 mV), and the on-resistance limit

Without the dummy, the charge that the switch injects as it opens stays on
the held plate, and ctia_swap reads it. With this drawing ctia_inl and
ctia_swap hold at every corner and crossing where they held with the earlier
sizing, and each figure that misses improves. The OTA is unchanged.

.. image:: pictures/ctia_transfer.png

.. image:: pictures/ctia_transfer_inl.png

``make transfer-plots`` draws both plots from the last ``make signoff``. The
ones shown were drawn by the same command, ``python -m
manhattan.datasheet.transfer``, from the spec folder of the run of the corner
table above. The lit sweep's points lie above those from the dark by about
lit_shift_mv, most at the middle, where the still scene at full light holds
both plates highest.

ctia_transfer ran once at the eleven other crossings of
``signoff/crossings.toml`` after extraction, outside CI (``signoff sim
signoff/crossings.toml ctia_transfer``, which also runs the four corners
above, in a work tree whose GDS KLayout's LayoutDiff finds equal to that of
commit 737937b). ctia_inl misses at sf_hot_low (sf, 85 °C,
1.14 V), by the same loss through the fast PMOS devices, and ctia_swap misses
at ss_cap_bcs, where a stored full scale shares its charge with the plate's
capacitance against the bcs capacitors. ``signoff/pending`` lists both. The
same run with the earlier 2 × 0.5 um select PMOS missed ctia_inl at
ff_hot_low (1.020 %) and sf_hot_low (0.569 %) and ctia_swap at ss_cap_bcs
(14.18 mV) and fs_hot_high (12.01 mV).

.. list-table:: ctia_transfer at the crossings, extracted
   :header-rows: 1

   * - Crossing
     - inl_pct
     - inl_dark_pct
     - lit_shift_mv
     - swap_error_mv
   * - ss_cold
     - 0.175
     - 0.115
     - 0.62
     - 7.39
   * - ss_cap_bcs
     - 0.365
     - 0.209
     - 1.77
     - 12.20
   * - ff_cap_wcs
     - 0.216
     - 0.122
     - 0.61
     - 5.93
   * - sf_cold_low
     - 0.283
     - 0.166
     - 1.16
     - 7.43
   * - sf_hot_low
     - 0.558
     - 0.272
     - 2.52
     - 7.91
   * - fs_cold_low
     - 0.193
     - 0.106
     - 0.60
     - 8.88
   * - fs_hot_low
     - 0.410
     - 0.196
     - 1.63
     - 9.67
   * - sf_cold_high
     - 0.220
     - 0.128
     - 0.70
     - 7.97
   * - sf_hot_high
     - 0.432
     - 0.232
     - 1.95
     - 8.72
   * - fs_cold_high
     - 0.142
     - 0.078
     - 0.21
     - 9.27
   * - fs_hot_high
     - 0.327
     - 0.162
     - 1.20
     - 10.53

Transfer tests
--------------

``tests/test_transfer.py`` runs the post script as signoff does on synthetic
run folders. Transfers bowed by 0.45 and 0.55 % read those figures to
0.0001 %. Flat, half-slope and dead-parity data trip the guards and read 50,
25 and 50 %. An end 2.1 mV off trips the guard and one 1.9 mV off does not,
and a slope of 0.74 or 1.26 times T/(2C) trips it where 0.76 and 1.24 do not.
Two unequal bumps in either order and either parity give numpy's own
least-squares figure, and a missing, truncated or garbled run file fails
with a message. A lit sweep shifted by 3 mV either way reads lit_shift_mv of
±3.0000 and inl_pct of 0.2604 %, numpy's figure, while inl_dark_pct stays at
zero, and shifts of 0.99 and 1.01 times 5.76 mV read 0.495 and 0.505 %. A
bump in the sweep from the dark and a larger one of the other sign in the lit
sweep, in either order, give numpy's figure for both sweeps and for the dark
one alone. The tests also check that every difference is measured once in
each parity from the dark and, between the ends, once more between lit
frames, that each judged pair's currents give its difference, that points 4
and 28 are the ends, that no current is negative and that the PWL source
follows the sequence.

``tests/test_transfer_bench.py`` runs the deck itself on an ideal stand-in
(``tests/cases/ctia_standin.spice``: ideal switches and capacitors and an
OTA with a gain of about 1e4), about 4 s a run. The stand-in runs the deck
without its ``.options klu``, because KLU stops on the stand-in's ideal
switches on a time step of about 1e-18 s, which a strict expected failure
holds. With its gain at 0.76 of
T/(2C) the calibration follows (7.954 nA of full scale) and the ends land
within 0.01 mV. At 0.74 the deck keeps the nominal 6.04 nA and the post
script names the reason and prints 13.0 %. With 4 fF from C1's top plate to
ground, C1's held value gains the plate's charge when the loop takes it back:
swap_error_mv reads +5.99 mV against C_p·V/C = +5.96 mV by hand, and every
even frame reads the previous frame's current 2 % large, so inl_pct reads
0.740 % against 0.745 % for a fit of those readouts by hand. A few
femtofarads on one floating plate alone thus exceed the row, and the layout
must keep the two plates' parasitics small and equal.

``tests/test_transfer_model.py`` runs the bench's calibration, end
adjustment and sweep on the charge model with an OTA whose input error is
x/A0 + k·x³, and compares inl_pct with the finite-gain bow by hand. A frame
that stores u_prev and integrates u_cur reads
x = d − G(d)/β + (C_pd/C)·(G(u_prev) + G(u_cur)) to first order, with
β = C/(C + C_pd). With 60 dB at vref and 50 dB at the ends the model gives
0.0472 % and the hand calculation 0.0475 %, and with 40 dB at the ends
0.1185 % and 0.1202 %.

The patch ``tests/faults/cap_shorted.patch`` joins C1's plates in Metal5 in
the CTIA's generator: a sheet fills the gap round t1's island, so that it
touches the ``b1`` bar. Two fault entries plant it. Under cap_shorted_lvs,
lvs finds ``t1`` and ``a`` as one net and fails. Under cap_shorted_inl,
signoff simulates the extracted layout of the faulted cell anyway. The
calibrated gain falls to about half, the bench keeps the nominal current, the
even frames read about zero, and ctia_inl_met fails at 50.02 to 50.03 % at
the three corners, so the row fails on a printed figure and the run is not
void. The fault names ctia_inl_met, the row that holds ctia_inl's figure at tt,
slow and fast, because ctia_inl itself already misses at ff_hot_low. signoff
runs that row alone at one corner after another. In the run of the corner
table the whole faults check took 814 s. On the schematic, before the layout, a schematic version of the
fault failed ctia_inl/schematic at the same figures. The fault
inl_even_frames_only takes the largest deviation over the even frames alone,
and the dead-parity and odd-bump cases of ``tests/test_transfer.py`` catch
it.

What is not done yet
--------------------

ctia_inl misses at ff_hot_low and at the sf_hot_low crossing with both frames
of a pair lit, and ctia_swap misses at the ss_cap_bcs crossing. The
ctia_residual and ctia_noise benches come with the later CTIA parts.
test_schedule's full-scale case at ff, 85 °C and 1.14 V misses its 12 mV in
the store on the extracted netlist. Each top plate carries about 10 fF of
wiring beside its own bottom plate, over the plan's budget.
``signoff/pending`` lists each of them.
