Design
======

Kitemirror is a gm-boosted current mirror, after "Analysis and Design of a 0.6- to 10.5-GHz
LNTA for Wideband Receivers" (IEEE TCAS-II, 2015, Section II). We derive the input impedance and
the noise factor, size from them, and compare the prediction with ngspice. Every small-signal
value below is the kit's model, read from the operating point of the schematic in the sparam
bench's fixture (tt, 1.2 V, 27 C, unless a corner is named). Figures named by a bench come from
``signoff sim signoff/kitemirror.toml BENCH --corner tt --schematic`` unless they are marked as
extracted; the layout section gives the extracted figures.

Circuit
-------

gm1 is an NMOS pair at L = 0.13 um whose drains are crossed onto int_n and int_p, loaded by
R_int and by a PMOS pair (M5) whose gates sit at the midpoint of int_p and int_n. M5 is a current
source in differential mode and a diode in common mode, and 50 ohm in each of its sources cuts
its noise current. Both gm1 sources share a 10 ohm resistor and a footswitch of about 2 ohm,
which degenerate gm1 in common mode only. int is coupled through Cc to g, which drives the feedback cell gm2 (4 units) and the output
cell gm3 (two branches of 12 units). A unit is a pair at 180 uA a side with one tail a side and
R_d between the sources.

gm2's drains are the inputs. Its tail current comes in part from R_L, a 1.7 kOhm resistor to vdd,
and in part from a PMOS that the input servo drives, so that the inputs' common mode (vbi, the far
end of Rb) equals vb1. vb1 is the gate voltage of a two-finger replica of gm1 on a scaled source
resistor. gm3's loads are PMOS on a shared source resistor, two thirds on the bias gate vbp and a
third on vcmfb from the output CMFB, which holds the outputs at vb1. The bias block mirrors 100 uA
of iref into the tails and the load gate, and feeds the two replicas (vb1 and vg23) from a PMOS
reference of their own on vbt. No bias loop is left that could rest at zero current, so the bias
needs no start-up circuit.

M5's gates take three quarters of int's common mode through a divider, so M5 stays on while the
supply ramps up through values below its range. vg23's replica sits on R_t, about half rppd and
half an NMOS in triode, so that the tails' drain voltage rises where their saturation voltage
does (slow and hot) and falls where vb1 is lowest (fast and hot).

Off state and reference window
------------------------------

The macro is powered down by removing iref. A detector in the bias block sets a tenth of the
reference (an NMOS on vbt) against a PMOS of about 2 uA whose gate is at vss, and three inverters
turn its node (idle) into en, the gate of the footswitch under gm1's shared source resistor. Once
en is high a second leg adds half again to the detector's pull-down, and 0.6 pF from idle to vdd
holds it through the dip of vbt when gm1 turns on, so en switches once each way: on at 21 to
39 uA and off at 5 to 22 uA (trip bench on the extracted blocks, en_edges row).

With iref at 0 every mirror is off, R_L pulls the inputs to vdd, and the open footswitch keeps
gm1 from running fully on, as it did at 16 to 34 mA before. What remains is the divider that
senses int's common mode, vdd over 10.4 kOhm: 0.097 to 0.145 mA (off_idd row). When iref returns,
the inputs fall from vdd to about 0.2 V before the servo brings them to vb1, and Gm is within
0.5 dB of its settled value 0.30 to 0.38 us after iref's edge (wake_time row). The footswitch is
120 fingers of 2.5 um, 1.7 to 3.1 ohm over the corners, and vb1's replica stands on one of its
fingers under 120 times the shared resistor, so vb1 follows the switch.

R_L's current does not follow iref, and the servo can only add PMOS current to it. R_L must
therefore carry less than the tails at 80 uA of iref, 1.32 V and fast rppd, while the PMOS must
carry the rest at 120 uA, 1.08 V and slow devices. At 1.7 kOhm and 300 um the PMOS carries 55 uA
at the first and 655 uA at the second (schematic), and the inputs stay within 5.4 mV of vb1 with
Gm at least 48.6 mS (iref_window_cm and iref_window_gm rows, extracted). Between the trip point
and about 72 uA at ff_cold the macro is on but its inputs sit high and it draws up to 29 mA, so
the reference window is 80 to 120 uA.

A range change while running settles quickly. From low to high, branch B's tail gates charge from
vbt, which dips and pulls every tail with it, and Gm is within 0.5 dB of its final value after
0.15 to 0.19 us. From high to low it settles within the first 10 ns window (range_settle row).

