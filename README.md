# manhattan-opamp-cells

manhattan-opamp-cells is a Python library of analog layout primitives for the
IHP SG13G2 1.2 V CMOS devices (sg13_lv_nmos, sg13_lv_pmos and cap_cmim). The
primitives are laygo2 templates placed on a technology grid that the library
defines for the kit, and the layouts are written to GDS with klayout.db. Each
cell also has a schematic netlist, written from its circuit description and
never from its layout, so that LVS compares two independent descriptions.

The library is being built toward one block, the CTIA frame-difference
integrator of a motion-detecting smart pixel. The specification of that block
is `signoff/ctia.limits.toml`.

## What is built

| cell | what it is |
|---|---|
| cmos_switch_min | transmission gate, NMOS and PMOS 2 x 0.5 um / 0.13 um, with half-size compensation dummies on `b` |
| cmos_switch_com | the CTIA's commutator switches sw1 to sw4, at the size that `sizing/ctia.toml` chooses (now 2 x 0.5 um / 0.13 um) |
| cmos_switch_sel | the CTIA's capacitor selection switches sw5 and sw6, from the sizing, NMOS 2 x 0.5 um / 0.13 um and a 1 um long PMOS of the narrowest finger (now 2 x 0.3 um) |
| cmos_switch_pd | the photodiode switch sw0 of the CTIA benches, from the sizing (now 2 x 0.5 um / 0.13 um) |
| nmos_ringed | sg13_lv_nmos 2 x 1 um / 0.13 um with a shorted dummy finger at each end, in a substrate ring |
| pmos_ringed | sg13_lv_pmos 2 x 1 um / 0.13 um with end dummies, in an n-well ring |
| ota_pair | the OTA's input pair, sg13_lv_nmos 8 x 1.87 um / 2 um a side in ABBAABBA over BAABBAAB rows with end dummies, in a substrate ring, 25.80 x 6.66 um |
| diff_pair_pmos | sg13_lv_pmos pair, 4 x 1 um / 0.5 um a side in ABBAABBA order, in an n-well ring |
| ota_mirror | the OTA's wide-swing NMOS cascode mirror, mirror 0.84 um / 6 um and cascodes 2 x 0.66 um / 2 um, 27.72 x 5.82 um |
| cascode_mirror_pmos | PMOS cascode mirror with diode-connected input side, mirror 2 x 1 um / 1 um and cascodes 1 um / 0.5 um |
| cap_array_ctia | the CTIA's two 201 fF cap_cmim capacitors, each on its own bottom plate with a vss shield between the two, 4 columns of 2 units of 4.30 x 7.66 um in A B B A order inside a ring of dummy units, turned so that its bridges stand at the sides, 31.76 x 32.00 um |
| cap_array_small | two capacitors of 2 units of 2.68 x 2.24 um each in one row, each on its own bottom plate, with its dummy ring |
| ota_folded_cascode | the CTIA's folded-cascode OTA, NMOS input pair, PMOS folding sources and cascodes, wide-swing NMOS mirror, 29.58 x 24.09 um |
| ota_bias | the OTA's bias cell, vbn, vbp, vcn and vcp from a 250 nA reference drawn out of vbp, 29.58 x 12.75 um |
| ctia | the frame-difference CTIA: ota_folded_cascode, a strip of four commutator and two select switches above it in shared rings, and cap_array_ctia over both, 31.76 x 32.00 um |

