# kitemirror

Kitemirror is a wideband low-noise transconductance amplifier (LNTA) hard macro for the RF input
of a software-defined radio receiver on IHP SG13G2. It drives a current-mode passive mixer
directly, with at least 30 mS of differential Gm at 1 GHz in the high range and about 6 dB less in
the low range. The technique is the gm-boosted current mirror of "Analysis and Design of a 0.6- to
10.5-GHz LNTA for Wideband Receivers" (IEEE TCAS-II, 2015, Section II): an input gm cell with a
cross-coupled load drives a feedback gm cell whose loop sets a second-order input impedance, and
an output gm cell copies the feedback cell's V-I curve into the mixer.

Every device is the kit's sg13_lv_nmos, sg13_lv_pmos, rppd or cap_cmim, on one 1.2 V rail.

```
 padp -+-> gm_in (gm1, crossed drains, R_int, CM load) --> int_n --Cc--> g_n -+-> gm_fb (gm2) --> drains on padn
       |                                                          vg23 --Rg--+-> gm_out A, B (gm3) --> outn
       +-- Rb -- vbi      input servo (gm_fb): vbi against vb1, drives the PMOS half of each gm2 load
       +-- R_L -- vdd     the other half of gm2's load, which also damps the inputs' common mode
 iref --> bias: vb1, vg23, tail and load gates   cmfb: outp/outn against vb1, drives a quarter of each gm3 load
```

The other side is the mirror image. The design, its derivation and the prediction against ngspice
are in doc/design.rst, the review of the plan in doc/design_review.rst, and the failures met on
the way in doc/design_notes.rst.

## Getting started

```
export PDK_ROOT=/opt/pdk     # the folder that holds ihp-sg13g2
make sim                     # the main job: func and sparam at tt, with their figures
make test                    # what CI runs: the project's tests, then signoff run on each configuration
make datasheet               # the plots and results table of doc/datasheet.rst (doc/plots.py)
```