Operating point
---------------

The simulated column is the schematic at tt (1.2 V, 27 C) in the fixture of the sparam bench:
device values from ngspice's operating point, A_V and C_in from an AC run of the same netlist.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Plan
     - Simulated, tt
   * - gm1, a side
     - 50 mS at 4.2 mA
     - 62.1 mS at 4.41 mA (gm/Id 14.1)
   * - R_eff = R_int || ro1 || ro5 || R_cm
     - 90 ohm
     - 101 ohm (R_int 200, ro1 248, ro5 1.53 k with its source resistor, R_cm 5 k)
   * - A_V = gm1 R_eff
     - 4.5
     - 6.29 at 50 MHz, 5.33 at 1 GHz with 22.5 deg of lag
   * - gm2, a side (4 units)
     - 7.8 mS
     - 5.95 mS at 0.72 mA, gmb 0.67 mS
   * - G2 = gm2 / (1 + x), x = (gm2 + gmb) R_d/2
     - 4.4 mS
     - 3.11 mS, with R_d 275 ohm and x = 0.91
   * - G3, both branches (24 units)
     - 15.6 mS
     - 18.7 mS, with R_d 92 ohm a branch and x = 0.91
   * - C_in a side, pad excluded, boost loop open
     - 0.9 pF
     - 2.23 pF at 1 GHz
   * - f_int, from the phase of A_V at 1 GHz
     -
     - 2.4 GHz
   * - Supply current
     - 18.3 mA
     - 19.6 mA

gm1 and the supply current are from the present design. A_V, C_in, f_int and the resistances
were taken before the footswitch and the window sizes, which moved gm1 by 0.3 %.

The kit's sg13_lv_nmos gives gm/Id of 12 at 11.8 uA/um and L = 0.13 um (Vgs 0.56 V at Vds
0.6 V), and 8 at 41 uA/um, close to the plan. gm1 is 600 um wide for noise and low-range IIP3, so
it runs at 7.4 uA/um and gm/Id 14, and its gate-drain capacitance, multiplied by the gain to the
crossed drain, makes C_in more than twice the plan's. The drain resistance of gm1 (248 ohm) is
the largest load on int after R_int.

Input impedance
---------------

With the pole of gm1 at int, the single-ended input admittance is

.. math::

   Y_{in}(s) = s C_{in} + \frac{1}{R_b} + \frac{1}{R_L}
             + \frac{G_2 A_V k_c H(s)}{1 + s/\omega_{int}},
   \qquad H(s) = \frac{s R_g C_c}{1 + s R_g C_c}

which, without R_b, R_L and the Cc-Rg high pass H, is equation (1) of the reference with
:math:`\omega_A^2 = g_{m1} G_2 / (C_{int} C_{in})`. k_c = v(g)/v(int) is the Cc divider (0.845
at 1 GHz, sparam), and the high pass has its corner at 225 MHz (Rg 600 ohm, Cc 1.18 pF). The loop
alone synthesises :math:`1/(A_V G_2) = 51` ohm, and R_b and R_L bring that to 48 ohm a side. The
pad (200 fF) adds to C_in, and the bench sees each side through 1 ohm and 1.6 nH:

.. math::

   Z_{port} = 2\,(1 + s L_{bw} + Z_{in} \,||\, 1/(s C_{pad})), \qquad
   S_{11} = \frac{Z_{port} - 100}{Z_{port} + 100}

The lag of A_V makes the loop term a conductance in series with an inductance, which cancels
part of C_in, and the bond wire resonates with what is left.

.. list-table::
   :header-rows: 1

   * - S11
     - 0.4 GHz
     - 1 GHz
     - 2 GHz
     - 2.5 GHz
     - 3 GHz
   * - Prediction
     - -10.7 dB
     - -12.0 dB
     - -6.0 dB
     - -3.7 dB
     - -2.2 dB
   * - ngspice (sparam, schematic, tt)
     - -12.7 dB
     - -14.7 dB
     - -11.7 dB
     - -9.8 dB
     - -8.3 dB
   * - Prediction less ngspice
     - +2.0 dB
     - +2.7 dB
     - +5.7 dB
     - +6.1 dB
     - +6.1 dB

