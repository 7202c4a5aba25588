Design review
=============

The design review checked the plan of the CTIA frame-difference integrator,
its folded-cascode OTA and the benches that judge them, before any circuit
was sized or drawn. It worked concrete cases in ordinary operation, at limits
and mode changes, and against the noise, headroom and area budgets.

This page lists the twelve findings of that review, the seven cases of a
second review and the four findings of a third review, with the fix for each
and the test or run that must show it, and one case found after them. The
third review's findings keep that review's numbers, 20 to 23.
Each fix of the design review is part of the plan. The figures in the failing
cases come from the reviews themselves. The sizing figures named in rows 5,
6 and 7 are estimates from the gm/ID tables (``make sizing``, see the sizing
guide). The ota_loop figures named in rows 5, 6 and 9 come from the
OTA chapter's runs after extraction.

What exists now
---------------

The project so far builds its foundation: the technology grid, the export to
GDS, the guard_ring and cmos_switch primitives, schematic netlists, and
sign-off of those primitive cells in CI. The sizing part has landed too,
with the gm/ID tables, the edge-gain check, the noise budget and the lengths
of finding 6. The matched-primitives part has added diff_pair,
cascode_mirror, cap_array and the layout-rule script. The OTA part has added
the schematics of ota_folded_cascode and ota_bias, the ota_loop bench and
the OTA's crossing study. The mirrored-array and offset part has given
cap_array one bottom plate per capacitor and the sizing an offset budget,
with the ota_offset row. The OTA layout part has drawn ota_folded_cascode
and ota_bias, and signoff now runs ota_loop on their extracted netlists, so
rows 5 and 6 are met. The CTIA schematic part has added the ctia cell on the
schematic, the switch sizes from the project's own runs, the schedule
module, the charge model and test_schedule, which cover rows 2, 23 and case
3 and part of rows 1, 10, 21 and cases 1 and 4. The figures of test_schedule
named below come from ``python -m pytest -s tests/test_schedule.py`` at
commit 1537888 (user guide's CTIA chapter). The CTIA transfer part has added
the ctia_transfer bench with its calibration, guards, post script and
capacitor swap case, and the schematic's capacitor fault. It covers rows 1,
3 and 4 and cases 5 to 7 on the schematic, and part of rows 9 and 20. Its
figures come from ``signoff run signoff/ctia.toml`` at commit c2482a4, which
simulated the ctia schematic (user guide's CTIA chapter). The CTIA layout
part has drawn ctia as one layout, run ctia_transfer and test_schedule on
its extracted netlist and planted the capacitor fault on the layout. Its
figures come from ``signoff run signoff/ctia.toml -v`` and ``python -m
pytest -s tests/test_schedule.py`` at commit f91832d (user guide's CTIA
chapter). Each other row names the later part that brings the rest, and it
stays on the pending list until that test runs in CI.

.. list-table:: Later parts and what they bring
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Brings
   * - the sizing part
     - gm/ID lookup tables and sizing, the sizing tests, the edge-gain check
       (at least 50 dB at vref ± 0.3 V at the slow corner and at the
       ss/cap_bcs crossing), the noise budget, the current split, and an L of
       2 um or more for the NMOS mirror and cascodes. This part has landed.
   * - the matched-primitives part
     - diff_pair, cascode_mirror, cap_array (units spaced by MIM.b with
       1.64 um TopMetal1 straps), and the layout-rule script. This part has
       landed.
   * - the OTA part
     - ota_folded_cascode, ota_bias, the ota_loop bench (gain_edge_db, with
       ugbw_mhz and pm_deg in may_fail), and the crossing study (sf and fs,
       ss at −40 °C, ff at 85 °C). This part has landed with schematics.
   * - the mirrored-array and offset part
     - cap_array with a bottom plate for each capacitor, the Pelgrom fit of
       both device types, the sizing's σ(Vos) budget of 1.5 mV at tt, and
       ota_loop's offset_mv with the stretch row ota_offset. This part has
       landed.
   * - the OTA layout part
     - the layouts of ota_folded_cascode and ota_bias, the extracted ota_loop
       runs, and the tail-via fault. This part has landed.
   * - the CTIA schematic part
     - the ctia schematic, the switch sizes, the schedule module and its
       numpy model, test_schedule with its two schedule faults. This part
       has landed.
   * - the CTIA transfer part
     - the ctia_transfer bench on the schematic, its post script and tests,
       the capacitor swap row ctia_swap and the schematic's capacitor fault.
       This part has landed.
   * - the CTIA layout part
     - the ctia layout under its capacitor array, ctia_transfer and
       test_schedule on its extracted netlist, the capacitor fault on the
       layout, the antenna check and the ctia LEF. This part has landed.
   * - the CTIA part
     - the ctia_residual and ctia_noise benches

Findings of the design review
-----------------------------

The severities are those of the design review. The names of tests and
benches are those of the plan, section Verification.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 4 14 30 8 26 18

   * - No.
     - Name
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Output sign in both parities
     - The switch map gives out − vref = (I(k) − I(k−1))·T/(2C) in odd and
       even frames alike. A fit that inverted the even frames put the two
       parities on opposite slopes, so the fitted slope fell to zero and the
       INL row had no figure on a correct circuit.
     - high
     - The INL fit takes both parities with the same sign. The numpy model
       follows the plate charges through the switch map instead of applying a
       sign rule.
     - test_schedule's pairs case reads one sign in both parities at tt,
       slow and fast, within 4.9 mV of the model and of the frame difference.
       ctia_transfer fits both parities with one sign and reads an inl_pct of
       0.279, 0.160 and 0.385 % at tt, slow and fast. Met on the schematic.
   * - 2
     - Swapped direction or capacitor not seen at the output
     - Exchanging pos_int and neg_int, or the capacitor select, moved the
       output by less than 0.1 mV. A test of the output alone cannot catch
       either fault.
     - high
     - test_schedule also compares v(a) − v(b) during the store phase, on the
       schematic and on the extracted netlist.
     - test_schedule compares v(a) − v(b) in every judged store phase, within
       3.4 mV of the model on the schematic at tt, slow and fast. The
       schedule_direction_swapped and schedule_select_swapped faults read
       320.9 and −468.8 mV against −210 mV in frame 2 and are caught. Met on
       the schematic. On the extracted netlist the store values lie within
       10.4 mV of the model at tt, slow and fast, and the full-scale case at
       ff, 85 °C and 1.14 V misses with 13.3 mV in frame 3. Pending.
   * - 3
     - INL sweep short of the range ends
     - At cap_bcs one full scale is 0.333 V. The ±0.96 FS points left the
       range and the remaining points spanned 0.48 V, below the 0.5 V guard,
       so the fast corner had no figure. At cap_wcs the outer 38 mV of each
       end was never tested.
     - high
     - The bench calibrates the full-scale current at each corner and sweeps
       31 differences. The fit needs a point within 20 mV of each range end.
       Case 5 below shows that this sweep still misses the ends.
     - ctia_transfer calibrates the full scale at each corner (5.921, 6.520
       and 5.324 nA at tt, slow and fast), and its points 4 and 28 land
       within 0.03 mV of vref ∓ 0.3 V. Its fit needs each end within 2 mV.
       Met on the schematic.
   * - 4
     - Shared control pair for sw5 and sw6
     - With sw5 and sw6 driven from one pair (buf_sel, buf_sel_b), both lines
       rest at one level during the 20 ns gap. One device of each
       transmission gate then conducts and C1 shares charge with C2. A stored
       0.300 V fell to 0.054 V.
     - high
     - sw5 and sw6 each get their own complementary pair (sel1, sel2), which
       makes eight control lines. A full-scale capacitor swap at an even edge
       is a bench case.
     - ctia_transfer's swap case moves C1's voltage by 5.03, 6.30 and
       4.97 mV at tt, slow and fast, against the ±12 mV of the project row
       ctia_swap. Met on the schematic.
   * - 5
     - No per-device headroom at the slow corner
     - At 85 °C, four output-stack devices at 4 U_T + 20 mV each need
       574 mV, and 1.14 V less a 0.6 V vref leaves 540 mV. At vref = 0.6 V
       the PMOS side gives about 43 dB at the top of the range, a 3.6 mV
       finite-gain error against the 3 mV INL row.
     - high
     - vref is 0.57 V. The open-loop gain at vref ± 0.3 V must be at least
       50 dB at the slow corner and at the ss/cap_bcs crossing. The two-stage
       Miller OTA is the fallback, and the range is never changed.
     - The edge-gain check of the sizing holds at every corner, with
       57.4 dB at the slow corner and at the ss/cap_bcs crossing
       (``make sizing``). After extraction, ota_loop gives a gain_edge_db of
       55.66 dB at the slow corner and at ss/cap_bcs, and at least that at
       every crossing (OTA chapter, ``signoff run signoff/ctia.toml`` and
       ``make crossings`` at commit 7e3e531). The project's row
       ota_edge_gain holds it to 50 dB in CI. Met.
   * - 6
     - Cascode length at the slow corner
     - sg13_lv_nmos has a gds/ID of 0.95 /V at L = 0.5 um (ss, 85 °C,
       VDS = 0.3 V). With that length the NMOS cascode mirror limits the gain
       to about 51 dB, below the 55 dB row.
     - high
     - The NMOS mirror and cascodes are 2 um or longer, and the output
       branches carry half the input device current (I_1 = 0.4 uA,
       I_b = 0.2 uA, I_f = 0.6 uA). The mirror pole counts in the phase
       margin.
     - The sizing sets an NMOS cascode of 2 um and a mirror of 6 um and
       estimates 64.6 dB at the slow corner (``make sizing``). Its current
       split is I_1 = 0.375 uA and I_f = 7/3 of the 250 nA reference, which
       leaves 0.16 to 0.18 uA in each output branch (user guide, Sizing).
       ota_loop gives 64.74 dB at the slow corner after extraction (OTA
       chapter, ``signoff run signoff/ctia.toml`` at commit 7e3e531), and
       the ota_gain row holds it in CI. Met.
   * - 7
     - Noise budget with the input pair alone
     - The folding sources and the mirror multiply the pair's noise power by
       1 + (I_f + I_b)/I_1, which is 4.3 to 8 over the planned current
       ranges. The worst point gave 496 uV (60.8 dB), and 59.9 dB with the
       noise frozen on the photodiode capacitance.
     - high
     - C = 200 fF and the current split of finding 6, which gives a factor of
       3. The budget counts every device that carries noise and gives 64.4 dB
       at the slow corner in the plan's estimate. Case 2 below adds a rule for
       the .noise run.
     - The sizing's noise budget counts the input devices, folding sources
       and mirror devices with their flicker noise from 1 kHz, and estimates
       64.8 dB at the slow corner and 64.1 dB at the ss/cap_bcs crossing
       (``make sizing``). ctia_noise, from the CTIA part. Pending.
   * - 8
     - Reset kT/C missing from the noise transient
     - .tran gives MOSFETs no noise, and the sources at vref and ``in`` move A
       and B together. Each reset therefore left the capacitor at exactly
       0 V, one of the three kT/C terms was lost, and dr_db read about 1 dB
       high.
     - medium
     - A random charge packet enters at ``in`` at the end of each reset. Its
       rms is sized from a .noise run of the reset configuration and compared
       with kT/C computed from C. The bench uses 100 dark frames instead of
       40.
     - ctia_noise and its noise tests, from the CTIA part. Pending.
   * - 9
     - Planted faults that void their runs
     - With the tail via open the loop gain never reaches 0 dB, the ugbw
       measure fails, pm_deg fails with it, and signoff counts the voided run
       as a crash. The supply current hardly moves, because the folding
       sources set it. With C1 shorted the INL post script saw half the ideal
       slope and printed nothing.
     - medium
     - The tail-via fault must fail spec:ota_gain, and ugbw_mhz and pm_deg
       are in may_fail. The INL and DR post scripts always print a figure,
       with the reason when a guard trips. Each post script is tested on flat
       and half-slope data, and each fault entry is run once.
     - ugbw_mhz and pm_deg are in ota_loop's may_fail. A dead or inverted
       OTA prints failing gain_db and edge gains instead of voiding the run
       (``tests/test_ota_loop_bench.py`` on a stand-in, and edited copies of
       the schematic in ``signoff sim``). The tail-via fault is planted
       twice. With the layout's via left out, spec:ota_gain read −96.8 to
       −73.7 dB at the three corners and lvs found the tail's drain apart
       from the pair's source, and both runs printed every figure
       (``signoff run signoff/ctia.toml`` at commit 7e3e531). ctia_transfer's
       post script prints a failing inl_pct with its reason on flat,
       half-slope and dead-parity data (``tests/test_transfer.py``), and the
       fault cap_shorted_inl, which joins C1's plates in Metal5 in the CTIA's
       generator, fails ctia_inl on the extracted layout at 50.02 to 50.03 %,
       a printed figure, while cap_shorted_lvs fails lvs. The dynamic-range
       post script comes with the CTIA part. Pending.
   * - 10
     - Floating-plate leakage at the fast, hot, low-supply crossing
     - With its fixed plate on ``out`` and full scale in two frames, a held
       capacitor's free plate reaches vref + 0.6 V, past VDD at 1.14 V. An
       off transmission gate of minimum size then leaked about 1 nA at ff and
       85 °C, about 7 mV on 160 fF.
     - medium
     - The capacitors are oriented so that the excursion goes toward VDD,
       vref is 0.57 V (case 4 below), and the PMOS devices of sw5, sw6 and
       their dummies are about 1 um long, for about 0.14 nA (about 1 mV).
       cmos_switch takes its PMOS length as a parameter, and one of the
       switch sizes that the foundation signs off has a 1 um PMOS.
     - The sizing measures the select switch's leakage at ff, 85 °C and
       1.14 V with the plate at vref + 0.6 V, 0.474 nA. test_schedule's
       full-scale case there reads 4.6, 4.4 and 4.4 mV on the schematic.
       ctia_inl misses there with both frames lit (below). The 1 FS case of
       ctia_residual there, from the CTIA part. Pending.
   * - 11
     - Capacitor array larger than the outline
     - With units 1.64 um apart and two TopMetal1 collection lanes, a 32 um
       outline held 125 fF per capacitor against the 200 fF that the noise
       budget needs. The 24 um goal held at most 147 fF.
     - medium
     - Units are spaced by MIM.b (0.6 um), with 1.64 um TopMetal1 straps over
       units at least 2.68 um wide. A 6 × 6 array of 4.63 × 3.53 um units
       gives about 200 fF per capacitor inside 32 um. The 24 um goal is
       dropped.
     - cap_array_ctia holds 201 fF per capacitor from area and edge at tt in
       two rows of four columns of 4.30 × 7.66 um units, turned, in a
       31.76 × 32.00 um outline, and passes the layout-rule script. Each
       capacitor has its own Metal5 bottom plate (finding 20), with a vss
       shield between the two plates' sheets. The dummy ring has its own
       Metal5 (vss), 1.8 um from the active units, because Metal5 encloses
       each MIM by 0.6 um. ctia is the array's outline, and ctia_width and
       ctia_height are met at 31.76 and 32.00 um. Met.
   * - 12
     - Floating-plate budget and residual cross-check
     - The smallest legal switch with half-size dummies puts 1.25 fF on the
       floating plate, 0.78 % of 160 fF, above the planned 0.5 %. A 1 %
       capacitor mismatch gives no residual, because each difference is
       formed on one capacitor, so a cross-check against zero shows nothing.
     - medium
     - The floating-plate budget is 1 % of C, judged by the extracted
       benches. The residual is compared with the numpy model run with a
       known OTA offset (vref shifted by 5 mV).
     - ctia_residual and its residual test, from the CTIA part. Pending.
       The extraction of cap_array_ctia puts 4.84 fF from t1 to t2, b2, vss
       and the substrate, and 3.33 fF from t2, which is more than the budget
       leaves beside the switch.

Cases of the second review
--------------------------

The second review found five more cases by reading the plan, and one more
reader of the revised plan found cases 6 and 7. None of them was simulated
in that review. Each row gives the rule that the later parts must follow.
The severities of cases 1 to 4, 6 and 7 are the review's. Case 5 is rated
high here, against the review's medium, because it lets a row pass on a
failing circuit. Cases 1 and 3 change the frame schedule, and the schedule
module, its numpy model and test_schedule carry them. test_schedule has
simulated cases 1, 3 and 4 on the schematic.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 13 28 8 8 22 17

   * - No.
     - Name
     - Failing case
     - Severity
     - State
     - Rule for the later part
     - Test or run
   * - 1
     - Photodiode charge collected while the current is off
     - The photodiode keeps collecting while sw0 is open. At 6 nA, the 2 us
       of readout and reset put 12 fC on it, and that charge flows into the
       store capacitor when sw0 closes. The store phase ends at
       vref + 0.36 V, the subtract phase still has only 10 us, and two equal
       frames read −60 mV against the 10 mV residual limit. The plan's benches
       set the photocurrent to zero outside integration, which hides this.
     - high
     - built in test_schedule
     - sw0 stays closed during both reset phases, so that the OTA removes the
       collected charge, and opens only for readout. The CTIA benches model a
       continuous photocurrent, the photodiode capacitance and a series sw0.
     - test_schedule has that photodiode model, and its equal-current frame
       reads −1.9, −1.6 and −1.3 mV at tt, slow and fast. ctia_residual and
       ctia_transfer with that photodiode model, from the CTIA part. Pending.
   * - 2
     - .noise run without DC feedback
     - In the .noise run that sizes the OTA noise source, only a capacitor
       joins ``out`` to ``in``. The output sits at a rail, gain and noise
       collapse, and the noise integral is far too small. The dynamic-range
       row can then pass on a circuit whose real noise is 700 uV.
     - high
     - not built yet
     - The .noise run closes the DC loop with a 1 GH inductor from ``out`` to
       ``in``. The bench fails unless ``out`` sits near vref, and the OTA
       noise integral is compared with the sizing part's noise budget.
     - ctia_noise, from the CTIA part, against the noise budget of the sizing
       part. Pending.
   * - 3
     - C1 not reset before its first use
     - C1 powers up at some voltage V0 and no phase clears it before the
       priming frame. V0 then appears in the output of frame 2, the first
       frame that is judged. A bench that starts with both capacitors at
       0 V cannot show this.
     - medium
     - met from a settled supply, on the schematic and extracted
     - A power-up reset holds pos_int, neg_int, sel1 and sel2 high for 1 us
       before the priming frame. One bench starts with charge on both
       capacitors.
     - test_schedule's charged_start case starts from an operating point at
       the corner's supply, with the bias settled. It holds 0.2 V on each
       capacitor before the power-up reset, and its second frame meets
       test_schedule's tolerance at tt, slow and fast, on the schematic and
       extracted (figures in the user guide's CTIA chapter). The model reads
       −200.04 mV there without the power-up reset. Start-up from a supply
       ramp is not covered.
   * - 4
     - vref stated as 0.6 V
     - The plan's port table gives vref as nominally 0.6 V, while the range
       and leakage budgets need 0.57 V. At 0.6 V and a 1.14 V supply the
       PMOS stack keeps 240 mV instead of 270 mV, and the held plate reaches
       1.20 V, which doubles the leakage of the selection switch.
     - medium
     - in the symbol and the schedule bench
     - vref is 0.57 V at every supply, stated with its tolerance in the port
       table, the symbol and the datasheet, and every bench uses it. This is
       a documentation and bench rule for the CTIA part.
     - The ctia symbol states vref = 0.57 V ± 10 mV, and the schedule bench
       runs at 0.57 V. The datasheet's CTIA rows and the 1 FS case of
       ctia_residual at ff, 85 °C and 1.14 V, from the CTIA part. Pending.
   * - 5
     - INL points short of the range ends
     - 31 differences from −1.2 to +1.2 FS in steps of 0.08 put the outer
       points at 0.96 and 1.04 FS (288 and 312 mV). The 305 mV window drops
       312 mV, so the fit ends at 288 mV and the row judges 0.576 V instead
       of 0.6 V. It can pass at about 0.4 % while the true INL is about
       0.6 %.
     - high
     - met on the schematic
     - The 31 differences step from −1.25 to +1.25 FS, which puts points
       exactly at −1 and +1 FS. Those two points are always in the fit and
       in the largest deviation.
     - ctia_transfer's points 4 and 28 are its two ends, chosen by input.
       The post script reads 0.45 and 0.55 % on synthetic transfers bowed
       by those amounts (``tests/test_transfer.py``). Met on the schematic.
   * - 6
     - One calibration pair for gain and offset
     - With +5 mV of output offset, a +FS pair sets full scale so that +1 FS
       lands at vref + 0.300 V and −1 FS at vref − 0.290 V. A transfer bowed
       at the bottom with 0.55 % INL over vref ± 0.3 V then read 0.42 % in a
       numpy model of the bench.
     - medium
     - met on the schematic
     - Calibrate with a +FS and a −FS pair and solve for gain and offset. Set
       the end differences so that their outputs land at vref ± 0.3 V,
       measured once and adjusted once, and hold each end within 2 mV.
     - ctia_transfer calibrates with both pairs in both parities and finds
       offsets of 3.57, 2.25 and 5.64 mV at tt, slow and fast. After one
       adjustment its ends lie within 0.03 mV of their targets. The end
       guard trips at 2.1 mV and holds at 1.9 mV in
       ``tests/test_transfer.py``. Met on the schematic.
   * - 7
     - Calibration without a guard
     - With C1 shorted, one parity reads about 0.5 mV, the calibrated full
       scale becomes about 3.6 uA and drives the photodiode node about 36 V
       down in readout. The deck may not converge, which signoff counts as a
       crash.
     - low
     - met on the schematic
     - When the calibrated gain is more than 25 % off T/(2C), the bench keeps
       the nominal current and the post script prints the deviation from the
       ideal line with the reason.
     - Under cap_shorted_schematic the calibrated gain falls to about half,
       the bench keeps the nominal current, every run finishes and
       ctia_inl/schematic fails at 50.02 to 50.03 % at the three corners.
       The same holds on the layout: under cap_shorted_inl the extracted
       ctia reads 50.02 to 50.03 % and every run finishes.

Findings of the third review
----------------------------

The third review ran the sized OTA and bias cell, the drawn switch cells and
the capacitor array through the frame schedule in short ngspice transients,
and ran 30 mismatch samples of the OTA, before the CTIA was built. Findings
20 and 21 share one cause.

.. list-table:: Findings of the third review
   :header-rows: 1
   :widths: 4 13 28 8 8 22 17

   * - No.
     - Name
     - Failing case
     - Severity
     - State
     - Fix
     - Test or run
   * - 20
     - Stored value depends on the frame parity
     - With one bottom plate shared by both capacitors, the parasitic and
       injected charge scaled the stored value differently in odd and even
       frames. Equal 1 FS currents read +11.6 mV in odd frames and −8.5 mV
       in even frames at tt, and one line through both parities left 1.55 to
       1.63 % INL against the 0.5 % row.
     - high
     - array built
     - The capacitors are mirrored: C1's bottom plate on A with sw5 from its
       top plate to B, C2's bottom plate on B with sw6 from its top plate to
       A. cap_array has a bottom plate for each capacitor (ports t1, t2, b1,
       b2 and vss).
     - cap_array_ctia passes drc, lvs and pex with b1 and b2 in
       ``signoff run signoff/ctia.toml``, and the layout-rule script counts
       each capacitor's units on its own bottom plate. ctia_transfer
       fits each parity alone. On the schematic at tt, slow and fast the two
       slopes agree within 0.004 % and the intercepts within 0.011 mV, and
       inl_pct is at most 0.385 % against 1.55 to 1.63 % with the shared
       plate. On the extracted layout the slopes agree within 0.04 % and
       the intercepts within 0.78 mV, and inl_pct is at most 0.240 %.
       ctia_residual in both parities, from the CTIA part. Pending.
   * - 21
     - Held plate below ground leaks through the short NMOS
     - The shared bottom plate drove C2's held plate to 10 to 26 mV. At ff,
       85 °C and 1.14 V the off cmos_switch_sel leaked 1.07 nA at 0 V and
       2.4 nA at −30 mV, and the 1 FS residual read +23.1 mV in odd frames
       against the 10 mV row.
     - medium
     - built on the schematic
     - The mirrored capacitors of finding 20 keep both held plates between
       about 0.55 and 1.18 V, toward VDD. The selection switches keep their
       1 um PMOS and minimum-length NMOS.
     - The ctia schematic has the mirrored capacitors. In test_schedule's
       full-scale case at ff, 85 °C and 1.14 V the held top plates stay
       between 0.569 and 1.142 V. The 1 FS case of ctia_residual at that
       crossing, from the CTIA part. Pending.
   * - 22
     - OTA offset fills the residual budget
     - The reset leaves ``in`` and ``out`` at vref + Vos, so the offset
       reaches the output unchanged. 30 samples of the first sizing gave
       σ(Vos) = 3.27 mV, which with −4.4 mV of systematic error at 1 FS puts
       the residual at −14.7 mV against the 10 mV row.
     - medium
     - met on the schematic and after extraction
     - The sizing holds σ(Vos) at tt to at most 1.5 mV from the pair, the
       folding sources and the mirror, with Pelgrom coefficients fitted to
       the kit's mismatch models. ota_loop prints offset_mv, and the stretch
       row ota_offset holds 30 samples to 4.5 mV at 3σ about the mean.
     - The sizing gives 1.291 mV (``make sizing``). 60 OTA copies in one
       ngspice run give 1.015 mV (``tests/test_offset.py``). The ota_offset
       row reads −3.67 to +3.86 mV over 30 samples on the schematic and
       −4.34 to +3.81 mV after extraction, σ 1.36 mV (``signoff sim`` and
       ``signoff run`` at commit 7e3e531, OTA chapter). An earlier
       extracted layout drew other mismatch and gave −4.52 mV, just past
       the bound. ctia_residual comes with the CTIA part. Pending.
   * - 23
     - test_schedule's tolerance fails a correct circuit
     - 2 % of full scale is 6 mV. A correct circuit differs from
       V = I·t/C at −FS by 6.9 mV with mirrored capacitors.
     - low
     - met on the schematic
     - test_schedule compares within 12 mV, 2 % of the 0.6 V range. A
       swapped direction or select still differs by 300 to 600 mV.
     - test_schedule at 12 mV passes a correct circuit at tt, slow and fast
       with at most 4.9 mV and catches both schedule faults. Met on the
       schematic.

Found after the reviews
-----------------------

.. list-table:: Found after the reviews
   :header-rows: 1

   * - Name
     - Failing case and state
   * - Lit pairs at ff_hot_low
     - With both frames lit, a held plate near VDD loses charge through its
       select PMOS dummy's gate, and ctia_inl read 1.020 %. A 0.3 um select
       PMOS reads 0.861 %, still a listed miss.