The pair ports are `d1`, `d2`, `g1`, `g2`, `s` and the body net, and the
mirror ports are `in`, `out`, `vc` (wide-swing only) and the body net. The
array ports are `t1` and `t2` (top plates), `b1` and `b2` (the bottom plates
of C1 and C2) and `vss` (the dummies). The switch ports are `a` (driven side), `b` (the side that floats when the switch
is open), `en` (NMOS gate), `en_b` (PMOS gate), `vdd` and `vss`.
The OTA ports are `inp`, `inn`, `out`, the four biases `vbn`, `vbp`, `vcn`
and `vcp`, `vdd` and `vss`, and the bias cell has the four biases, `vdd` and
`vss`. The CTIA ports are `in`, `out`, `vref` (0.57 V), the four biases, the
eight switch controls `pos_int`, `neg_int`, `sel1`, `sel2` and their `_b`
complements, `vdd` and `vss`. The OTA, the bias cell and the CTIA have
xschem symbols in `views/symbols`, written by `make views`, and LEF
abstracts in `views/lef`, written by Magic's `lef write` from the built GDS
(`make lef`). Their layouts are placed by `manhattan/blocks` from the rows of
the primitives, and signoff simulates them with R and C from Magic.
Everything the plan holds beyond these cells is listed in `signoff/pending`.

## Sizing

The OTA, its bias cell and the CTIA capacitors are sized by the gm/ID method
from ngspice lookup tables of the kit's devices at every corner of the
specification. The OTA's input pair and folding sources are then grown until
σ(Vos) at tt, from Pelgrom coefficients that the project fits to the kit's
mismatch models, meets its 1.5 mV budget. `make sizing` builds the tables and
the Pelgrom fit into `build/tables` and writes the sizes and the estimated
figures at each corner into `build/sizing`, and `make update-sizing` copies
them into `sizing/` for a commit. The user
guide's Sizing chapter gives the chosen sizes, the figures and the checks.

| file | holds |
|---|---|
| sizing/ota_folded_cascode.toml | OTA and bias device sizes, per corner the gain, edge gains, unity-gain frequency, phase margin and input noise estimates, and σ(Vos) at tt with each group's part and gate area |
| sizing/ctia.toml | capacitor units, per corner the capacitance, full-scale current, noise budget and dynamic range, the switch sizes of each role with the figures that decided them, and the design budgets that the switches go over |

The switches are sized from the project's own ngspice runs of each candidate
transmission gate (`build/tables/CORNER_switch_ROLE.txt`), because their
sources reach 0.87 V and the gm/ID tables stop at a VSB of 0.4 V. The user
guide's CTIA chapter gives the runs and the choice.

## Benches

`benches/ota_loop.sp` holds the OTA in unity feedback into 0.5 pF and
measures its loop gain with a Tian probe, its unity-gain frequency, phase
margin and supply current, and its open-loop gain at vref ± 0.31 V. It also
prints offset_mv, the output's offset from vref in unity feedback. The
stretch row ota_offset in `signoff/ctia.toml` compares its mean ± 3σ over
30 mismatch samples at tt with ± 4.5 mV. Like every stretch row it is
printed and gates nothing in signoff, so `tests/test_offset.py` holds 60
OTA copies in one ngspice run to the same bound. It prints idd_bias_ua, the
bias cell's own supply current with its 250 nA reference, which no row
holds. The user guide's OTA chapter gives the figures after extraction and
on the schematic at every corner, over the samples and at twelve crossings.

```
signoff sim signoff/ctia.toml ota_loop               # the three corners and the 30 samples at tt, extracted, after make layouts
signoff sim signoff/ctia.toml ota_loop --schematic   # the same on the schematic netlists
make crossings                                       # ota_loop and ctia_transfer at the crossings in signoff/crossings.toml, outside CI
make characterise                                    # the crossings again, with Bode and transfer plots in doc/pictures
make datasheet                                       # make signoff and make characterise, then doc/datasheet.rst
```

`benches/ctia_schedule.sp` runs the CTIA on its frame schedule, with
ota_bias fed by 250 nA, a continuous photocurrent through sw0 on 100 fF and
0.5 pF on `out`. It includes `benches/ctia_schedule.inc`, the control sources
that `python -m manhattan.ctia.schedule` writes (`make schedule`), and a case
file with the photocurrent. `tests/test_schedule.py` runs it on the
schematic and on the extracted netlists of ctia and ota_bias (`make
extracted`, which `make pytest` runs first) at tt, slow and fast, and holds
the output at readout and v(a) − v(b) in the store phase within 12 mV of the
numpy charge model in `manhattan/ctia/model.py`, and the readout within
12 mV of the frame difference. `python -m pytest -s tests/test_schedule.py`
prints every case.