The prediction is pessimistic at every frequency, by 2 to 3 dB in the band and by about 6 dB at
its edge and above. It holds C_in at its 1 GHz value with the loop open, while the measured
loop-open C_in falls from 2.35 pF at 0.4 GHz to 1.93 pF at 2 GHz, and it leaves out the drain
capacitance of gm2, whose current leads its gate. The worst S11 from 0.4 to 2.5 GHz is -10.3 dB
on the schematic at tt and -13.8 dB on the extracted blocks (signoff run), whose wiring
capacitance at the inputs and at int moves the resonance.

Transconductance
----------------

:math:`G_m = A_V G_3 = (G_3/G_2)/R_0`, and the unit counts fix G3/G2 at 6 in the high range and
3 in the low range. At 50 MHz, A_V G3 gives 118 mS at tt. At 1 GHz four losses apply, the first
two printed by the sparam bench: the Cc divider (0.845), the output node, where 18 % of the drain
current stays in the drain capacitance of gm3 and its loads (load over drain current 0.815), the
Cc-Rg high pass at 225 MHz (0.976) and the lag of A_V (5.33 against 6.29, 0.848). The product,
66.9 mS, is 4 % below the simulated 69.6 mS (sparam, schematic, tt).

Noise factor
------------

Sources inside the boost loop are referred to the input through the matched loop, and sources at
the outputs through :math:`v_{pad} = v_s/2`, so they count four times. With :math:`R_S` = 50 ohm
a side:

.. math::

   F = 1 + \frac{\gamma}{g_{m1} R_S}
       + \frac{1/R_{int} + g_{n,5} + 1/R_{cm}}{g_{m1}^2 R_S}
       + \frac{R_S}{R_b}
       + (g_{n,2} + g_{n,d2} + g_{n,T2} + g_{n,L2}) R_S
       + \frac{|Z_g|^2}{(A_V k_c)^2 R_g R_S}
       + \frac{4\,(g_{n,3} + g_{n,d3} + g_{n,T3} + g_{n,L3})}{G_{m,d}^2 R_S}
       + \frac{R_{bw}}{R_S}

Each g_n is a noise conductance at a cell's drain, a side, and the gm3 terms add both branches.
With :math:`x = (g_m + g_{mb}) R_d/2` for a cell's pair:

- the pair, :math:`g_n = \gamma g_m/(1+x)^2`, because its noise current is degenerated as its
  signal is;
- R_d, :math:`g_n = x (g_m + g_{mb})/(1+x)^2`, which is as large as the pair's own term when x is
  near one;
- the tails, :math:`g_n = \gamma g_{mT} x^2/(1+x)^2`, the fraction :math:`x/(1+x)` of each tail's
  noise current that reaches the drains, squared;
- a PMOS load with a source resistor R_s and its gate held at AC ground,
  :math:`g_n = \gamma g_m/|1+g_m Z_s|^2 + |g_m Z_s/(1+g_m Z_s)|^2/R_s`, with
  :math:`Z_s = R_s \,||\, 1/(j\omega C_{gs})` at 1 GHz. R_L adds :math:`1/R_L` to gm2's loads.

The gate capacitance decides whether a load's degeneration works at 1 GHz. The gm3 loads (393 um
a side and branch at 0.25 um) have about 1.1 pF, 145 ohm at 1 GHz against R_s of 46 ohm, so
:math:`|1 + g_m Z_s|` is 1.86 against 1.93 at DC. The servo-driven PMOS of gm2's load (300 um at
0.35 um) has about 1.14 pF, 140 ohm against 163 ohm, so the factor is 1.46 instead of 1.91. As
first drawn at 0.5 um (the gm3 loads at twice their width, the servo PMOS at 350 um), their gates
were two to four times larger and shunted R_s for the most part, which is why both were
shortened. M5 (160 um at 0.13 um, about 0.26 pF
against 50 ohm) keeps its degeneration. The Cgs figures are estimates from
:math:`\frac{2}{3} W L C_{ox}` with about 15 fF/um^2 and the overlap. Z_g is the impedance at g
(Rg against Cc in series with R_eff). :math:`G_{m,d}` is the transconductance at the gm3 drains,
before the output node's loss. At a corner every device term is scaled by T/290 K, because the
source is held at 290 K.

The shared source resistor and the footswitch carry the sum of both gm1 currents, so their noise
moves both halves alike and leaves F, apart from mismatch. noise_shares counts the footswitch in
the gm1 group, and the detector and its inverters in the bias group, where they read zero.