The project needs ngspice 45, Magic 8.3, Icarus Verilog 13 (for the model's tests), Python 3
with the KLayout module (klayout, from PyPI where Python lacks it), GNU make, the IHP SG13G2 kit
(ihp-sg13g2 0.3.0) under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine
(`signoff help`). `make layout` draws the macro in Magic and writes its GDS, the blocks' GDS and
their extracted netlists under build/, and `make test` does so first. signoff judges every
figure against the locked limits in signoff/kitemirror.limits.toml,
signoff/kitemirror_core.limits.toml and signoff/kitemirror_schematic.limits.toml. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
signoff/pending, which CI prints.

`make datasheet` draws with Debian's python3-matplotlib, which it installs where /usr/bin/python3
lacks it. It reads the report of the last whole `signoff run` of each configuration, so run
`make test` first. It stops with an error naming the missing file until the model writes its
records to build/records (`make datasheet RECORDS=FOLDER` reads them from another folder).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| inp, inn | in | DC at vb1, about 0.6 V, set inside | RF inputs, on the die pads |
| outp, outn | out | DC held at vb1 by the CMFB | RF current outputs to the mixer |
| range_hi | in | static CMOS, 0 or vdd | 1 selects both output branches (high range); the bias settled within 0.5 us of a change on the design before the corner repairs, not rerun since |
| iref | in | 100 uA sunk, about 0.4 V | bench reference current |
| vdd, vss | supply | 1.2 V | one rail |

Every pin is a Metal5 label on the edge of the macro (708 um by 168 um): inp, inn, range_hi, vdd
and vss on the left, outp, outn and iref on the right. The IP draws 18.2 mA at tt. Gm is the differential load current over the differential pad
voltage; S11 is taken at the source side of the bond wires against 100 ohm.

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| Supply vdd | 1.08 V | 1.2 V | 1.32 V |
| Temperature | -40 C | 27 C | 85 C |
| Source | | 100 ohm differential, 1.6 nH and 1 ohm a side, 200 fF a pad | |
| Load | | 10 pF cap_cmim in series with 50 ohm rppd a side | |

## Results

The core is drawn in Magic (layout/kitemirror.tcl, doc/layout.png) and signed off in three
configurations, each run whole in CI:

| Configuration | Netlist | Rows |
|---|---|---|
| signoff/kitemirror.toml | the five blocks extracted (capacitance only, fingers merged), joined by circuits/kitemirror.spice with its route estimates | every row of the specification but gm_drawn, and the project rows below but headroom and noise_groups |
| signoff/kitemirror_core.toml | the whole macro extracted, routes included | DRC (the kit's KLayout deck), LVS and gm_drawn, at tt, ss_hot and ff_cold |
| signoff/kitemirror_schematic.toml | the schematic | headroom and noise_groups, whose benches read transistor parameters and per-device noise by instance path, which an extracted netlist renumbers |

The tables give the worst corner of tt, ss_hot, ss_cold and ff_cold, and the worst of 30 mismatch
samples at each corner where the row runs them, from `signoff run` on each configuration.
doc/design.rst sets each extracted figure beside the schematic's.

| Row | Limit | tt | Worst | Netlist | Status |
|---|---|---|---|---|---|
| Gm at 1 GHz from power-up (function_tt, function) | at least 30 mS | 45.6 mS | 38.1 mS, ss_hot | blocks extracted | met |
| Supply power, tt | at most 24 mW | 21.8 mW | tt only | blocks extracted | met |
| S11, 0.4 to 2.5 GHz | at most -7 dB | -12.3 dB | -10.9 dB, ss_hot | blocks extracted | met |
| Gm at 1 GHz | at least 30 mS | 45.7 mS | 38.1 mS, ss_hot | blocks extracted | met |
| Gm at 1 GHz of the whole macro (gm_drawn) | at least 30 mS | 45.5 mS | 37.8 mS, ss_hot | macro extracted | met |
| Gm at 1 GHz, 30 mismatch samples at every corner | at least 30 mS | 44.2 mS worst sample | 37.3 mS, ss_hot sample | blocks extracted | met |
| Noise figure at 1 GHz | at most 5 dB | 5.13 dB | 5.86 dB, ss_hot | blocks extracted | missed, pending |
| Phase margin, gm-boost loop | at least 45 deg | 180 deg (no 0 dB crossing) | 180 deg | blocks extracted | met |
| Phase margin, CMFB loop | at least 45 deg | 69.6 deg | 61.4 deg, ff_cold | blocks extracted | met |
| Low-range Gm step | 5 to 7 dB | 5.74 dB | 5.60 dB, ss_hot | blocks extracted | met |
| Low-range IIP3, -25 dBm at 2.0 and 2.5 GHz | at least -2 dBm | -0.69 dBm | -1.66 dBm, ss_cold | blocks extracted | met |
| Model against transistors | at most 1 dB | | | | pending, the model is not built |
| Stretch: high-range IIP3 | at least +6 dBm | -1.23 dBm | -2.25 dBm, ss_cold | blocks extracted | missed |
| Stretch: S11 to 3 GHz | at most -10 dB | -12.3 dB | -10.9 dB, ss_hot | blocks extracted | met |

The project's own rows:

| Row | Limit | tt | Worst | Netlist | Status |
|---|---|---|---|---|---|
| Gm from power-up, 8 mismatch samples at ss_cold (startup_mismatch) | at least 30 mS | | 47.1 mS | blocks extracted | met |
| Common-mode boost loop peak, 30 samples (cm_loop_peak) | at most -6 dB | -12.1 dB | -9.2 dB, ss_cold | blocks extracted | met |
| CMFB loop gain at 1 MHz, both ranges, 30 samples (cmfb_gain_1m) | at least 20 dB | 33.2 dB | 27.3 dB, ss_hot | blocks extracted | met |
| Input servo phase margin, 30 samples (pm_servo) | at least 45 deg | 86.1 deg | 84.2 deg, ss_cold | blocks extracted | met |
| Supply current ripple on a 20 us power-up ramp (ramp_ripple) | at most 0.5 mA | 0.02 mA | 0.05 mA, ss_cold | blocks extracted | met |
| Outputs' common mode against vb1, 30 samples (vout_offset) | within 30 mV | -7.7 to 13.3 mV | 13.5 mV, ff_cold | blocks extracted | met |
| Least stack headroom that the headroom bench prints (headroom) | at least 50 mV | 58 mV | 58 mV, tt | schematic | met |
| Noise outside the device groups of noise_shares (noise_groups) | within 1 % | 0.00 % | 0.00 %, every corner | schematic | met |

The common-mode boost loop never reaches 0 dB, and neither does the differential one, so
pm_boost has no crossing to measure. The input servo crosses between 4.8 and 7.6 MHz. `make crossings` runs
the benches on the schematic outside CI at the crossings that no signoff corner holds, and
`make crossings-drawn` runs sparam, ranges and the low-range IIP3 bench there on the extracted
blocks. The low-range IIP3 once missed its limit at ff and 85 C. Since the repair of the tails'
drain voltage (doc/design_notes.rst) it holds at every supply and passive corner there, -1.65 dBm
at worst (extracted, ff, wcs passives, 85 C, 1.32 V). `make records-source`
runs the loop and func benches on the extracted blocks with the source open and shorted, at every
corner, and doc/records.rst holds the figures.

The parts not built yet stand in signoff/pending: the bench that compares the real-number model
(model/, doc/design.rst) with the transistors, and the planted circuit fault that needs it. The
IP has no synthesised logic: range_hi is a static pin decoded by one inverter in gm_out, so the
specification's logic checks have nothing to judge.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block (gm_in, gm_fb, gm_out, cmfb, bias) and kitemirror.spice, which wires them |
| benches/ | ngspice decks, the shared fixture, the post scripts that compute loop margins, IIP3 and power-up ripple, and records_source.py, which tabulates `make records-source` |
| benches/headroom.spice, benches/noise_shares.spice | the decks that read devices inside the macro: gm1's current and each stack device's headroom, and the noise share of each device group |
| layout/ | kitemirror.tcl, the Magic script that draws the blocks and the macro; finish.py (EXTBlock, block GDS), merge.py (fingers merged), extract.toml (for `signoff extract`) and picture.py (doc/layout.png) |
| signoff/ | the three configurations, the locked limits and the list of open items (pending) |
| doc/ | datasheet, design (with the layout and the model), design review, design notes, records of the runs outside CI, layout.png, and plots.py, which draws the datasheet's plots and writes its results table (results.rst) |
| model/ | kitemirror.sv, the real-number model, its testbench kitemirror_tb.sv, example.params, and records.py, which runs the model's records |
| tests/ | tests of the benches', merge.py's and the model's own arithmetic; tests/cases holds their inputs, tests/faults the planted faults |
