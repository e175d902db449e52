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
```

The project needs ngspice 45, Python 3 (standard library only), GNU make, the IHP SG13G2 kit
(ihp-sg13g2 0.3.0) under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine
(`signoff help`). signoff judges every figure against the locked limits in
signoff/kitemirror.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure stands in signoff/pending, which CI prints.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| inp, inn | in | DC at vb1, about 0.6 V, set inside | RF inputs, on the die pads |
| outp, outn | out | DC held at vb1 by the CMFB | RF current outputs to the mixer |
| range_hi | in | static CMOS, 0 or vdd | 1 selects both output branches (high range); the bias settles within 0.5 us of a change |
| iref | in | 100 uA sunk, about 0.4 V | bench reference current |
| vdd, vss | supply | 1.2 V | one rail |

The IP draws 18.6 mA at tt. Gm is the differential load current over the differential pad
voltage; S11 is taken at the source side of the bond wires against 100 ohm.

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| Supply vdd | 1.08 V | 1.2 V | 1.32 V |
| Temperature | -40 C | 27 C | 85 C |
| Source | | 100 ohm differential, 1.6 nH and 1 ohm a side, 200 fF a pad | |
| Load | | 10 pF cap_cmim in series with 50 ohm rppd a side | |

## Results

Every figure is from the schematic (ngspice, the kit's models), from `signoff run` on
signoff/kitemirror.toml; worst corner of tt, ss_hot, ss_cold and ff_cold. The specification asks
for S11, Gm and NF on the extracted core, and the core is not drawn yet, so those rows are met
on the schematic only.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Gm at 1 GHz from power-up (function_tt, function) | at least 30 mS | 50.2 mS | 41.1 mS, ss_hot | met |
| Supply power, tt | at most 24 mW | 21.5 mW | tt only | met |
| S11, 0.4 to 2.5 GHz | at most -7 dB | -15.1 dB | -12.4 dB, ss_hot | met on the schematic |
| Gm at 1 GHz | at least 30 mS | 50.2 mS | 41.1 mS, ss_hot | met on the schematic |
| Gm at 1 GHz, 30 mismatch samples | at least 30 mS | 49.5 mS worst sample | tt only | met on the schematic |
| Noise figure at 1 GHz | at most 5 dB | 4.94 dB | 5.64 dB, ss_hot | missed, pending |
| Phase margin, gm-boost loop | at least 45 deg | 180 deg (no 0 dB crossing) | 180 deg | met |
| Phase margin, CMFB loop | at least 45 deg | 63.1 deg | 55.0 deg, ff_cold | met |
| Low-range Gm step | 5 to 7 dB | 5.59 dB | 5.44 dB, ss_hot | met |
| Low-range IIP3, -25 dBm at 2.0 and 2.5 GHz | at least -2 dBm | -0.54 dBm | -1.85 dBm, ss_cold | met |
| Gm from power-up, 8 mismatch samples at ss_cold (project row) | at least 30 mS | | 45.2 mS worst sample | met |
| Model against transistors | at most 1 dB | | | pending, the model is not built |
| Stretch: high-range IIP3 | at least +6 dBm | -0.99 dBm | -2.78 dBm, ss_cold | missed |
| Stretch: S11 to 3 GHz | at most -10 dB | -14.8 dB | -12.4 dB, ss_hot | met |

The common-mode boost loop never reaches 0 dB (peak -9.6 dB at tt, -5.1 dB at ss_cold), and the
differential one peaks at -3.5 to -5.9 dB, so pm_boost has no crossing to measure. The inputs sit within
8 mV of vb1 at every corner. `make crossings` runs sparam and func at the crossings outside CI
(doc/design_notes.rst).

The parts not built yet stand in signoff/pending: the real-number SystemVerilog model and its
bench, the layout of the core and its analog configuration, and the planted faults that need
them. The IP has no synthesised logic: range_hi is a static pin decoded by one inverter in
gm_out, so the specification's logic checks have nothing to judge.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block (gm_in, gm_fb, gm_out, cmfb, bias) and kitemirror.spice, which wires them |
| benches/ | ngspice decks, the shared fixture and the post scripts that compute loop margins and IIP3 |
| signoff/ | the configuration, the locked limits and the list of open items (pending) |
| doc/ | design, design review, design notes |
| tests/ | tests of the benches' own arithmetic; tests/cases holds their inputs |