The table works the formula term by term with the operating point of each corner (schematic,
gamma = 1) beside the shares that the noise_shares bench prints for its device groups, times F
(``signoff sim signoff/kitemirror_schematic.toml noise_shares``). The small-signal values at
ss_hot are gm1 55.4 mS at 3.96 mA, A_V 5.74 (4.87 at 1 GHz), G2 2.85 mS, G3 17.1 mS and G_m,d
73.0 mS, against 62.1 mS, 6.29 (5.33), 3.11 mS, 18.7 mS and 85.3 mS at tt, with every rppd 11 %
higher (wcs). The servo PMOS has gm 5.60 mS at 375 uA at tt and 5.86 mS at 495 uA at ss_hot.

.. list-table::
   :header-rows: 1

   * - Term
     - Prediction, tt
     - noise_shares, tt
     - Prediction, ss_hot
     - noise_shares, ss_hot
   * - gm1
     - 0.33
     - 0.32
     - 0.45
     - 0.41
   * - R_int
     - 0.03
     - 0.03
     - 0.04
     - 0.04
   * - M5 with its source resistors, and R_cm
     - 0.05
     - 0.07
     - 0.06
     - 0.09
   * - Rb
     - 0.03
     - 0.04
     - 0.04
     - 0.04
   * - gm2 pair and R_d
     - 0.17
     - 0.17
     - 0.19
     - 0.19
   * - gm2 tails
     - 0.11
     - 0.10
     - 0.12
     - 0.10
   * - gm2 loads (R_L and servo PMOS)
     - 0.22
     - 0.26
     - 0.26
     - 0.30
   * - Cc and Rg
     - 0.03
     - 0.05
     - 0.04
     - 0.06
   * - gm3 pairs, R_d and tails
     - 0.37 (0.11, 0.11, 0.15)
     - 0.31
     - 0.55 (0.16, 0.17, 0.21)
     - 0.40
   * - gm3 loads
     - 0.24
     - 0.28
     - 0.36
     - 0.37
   * - Bond wires
     - 0.02
     - 0.02
     - 0.02
     - 0.02
   * - NF
     - 4.18 dB
     - 4.21 dB
     - 4.94 dB
     - 4.80 dB

The sum agrees within 0.15 dB at both corners, and no group is off by more than 40 %. The gm3 group
is predicted high, most likely because the tails' noise current is partly returned through the
pairs' source capacitance at 1 GHz, which the formula leaves out. M5 and the servo PMOS are
noisier than gamma = 1 gives. R_d is a term as large as the pair in both cells, and the tails
are larger than either in gm3, so a lighter R_d and more gm3 units both lower F, which the sizing
used (doc/design_notes.rst).

From tt to ss_hot, the temperature alone (T/290 from 1.035 to 1.235) takes the tt terms to
4.67 dB, and the lower gm1 current (3.96 against 4.41 mA) and the lower Gm add the rest. NF on
the extracted blocks of the present drawing, with its route estimates, is 4.31 dB at tt and
4.93 dB at ss_hot, 0.07 dB inside the 5 dB row (signoff run signoff/kitemirror.toml); the drawing
before the layout's redraw gave 4.22 and 4.82 dB (doc/design_notes.rst).

Layout
------

.. figure:: layout.png

   The drawn macro, 1102 um by 377 um (layout/picture.py from build/layout/kitemirror.gds).

layout/kitemirror.tcl draws the five blocks with the kit's Magic generators and assembles them
into the macro. Each block is a list of rows, written out device by device in the script, and
each row is centred on the block's axis, so that the p side's devices on the left face the n
side's mirror images on the right. Every unit keeps its own guard ring as its bulk tie, over a
Metal1 rail. A device's terminals leave on Metal3 and land on the Metal2 tracks of the channel
below its row, or above it where the script lists the net only there; the script gives each
channel's tracks in order, bottom up, and draws no route of its own choosing. Spines on Metal4 at
each block's edges join a net's channels and carry the ports up to the block's upper edge, and
links through a row carry a current between its channels. The blocks sit left to right as gm_in,
gm_fb, gm_out, cmfb and bias, so that int and g join neighbours.

- The input pair is one row of eight 30-finger units in the order ABBAABBA, gm2 and both gm3
  branches are rows of eight units in the order ABBABAAB, and every array has a two-finger dummy
  at each end. The gm3 loads alternate xml and xmc halves in one row per branch, and R_L is one
  row of eight halves with the branches interleaved (lap lan lbp lbn lbp lbn lap lan).
