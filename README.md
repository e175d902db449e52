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
 iref --> bias: vb1, vg23, tail and load gates   cmfb: outp/outn against vb1, drives a third of each gm3 load
```

The other side is the mirror image. The design, its derivation and the prediction against ngspice
are in doc/design.rst, the review of the plan in doc/design_review.rst, and the failures met on
the way in doc/design_notes.rst.

## Getting started

```
export PDK_ROOT=/opt/pdk     # the folder that holds ihp-sg13g2
make sim                     # the main job: draws and extracts the blocks, then func and sparam at tt on them
make test                    # what CI runs: the project's tests, then signoff run on each configuration
make datasheet               # the plots and results table of doc/datasheet.rst (doc/plots.py)
```

On a fresh clone `make sim` first runs `make layout` (Magic draws the macro, signoff extracts the
five blocks, layout/merge.py merges their fingers), then simulates the func and sparam benches at
tt on the extracted blocks. It took 3 minutes 28 seconds here, beside a whole CI run, and ends
with the benches' figures (sparam also at 80 and 120 uA of iref, for the window rows) and one line
a row, for example `row gm, met: 54.71218 mS (at least 30) at tt`, `row s11, met: -10.23633 dB (at
most -7) at tt` and `row power, met: 23.65229 mW (at most 24) at tt`. It is not a sign-off, and it
says so in its last line.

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
lacks it. It reads the report of the last whole `signoff run` of each configuration and the
model's records in build/records, so run `make test` and `make records-linearity` first. A missing
report or record stops it with an error that names the file.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| inp, inn | in | DC at vb1, set inside: 0.63 V at tt, 0.60 to 0.70 V over the corners | RF inputs, on the die pads |
| outp, outn | out | DC held at vb1 by the CMFB: 0.63 V at tt, within 10 mV of vb1 over mismatch | RF current outputs to the mixer |
| range_hi | in | CMOS, 0 or vdd | 1 selects both output branches (high range); after a change while running, Gm is within 0.5 dB of its final value in 0.19 us at most (low to high, ss_cold) and within 10 ns from high to low (switch bench, range_settle row) |
| iref | in | 100 uA sunk, 0.38 V at tt, 0.36 to 0.46 V over the corners | bench reference current; at 0 the macro is off (0.146 mA at most, off_idd row), and it is on from 21 to 39 uA rising and off from 22 to 5 uA falling (trip bench) |
| vdd, vss | supply | 1.2 V | one rail |

Every pin is a label on the edge of the macro (1128 um by 378 um): inp and inn (6 um squares of
TopMetal2) and range_hi (Metal5) on the left, outp and outn (TopMetal2) and iref (Metal5) on the
right, and vdd and vss, TopMetal1 buses 28 um wide along the upper and lower edges, labelled at
the middle. The IP draws 19.7 mA at tt (23.65 mW in the func bench). The DC levels are the schematic's operating point at the signoff corners, in the
sparam bench's fixture, and the outputs' spread is the vout_offset row over 30 mismatch samples a
corner. Gm is the differential load current over the differential pad voltage. S11 is taken at
the source side of the bond wires against 100 ohm.

The macro is powered down by removing iref. A detector in the bias block then opens a footswitch
under the input pair, and every mirror is off. With iref at 0 after power-up it draws 0.097 to
0.146 mA (off_idd row), and when iref returns Gm is within 0.5 dB of its settled value after
0.30 to 0.38 us (wake_time row). These figures are from the blocks extracted at the four
corners. Between the detector's trip point and about 74 uA (ff_cold, schematic) the macro is on
but its inputs sit high and it draws up to 28 mA. The Gm row is met at 100 uA of iref. At 80 and
at 120 uA the drawn core keeps at least 31.2 mS at every corner, but at 120 uA and ss its inputs
sit 47 to 49 mV below vb1 (signoff sim of signoff/kitemirror_core.toml, sparam, at iref of 80 and
120 uA), where the extracted blocks hold them within 6.8 mV (iref_window_cm row).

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
| signoff/kitemirror.toml | the five blocks extracted (capacitance only, fingers merged), joined by circuits/kitemirror.spice with its route estimates | every row of the specification but those of the drawn core, and the project rows below but headroom and noise_groups |
| signoff/kitemirror_core.toml | the whole macro, routes included, extracted by signoff with its wiring's resistance and capacitance | DRC (the kit's KLayout deck), LVS, and s11_drawn, gm_drawn and nf_drawn at the four corners and at ff_hot_low (ff, bcs passives, 85 C, 1.08 V); the project rows idd_drawn (tt), cap_side and couple_mirror |
| signoff/kitemirror_schematic.toml | the schematic | headroom and noise_groups, whose benches read transistor parameters and per-device noise by instance path, which an extracted netlist renumbers |

doc/datasheet.rst holds the results at every corner, generated from the reports of these runs
(doc/results.rst), with the curves of S11, Gm and NF and the model's linearity records.
doc/design.rst gives the drawn macro's figures beside the blocks'.

The specification's S11, Gm and NF rows are given here for the drawn core, extracted with its
wiring's resistance (signoff/kitemirror_core.toml), which is the chip:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot_low |
|---|---|---|---|---|---|---|
| s11_drawn | at most -7 dB | -8.26 dB | -7.83 dB | -8.54 dB | -8.54 dB | -7.66 dB |
| gm_drawn | at least 30 mS | 41.30 mS | 33.51 mS | 42.49 mS | 48.90 mS | 34.53 mS |
| nf_drawn | at most 5 dB | 5.26 dB (missed) | 6.06 dB (missed) | 4.41 dB | 4.39 dB | 6.29 dB (missed) |

NF is missed on the drawn core at tt, ss_hot and ff_hot_low, and stands in signoff/pending with
its figures. The wiring's resistance in the RF paths still costs about 0.9 dB at tt
(doc/design.rst, Layout, and doc/design_notes.rst, "Noise figure of the drawn core"). Every other
row of the specification holds at every corner. `signoff run` ends in SIGNOFF PASS for
signoff/kitemirror.toml and signoff/kitemirror_schematic.toml, and in SIGNOFF OPEN for
signoff/kitemirror_core.toml, whose nf_drawn and couple_mirror rows stand in signoff/pending. The
rows closest to their limits, from the whole `signoff run` of each configuration (the extracted
blocks unless marked):

| Row | Limit | Worst figure | Margin |
|---|---|---|---|
| nf (blocks) | at most 5 dB | 4.77 dB at ss_hot (4.10 dB at tt) | 0.23 dB |
| iip3_low | at least -2 dBm | -1.87 dBm at ss_cold | 0.13 dB |
| s11_drawn (drawn core) | at most -7 dB | -7.66 dB at ff_hot_low | 0.66 dB |
| idd_drawn (drawn core) | at least 19.2 mA, tt | 19.38 mA | 0.18 mA |
| range_step | 5 to 7 dB | 5.52 dB at ss_hot | 0.52 dB |
| power | at most 24 mW, tt | 23.65 mW | 0.35 mW |
| headroom (project, schematic) | at least 50 mV | 54.7 mV, tt, worst of 30 samples | 4.7 mV |

The two stretch rows are missed and gate nothing: high-range IIP3 (+6 dBm) at -2.13 dBm worst
(ss_cold), and S11 to 3 GHz (-10 dB) at -7.77 dB worst (ss_hot). With fast transistors at 85 C, low-range
IIP3 misses its -2 dBm row at both ends of the supply range (-2.90 dBm at 1.08 V and -3.85 dBm at
1.32 V on the schematic, make crossings; -3.00 and -3.89 dBm on the extracted blocks, make
crossings-drawn). vb1 sits lowest there and leaves the pairs of gm2 and gm3 little drain
voltage. doc/design_notes.rst gives the cause and the attempts.

The drawn core's Gm at tt lies 2.4 dB under the blocks' 54.63 mS, mostly through its
wiring's resistance (rc_gm_vs_blocks in signoff/pending), and it draws 19.38 mA against the
blocks' 19.7 mA. Its differential pairs' wiring differs by 1.27 % at most between the halves
(cap_side, at most 3 %), and a coupling to vss differs from its mirror image by 1.77 fF
(couple_mirror, at most 1 fF, pending), because each pair's two routes lie at different heights
of the channel. One ring per array is not yet drawn (pending). doc/design.rst (Layout) gives the
supply network, the current-density table and the symmetry figures.

The real-number model (model/kitemirror.sv, doc/design.rst) runs in Icarus Verilog. The model
bench (benches/model.py, a command bench of signoff/kitemirror.toml) simulates the blocks at each
corner, writes the model's parameters from them, runs the model in both ranges, and compares its
Gm at 1 GHz with the whole circuit's. The worse range differs by at most 0.1 dB at the four
corners.

Two planted circuit faults and one layout fault run in CI as [[fault]] entries, each a patch
applied to a copy that rebuilds the drawing: the input servo's inputs swapped (caught by gm), the
degeneration resistor of gm_out's branch B with w and l swapped, which lowers the range step from
5.6 to 3.0 dB at tt (caught by range_step), and one
input-pair unit drawn on the other side (caught by LVS).

The IP has no synthesised logic. range_hi is decoded by one inverter in gm_out, and the reference
detector drives the footswitch through three inverters in bias, so the specification's logic checks (a self-checking logic bench, a reset test in Icarus, the
OpenROAD flow and its slack) have nothing to judge.

### Outside CI

| Target | Runs | Results |
|---|---|---|
| `make crossings`, `make crossings-drawn` | the benches at the crossings of supply, temperature and passives that no signoff corner holds, on the schematic and on the extracted blocks | doc/design_notes.rst |
| `make records-source` | the loop and func benches with the source open and shorted, at every corner | doc/records.rst |
| `make records-linearity` | the model's two-tone IIP3 against tone spacing, and its compression by a blocker, at tt | doc/records.rst, doc/datasheet.rst |
| `make records-iip3` | the transistors' IIP3 at the specification's tones beside the model's, at every corner | doc/records.rst |
| `make datasheet` | the datasheet's plots and results table (doc/plots.py) | doc/datasheet.rst |

## Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block (gm_in, gm_fb, gm_out, cmfb, bias) and kitemirror.spice, which wires them |
| benches/ | ngspice decks, the shared fixture, the post scripts that compute loop margins, IIP3, power-up ripple and settling times (settle.py, for the wake and switch benches), and records_source.py, which tabulates `make records-source` |
| benches/headroom.spice, benches/noise_shares.spice | the decks that read devices inside the macro: gm1's current, the headroom of every stack device on both sides and in both ranges with the differential output DC, and the noise share of each device group |
| layout/ | kitemirror.tcl, the Magic script that draws the blocks and the macro; finish.py (EXTBlock, block GDS), merge.py (fingers merged), extract.toml (for `signoff extract`) and picture.py (doc/layout.png) |
| signoff/ | the three configurations, the locked limits and the list of open items (pending) |
| doc/ | datasheet, design (with the layout and the model), design review, design notes, records of the runs outside CI, layout.png, and plots.py, which draws the datasheet's plots and writes its results table (results.rst) |
| model/ | kitemirror.sv, the real-number model, its testbench kitemirror_tb.sv, example.params, and records.py, which runs the model's records |
| tests/ | tests of the benches', merge.py's and the model's own arithmetic; tests/cases holds their inputs, tests/faults the planted faults |
