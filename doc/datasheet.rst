Kitemirror datasheet
====================

Kitemirror is a wideband low-noise transconductance amplifier for the RF input of a
software-defined radio receiver, built as a hard macro on IHP SG13G2. It turns the differential
voltage on two die pads into a differential current that drives a current-mode passive mixer
directly. The core is a gm-boosted current mirror: an input cell and a feedback cell close a loop
that sets the input impedance, and an output cell of two branches copies the feedback cell's V-I
curve into the mixer. One branch is switched off in the low range, which lowers Gm by about
6 dB. The macro measures 1128 um by 378 um, runs from one 1.2 V rail and uses only the kit's
sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim.

Pins
----

Every pin is a label on the edge of the macro. inp and inn (6 um squares of TopMetal2) and
range_hi (Metal5) leave on the left edge, outp and outn (TopMetal2) and iref (Metal5) on the right
edge. vdd and vss are TopMetal1 buses 28 um wide along the upper and lower edges, labelled at the
middle of the macro.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - inp, inn
     - input
     - DC at vb1, set inside the macro: 0.63 V at tt, 0.60 to 0.70 V over the corners
     - RF inputs, bonded to the die pads
   * - outp, outn
     - output
     - DC held at vb1 by the output CMFB, within 10 mV over mismatch
     - RF output currents into the mixer
   * - range_hi
     - input
     - CMOS, 0 or vdd
     - high range (both output branches) when asserted; may change while running (range_settle row)
   * - iref
     - input
     - 100 uA sunk, 0.38 V at tt, 0.36 to 0.46 V over the corners
     - reference current of the bias block; the macro is off without it (off_idd row)
   * - vdd, vss
     - supply
     - 1.2 V
     - the only rail

The DC levels are the schematic's operating point at the four signoff corners, in the sparam
bench's fixture, and the outputs' spread is the vout_offset row over 30 mismatch samples a corner.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Source
     -
     - 100 ohm differential, through 1.6 nH and 1 ohm of bond wire and 200 fF of pad a side
     -
   * - Load
     -
     - 10 pF cap_cmim in series with 50 ohm rppd a side
     -

Gm is the differential load current over the differential pad voltage. S11 is taken at the source
side of the bond wires against 100 ohm. NF leaves out the noise of the mixer's load resistors
and holds the source at 290 K.

Results
-------

Every row is judged at the corners below. The passives follow the process (wcs at ss, bcs at ff).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
   * - tt
     - tt
     - 1.2 V
     - 27 C
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
   * - ff_hot_low (drawn core only)
     - ff
     - 1.08 V
     - 85 C

The tables are generated from the reports of the last whole ``signoff run`` of each
configuration. Each cell holds the figure at one corner, and for a row with mismatch samples the
worst sample at that corner. The worst corner is in bold, and a blank cell is a corner that the
row does not run. The figures come from three netlists.

- Blocks extracted (signoff/kitemirror.toml) are the five blocks extracted from the layout with
  their capacitance and merged fingers, joined by circuits/kitemirror.spice with its estimates of
  the routes between them. Every row but gm_drawn, headroom and noise_groups runs on them, and so
  do the S11, Gm and NF plots.
- Macro extracted (signoff/kitemirror_core.toml) is the whole macro, routes included, which
  signoff extracts with its wiring's resistance and capacitance. s11_drawn, gm_drawn, nf_drawn
  and the project rows idd_drawn, cap_side and couple_mirror run on it, also at ff_hot_low, and
  DRC and LVS check it (doc/design.rst, Layout).
- The schematic (signoff/kitemirror_schematic.toml) serves headroom and noise_groups, whose
  benches read transistor parameters and per-device noise by instance path, which an extracted
  netlist renumbers.

The real-number model (model/kitemirror.sv) gives the IIP3 against tone spacing and the
compression plots, from ``make records-linearity`` at tt. Its parameters come from the blocks
extracted, simulated by the model bench at the same corner, and the model_gm row compares its Gm
at 1 GHz with the transistors' at every corner. The model's intercept at the specification's
tones reads 0.2 to 0.5 dB below the transistors' at tt (doc/records.rst), so its linearity plots
are pessimistic by about that much, though at ss_hot it reads up to 0.8 dB above them.

The specification's S11, Gm and NF rows are given for the drawn core, extracted with its wiring's
resistance (s11_drawn, gm_drawn and nf_drawn), and the s11, gm and nf rows for the extracted
blocks. S11 and Gm hold on both. NF holds on the blocks but misses on the drawn core at tt,
ss_hot and ff_hot_low (5.26, 6.06 and 6.29 dB against at most 5 dB), and it stands in
signoff/pending. With fast transistors at 85 C, low-range IIP3 misses its -2 dBm row at both ends
of the supply range (-2.90 dBm at 1.08 V and -3.85 dBm at 1.32 V on the schematic, make
crossings). The Gm row is met at 100 uA of iref. At 80 and at 120 uA the drawn core keeps at
least 31.2 mS at every corner, but at 120 uA and ss its inputs sit up to 49 mV below vb1 (signoff
sim of signoff/kitemirror_core.toml, sparam, at iref of 80 and 120 uA).

.. include:: results.rst

pm_boost reads 180 deg because neither the differential nor the common-mode boost loop reaches
0 dB, so it has no crossing to measure.

The IP has no synthesised logic. range_hi is decoded by one inverter in gm_out, and the
reference detector drives the footswitch through three inverters in bias, so
the specification's logic checks (the self-checking logic bench, the reset test, and the OpenROAD
flow with its slack) have nothing to judge here.

Plots
-----

doc/plots.py draws every plot (``make datasheet``). It runs the sparam bench in both ranges
(``--at range_on=1,0``) and the noise bench at tt, ss_hot and ff_cold on the extracted blocks,
and reads the model's records from build/records.

.. figure:: s11.png

   S11 against frequency in both ranges at tt, ss_hot and ff_cold, with the -7 dB limit from 0.4
   to 2.5 GHz (sparam bench, blocks extracted).

.. figure:: gm.png

   Gm against frequency in both ranges at tt, ss_hot and ff_cold. The limit of 30 mS holds at
   1 GHz in the high range (sparam bench, blocks extracted).

.. figure:: nf.png

   Noise figure against frequency in the high range at tt, ss_hot and ff_cold, with the 5 dB
   limit at 1 GHz (noise bench, blocks extracted).

.. figure:: iip3_spacing.png

   Two-tone IIP3 of -25 dBm tones at 1 GHz and 1 GHz plus the spacing, in both ranges (model at
   tt, make records-linearity).

.. figure:: compression.png

   Gm at 1 GHz (-40 dBm tone) against the power of a blocker at offsets from 20 MHz to 1 GHz
   above it, in both ranges (model at tt, make records-linearity). Gm falls 1 dB at -14.7 to
   -13.6 dBm of blocker, and at -11.8 dBm of the tone alone.

.. figure:: layout.png

   The drawn macro, 1128 um by 378 um (layout/picture.py from build/layout/kitemirror.gds).