- Where both halves of a pair take exits on both sides of the axis, the pair has two adjacent
  tracks that cross over at the axis: the left net of the lower track rises to the upper one on
  Metal3, and the other passes over it on Metal4. Each net then lies on the lower track on one
  side and the upper one on the other, so each half of the pair has the same neighbours as its
  mirror image. The rows above and below a crossover keep a gap at the axis (gm1 11 um, M5
  14 um, gm2 9 um, and 12 um in every row of gm_out but its range decode) so that no exit of
  another net passes it. A pair whose left half takes only one net's exits (R_L's, R_s's and
  the coupling capacitors' channels in gm_fb) has one track split at the axis instead.
- An exit lands on the nearest of its net's widest tracks, so that the drains of gm1, gm2 and
  gm3, which rise to the channel above their row, take the pair of tracks nearest them, and the
  devices they feed take the other pair from above.
- Between the blocks the RF pairs run on TopMetal2, 6 um wide, between vdd shields. The inputs'
  and the outputs' routes span the same length; g's and int's do not, because a common span
  would add 20 to 30 fF to each of these nodes. gm_in is drawn with xm1n's side (inn, int_p) on
  the left, so that int_p's spines lie at the left edges of gm_in and gm_fb and int_n's at their
  right edges, and each int route spans about one block's width. The other nets run on Metal5
  above them.
- The vdd bus (TopMetal1, 28 um) runs above the channel and the vss bus (28 um) under the blocks,
  each with its pin at the middle of the macro. The inputs and range_hi leave at the left edge,
  the outputs and iref at the right edge; inp, inn, outp and outn are 6 um squares of TopMetal2.
- A substrate ring surrounds the input section (gm_in, gm_fb) and another the output section
  (gm_out, cmfb, bias), 8 um apart, each tied every 20 um along its lower side straight to the
  vss bus, not through any block's return.

Magic extracts each finger as its own device. The kit's model divides the gate fringe
capacitance by ng, so N one-finger devices carry N times the fringe of the drawn N-finger device.
make layout therefore merges the fingers of each block's devices (layout/merge.py) before
signoff simulates the blocks.

Supply and source paths
~~~~~~~~~~~~~~~~~~~~~~~

Each path that sets a bias current is drawn for its drop, at 0.5 mA per um of width, a quarter of
the kit's density limit, so that 100 um of it drops 4.4 mV at its full current. Every via stack
holds the cuts of its current and as many more as its rectangle holds, an exit lands over the
whole width of its track, and a terminal of a device above 0.4 mA that is not an RF net takes an
exit on every other column (every column above 1 mA). gm1's source resistor is drawn as eight
5 um parts, each strapped over its width to gm1's channel above and to the footswitch's below,
and the footswitch's vss track is tapped to the vss bus at eight points beside its row. The RF
pairs' least widths follow what each costs (doc/design_notes.rst): the inputs' tracks are 3 um
and their spines 6 um, because their resistance costs Gm most; int's, g's and the outputs' tracks
are 1 um (int's and the outputs' held to the density limit at 2.37 and 2.14 um where they carry
their drains' current) and their spines 3 um, because their capacitance costs low-range IIP3 and
NF.

The macro with its wiring's resistance, extracted by signoff itself (signoff/kitemirror_core.toml,
parasitics = "rc", sparam), against the blocks (signoff/kitemirror.toml, sparam; the supply
current from the power row), at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Macro, rc
     - Blocks, c, with route estimates
     - Difference
   * - Gm at 1 GHz
     - 37.19 mS
     - 60.37 mS
     - -4.21 dB
   * - Supply current
     - 19.35 mA
     - 19.69 mA
     - -1.7 %

The supply current holds within 2 % (idd_drawn row, at least 19.2 mA), but Gm does not hold within
0.3 dB of the blocks' (signoff/pending, rc_gm_vs_blocks). Hand runs of the sparam bench's fixture
at tt on the same rc netlist, with the resistors of one group of nets divided by 1000, show where
the wiring's resistance goes:

.. list-table::
   :header-rows: 1

   * - Resistors divided by 1000
     - Gm at 1 GHz
   * - none
     - 37.19 mS
   * - inp and inn
     - 39.77 mS
   * - int_p and int_n
     - 39.66 mS
   * - gm1's source network (s1, sf)
     - 39.07 mS
   * - outp and outn
     - 38.84 mS
   * - g_p and g_n
     - 38.33 mS
   * - vdd and vss
     - 37.50 mS
   * - all
     - 55.40 mS