`benches/ctia_transfer.sp` measures the CTIA's difference transfer for the
ctia_inl row, with the same photodiode, bias and load as the schedule bench.
It calibrates the full scale and the output offset at each corner with a
+FS and a −FS pair in both parities, sets the two end differences so that
their outputs land at vref − 0.3 V and vref + 0.3 V and adjusts each once,
and then sweeps 31 differences in both parities, each from the dark and,
between the ends, once more between two lit frames. Its sequence is
`benches/ctia_transfer.inc`, written by `python -m manhattan.ctia.transfer`
(`make schedule`). The post script `python -m benches.ctia_transfer` fits
one line through the 96 points of both sweeps between the ends and prints
inl_pct, inl_dark_pct for the sweep from the dark alone, lit_shift_mv, the end
errors, the fit of each parity and swap_error_mv, the change of a stored
full-scale value across the even capacitor swap, which the project row
ctia_swap holds to ±12 mV. signoff runs it on the extracted CTIA with R and C
from Magic at tt, slow, fast and ff_hot_low (ff, 85 °C, 1.14 V), which
`signoff/ctia.toml` adds as a corner. ctia_inl misses at ff_hot_low with both
frames lit and is listed in `signoff/pending`, and the project row
ctia_inl_met holds it at the other three corners. The user guide's CTIA
chapter gives the method, the guards and the figures.

```
signoff sim signoff/ctia.toml ctia_transfer          # the four corners, extracted, about 7 minutes each
make transfer-plots                                  # the transfer and INL plots from the last make signoff
```

`doc/datasheet.rst` gives the OTA's ports, the worst value of each OTA row after extraction
and the figures at every corner and crossing, with the plots. It names the
signoff version, the verdict and the commit that it was written at, and it
is never edited by hand.

## Technology grid

| item | value |
|---|---|
| database unit | 1 nm |
| placement grid and vertical tracks (Metal1, Metal3) | 0.48 um |
| horizontal tracks (Metal2, Metal4) | 0.42 um |
| MOS finger pitch | l + 2 Cnt.f + Cnt.a, rounded up to 20 nm, at least 0.96 um |

Layer numbers are read from the kit under `$PDK_ROOT/ihp-sg13g2`, so the kit
must be installed there. The MOS template takes `type`, `w` (per finger),
`l`, `nf`, `dummies` (per row end) and `sd_short`, and exposes `S`, `D` and
`G` as Metal2 rails on horizontal tracks.

## Use

You need Python 3.11 or newer, ngspice, the kit in `$PDK_ROOT`, and the `signoff`
command on your PATH. `signoff` is the project's sign-off tool. It runs the
kit's DRC deck, LVS with Magic and netgen, extraction, and the benches of the
specification.

```
pip install ".[test]"
make          # writes build/gds/CELL.gds, build/netlist/CELL.spice, build/sizing, build/views, build/benches and build/views/lef
make test     # runs pytest, make check-layout, then signoff run signoff/ctia.toml
```

`make check-layout` holds every built GDS to the library's own layout rules
against its schematic netlist: closed guard rings, end dummies on matched
rows, a dummy ring on capacitor arrays, capacitor units that match the
schematic, half-W compensation dummies and common centroids. The user guide's Layout rules chapter describes them.

`make check-layout` also runs the kit's KLayout antenna rules on each cell in
`ANTENNA_CELLS`, which lists the CTIA. signoff does not check antennas, so
this is the flow's only antenna check. You can run it on any GDS with one top
cell as `python -m manhattan.checks.antenna GDS --out DIR`. It prints each
violation with its rule and place and ends with a line that starts with
ANTENNA PASS, ANTENNA FAIL (exit 1) or ANTENNA ERROR (exit 2). A check that
cannot run or whose report cannot be read never passes.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every check that failed is on the pending list, and
`SIGNOFF FAIL` fails `make test`. CI runs `.ci/run`, which installs what it
uses and calls `make test`.