So the wiring's resistance costs about 3.5 dB, spread over the RF nets and gm1's sources, and the
capacitance that the route estimates do not hold about 0.7 dB. gm_drawn (at least 30 mS) holds at
37.19, 30.61 and 43.42 mS at tt, ss_hot and ff_cold.

Current density
~~~~~~~~~~~~~~~

layout/kitemirror.tcl computes each width from the current named beside it, the DC current at
ff_cold, and writes the table of every line to build/layout/density.txt; it stops if a line would
carry more than the kit's limit (Metal2 to TopMetal1 2 mA/um, 0.6 mA for a line of 0.3 um or
less). Every via stack holds at least its current's cuts at 0.4 mA a cut (TopVia1 1.4 mA), and
each exit carries at most 0.4 mA a cut. The lines nearest their limit, and the supplies:

.. list-table::
   :header-rows: 1

   * - Path
     - Current, ff_cold
     - Width
     - Limit
   * - gm_in, int tracks (RF: the density limit, at least 1 um)
     - 4.73 mA
     - 2.37 um
     - 4.74 mA
   * - gm_out, output tracks (RF)
     - 4.27 mA
     - 2.14 um
     - 4.28 mA
   * - gm_fb, R_s tracks and links (lp, ln)
     - 0.233 mA
     - 0.28 um
     - 0.60 mA
   * - gm_in, vdd and vss spines and tracks, s1 and sf tracks
     - 4.73 mA
     - 9.46 um
     - 18.9 mA
   * - gm_out, tail, source and load-source tracks
     - 2.13 mA
     - 4.27 um
     - 8.54 mA
   * - gm_fb, vdd and vss spines and tracks
     - 1.50 mA
     - 3.00 um
     - 6.00 mA
   * - Macro, vdd and vss buses from the pins at the middle
     - 10.1 mA
     - 28.0 um
     - 56.0 mA

Symmetry
~~~~~~~~

benches/symmetry.py reads the extracted macro and prints, for inp/inn, int, g and the outputs,
the difference between the two halves' wiring capacitance and the worst difference between a
coupling of an RF net and its mirror image (signoff/kitemirror_core.toml, symmetry):

.. list-table::
   :header-rows: 1

   * - Pair
     - p side
     - n side
     - Difference
   * - inp / inn
     - 344.7 fF
     - 347.1 fF
     - 0.70 %
   * - int_p / int_n
     - 309.8 fF
     - 303.4 fF
     - 2.10 %
   * - g_p / g_n
     - 188.9 fF
     - 193.5 fF
     - 2.42 %
   * - outp / outn
     - 334.8 fF
     - 336.4 fF
     - 0.47 %

cap_side (at most 3 %) holds at 2.42 %. couple_mirror (at most 1 fF) does not, at 3.35 fF
(signoff/pending): g_p couples 91.2 fF to vss and g_n 94.6 fF, and int_p 67.5 fF and int_n
64.2 fF, through the routes between the blocks, whose halves span different lengths. Inside the
blocks the crossovers leave the pairs' totals within 0.1 % in gm_in and gm_out and 1.5 % in gm_fb
(C extraction of each block, build/extracted); the worst couplings there are g_p to gm2's source
sp against g_n to sn (6.03 and 4.79 fF), because R_deg's exits lie on gm_fb's axis and sp's and
sn's tracks cannot cross there, and 1.21 fF from each int net to its R_int body, which the
extraction names as an unnamed net of its own on each side, so that the bench does not mirror it.

Wiring capacitance
~~~~~~~~~~~~~~~~~~

The macro's RF nets (the rc netlist of the same run) against what the blocks' own C extractions
hold (build/extracted, from make layout):

.. list-table::
   :header-rows: 1

   * - Net
     - Whole net
     - Inside the blocks
     - Routes between blocks
     - Route length
   * - inp / inn
     - 344.7 / 347.1 fF
     - 284.7 / 285.2 fF
     - 60.0 / 61.9 fF
     - 594 / 617 um
   * - int_p / int_n
     - 309.8 / 303.4 fF
     - 262.1 / 262.0 fF
     - 47.8 / 41.4 fF
     - 459 / 391 um
   * - g_p / g_n
     - 188.9 / 193.5 fF
     - 145.7 / 144.8 fF
     - 43.2 / 48.7 fF
     - 425 / 488 um
   * - outp / outn
     - 334.8 / 336.4 fF
     - 253.2 / 252.8 fF
     - 81.6 / 83.5 fF
     - 802 / 825 um

The routes between blocks come to 0.1018 fF/um on average, and circuits/kitemirror.spice estimates
each of them as its drawn length (build/layout/routes.txt) at that figure, so the benches of
signoff/kitemirror.toml, which simulate the extracted blocks, still see them. The routes are long
because the blocks sit side by side: a stack of gm_in, gm_fb and gm_out on one axis would shorten
them and make each pair's routes mirror images.

Model
-----

model/kitemirror.sv is a real-number model of the macro in differential small signal, for Icarus
Verilog (``iverilog -g2012``). It holds the transfer from the pins to the outputs, the
second-order input impedance, the cubic terms of the three gm cells and the input noise. The
common mode, the bias and the CMFB are not modelled. Every signal is a deviation from the
operating point.

Icarus has no resolved real nets, so each RF pin is a pair of real ports. The model owns the
pin's node and drives its voltage (inp, inn, outp, outn), and the outside drives the current that
flows into the macro at that pin (inp_i, inn_i, outp_i, outn_i). A load therefore draws -outp_i.
range_hi selects both output branches, and the model is off, with every transconductance at zero,
when iref is below 50 uA or vdd below 1.0 V.

With :math:`u = v_{inp} - v_{inn} + e` and :math:`e` the input-referred noise, the model solves

.. math::

   x = A_V (u + a_3 u^3), \qquad
   \frac{dv_{int}}{dt} = \omega_{int} (x - v_{int}), \qquad
   \frac{dv_g}{dt} = k_{cc} \frac{dv_{int}}{dt} - \omega_{hp} v_g

.. math::

   i_2 = G_2 (v_g + b_2 v_g^3), \qquad
   i_3 = (G_{3a} + r\,G_{3b}) (v_g + b_3 v_g^3)

.. math::

   (C_{pad} + C_{in}) \frac{dv_{inp}}{dt} = i_{inp} - g_{in} v_{inp} - \frac{i_2}{2}, \qquad
   C_{out} \frac{dv_{outp}}{dt} = \frac{i_3}{2} - g_{out} v_{outp} + i_{outp}

with r the state of range_hi, C_out and g_out those of the selected range, and the mirror image
at inn and outn. A compressive cubic (a negative coefficient c) would turn back beyond
:math:`1/\sqrt{3|c|}`, so each cubic stage holds its peak value, :math:`2/(3\sqrt{3|c|})`, beyond
that input, as a saturating stage does. A strong blocker then compresses the gain and never
folds it back. In small signal this gives the input admittance of the section above, with the
Cc-Rg high pass in the loop and the pad on the pin node:

.. math::

   Y_{in} = s (C_{pad} + C_{in}) + g_{in} + \frac{G_2 A_V k_{cc}}{1 + s/\omega_{int}} \frac{s}{s + \omega_{hp}}

The noise e is a white Gaussian sequence, one sample a step, with a standard deviation of
noise_v / sqrt(2 DT), so its one-sided density is noise_v^2 up to the Nyquist frequency. It comes
from xorshift64 seeded by splitmix64 and a Box-Muller transform, so the sequence depends only on
``+seed`` (default 1). ``+noise=0`` turns it off.

The parameters are read at time 0 from the file named by ``+params``, one ``name value`` a line
in SI units, with ``#`` comments. A missing file, a missing, unknown or repeated name and a value
that is not a plain decimal number each stop the run with ``$fatal``, and vvp then exits with 1.
model/example.params holds values near the typical corner. The model bench measures its own
from the transistor blocks.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
     - Example
   * - c_pad
     - F
     - pad capacitance a side, on the pin node
     - 200e-15
   * - c_in
     - F
     - input capacitance a side, pad excluded, boost loop open
     - 1.15e-12
   * - g_in
     - S
     - passive input conductance a side (Rb, R_L, servo load)
     - 1.4e-3
   * - av
     - 1
     - A_V, differential int voltage over differential pin voltage, DC
     - 5.4
   * - f_int
     - Hz
     - pole of A_V at int, with its real load
     - 4.8e9
   * - av3
     - 1/V^2
     - cubic of gm_in (a_3 above)
     - -2.0
   * - k_cc
     - 1
     - Cc divider, g over int well above the high-pass corner
     - 0.88
   * - f_hp
     - Hz
     - Cc-Rg high-pass corner
     - 165e6
   * - g2
     - S
     - G2, differential drain current over differential g voltage
     - 2.74e-3
   * - g2_3
     - 1/V^2
     - cubic of gm2 (b_2)
     - -3.0
   * - g3a, g3b
     - S
     - G3 of branch A and branch B
     - 6.85e-3 each
   * - g3_3
     - 1/V^2
     - cubic of gm3, both branches (b_3)
     - -3.0
   * - c_out_hi, g_out_hi
     - F, S
     - output node a side, high range
     - 0.4e-12, 0.5e-3
   * - c_out_lo, g_out_lo
     - F, S
     - output node a side, low range
     - 0.3e-12, 0.3e-3
   * - noise_v
     - V/sqrt(Hz)
     - input-referred noise density, differential, at the pins
     - 0.6e-9

The model and its testbench share one time step, DT = 0.5 ps (``KITEMIRROR_DT_FS``, in a 1 fs
timescale), which gives 500 steps a cycle at 4 GHz. Each first-order section takes a trapezoidal
step, and the sections are solved in signal order within a step. The currents from the other side
of a pin and the feedback current i2 are those of the previous step, held over the step. Every
state is assigned with a nonblocking assignment from the previous step's values, so the model and
the testbench never race. The held currents act as a delay of half a step. At 1 GHz in the high
range the Gm is 0.006 % above the analytic answer and its phase lags 0.09 degrees less (58.692
against 58.688 mS). A run at DT/4 (125 fs) moves it by 0.015 %. S11 reads 0.05 dB high at 1 GHz
and 0.14 dB high at 2.5 GHz, where Z_in is 0.2 % high.

model/kitemirror_tb.sv places the model in the fixture of the transistor benches, with the source
(50 ohm a side), the bond wires (1.6 nH and 1 ohm a side) and the loads (50 ohm and 10 pF a side)
as ideal elements, and projects each signal onto the tone frequencies over a window of whole
periods. The differential pin current is the port current (inp_i - inn_i)/2.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Default
     - Meaning
   * - +params=FILE
     - required
     - parameter file
   * - +range=1|0
     - 1
     - range_hi
   * - +iref=A, +vdd=V
     - 100e-6, 1.2
     - bias inputs of the model
   * - +seed=N, +noise=0|1
     - 1, 1
     - noise source
   * - +drive=source|current
     - source
     - 100 ohm source through the bond wires, or an ideal differential current of peak +i1 into the
       pins (one tone)
   * - +f1=HZ +p1=DBM
     -
     - tone 1, whole hertz, available power from the 100 ohm source
   * - +f2=HZ +p2=DBM
     - none, p2 as p1
     - tone 2, above f1; from 2 f1 up it is a blocker only, and no intercept is printed
   * - +settle=N
     - 60000 (30 ns)
     - steps before the window
   * - +periods=N
     - 20
     - window length in periods of f1, or of gcd(f1, f2) with two tones; the window must be a whole
       number of steps
   * - +dump_noise=N
     - 0
     - run N steps with no drive and print the statistics of the noise samples

The testbench prints ``name = number`` lines.

.. list-table::
   :header-rows: 1

   * - Name
     - When
     - Meaning
   * - steps
     - always
     - steps simulated
   * - gm_ms, gm_phase_deg
     - one or two tones
     - differential load current over differential pin voltage, at f1
   * - zin_ohm, zin_phase_deg
     - one or two tones
     - differential pin voltage over port current, at f1
   * - s11_db
     - source drive
     - at the source side of the bond wires, against 100 ohm
   * - iip3_dbm, iip3_low_side_dbm, iip3_high_side_dbm
     - two tones, f2 below 2 f1
     - tone power plus half the dB ratio of each fundamental to its IM3 product, the worse side, as
       benches/iip3.py computes it
   * - iip3_vpin
     - two tones
     - the same intercept in differential pin volts (peak), the worse side
   * - noise_density, noise_mean
     - +dump_noise
     - 2 DT times the variance of exactly N samples of e (V^2/Hz), and their mean

A run at 1 GHz with the default window takes 100 000 steps and about 2 s.
tests/test_model.py checks the model against the equations above, worked in complex arithmetic:
Gm, Z_in and S11 at 1 and 2.5 GHz, the range ratio, the intercept of a known cubic, the noise
density and its seed, the bias threshold and the broken inputs. The whole set runs in about 15 s.
