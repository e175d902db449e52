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
which degenerate gm1 in common mode only. int is coupled through Cc to g, which drives the
feedback cell gm2 and the output cell gm3. Both cells are built of units, each a pair with one
tail a side and R_d between the sources. gm2 has 4 units of two 1.875 um fingers at 134 uA a
side, and gm3 has two branches of 12 units of two 2.5 um fingers at 180 uA a side.

gm2's drains are the inputs. Its tail current comes in part from R_L, a 2.25 kOhm resistor to vdd,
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
carry the rest at 120 uA, 1.08 V and slow devices. At 2.25 kOhm and 225 um the PMOS carries
41 uA at the first (ff_cold) and 492 uA at the second (ss_hot) on the schematic, and the inputs
stay within 6.8 mV of vb1 with Gm at least 40.6 mS on the extracted blocks (iref_window_cm and
iref_window_gm rows). Between the trip point and about 74 uA at ff_cold the macro is on but its inputs sit
high, and it draws up to 28 mA (schematic operating points every 2.5 uA of iref). The Gm row is
met at 100 uA. At 80 and at 120 uA the drawn core keeps at least 31.2 mS at every corner, but at
120 uA and ss its inputs sit 47 to 49 mV below vb1 (signoff sim of signoff/kitemirror_core.toml,
sparam, at iref of 80 and 120 uA).

A range change while running settles quickly. From low to high, branch B's tail gates charge from
vbt, which dips and pulls every tail with it, and Gm is within 0.5 dB of its final value after
0.15 to 0.19 us. From high to low it settles within the first 10 ns window (range_settle row).

Operating point
---------------

The simulated column is the schematic at tt (1.2 V, 27 C), route estimates included, in the
fixture of the sparam bench. Device values and resistances (the kit's rppd with its contacts) are
read from ngspice's operating point, and A_V from an AC run of the same netlist. C_in comes from
a copy of the core beside the fixture, with its boost loop broken at int, gm_fb's side of int
held at AC ground and its pads driven, so that it holds everything at the inputs but the loop's
current.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Plan
     - Simulated, tt
   * - gm1, a side
     - 50 mS at 4.2 mA
     - 64.1 mS at 4.60 mA (gm/Id 13.9)
   * - R_eff = R_int || ro1 || ro5 || R_cm
     - 90 ohm
     - 99 ohm (R_int 202, ro1 236, ro5 1.50 k with its source resistor, R_cm 4.95 k)
   * - A_V = gm1 R_eff
     - 4.5
     - 6.33 at 50 MHz, 5.35 at 1 GHz with 23.9 deg of lag
   * - gm2, a side (4 units)
     - 7.8 mS
     - 4.42 mS at 0.54 mA, gmb 0.50 mS
   * - G2 = gm2 / (1 + x), x = (gm2 + gmb) R_d/2
     - 4.4 mS
     - 2.57 mS, with R_d 293 ohm and x = 0.72
   * - G3, both branches (24 units)
     - 15.6 mS
     - 16.0 mS, with R_d 124 ohm a branch and x = 1.23
   * - C_in a side, pad excluded, boost loop open
     - 0.9 pF
     - 2.29 pF at 1 GHz
   * - f_int, from the phase of A_V at 1 GHz
     -
     - 2.3 GHz
   * - Supply current
     - 18.3 mA
     - 19.7 mA

The kit's sg13_lv_nmos with 2.5 um fingers gives gm/Id of 12 at 12 uA/um and L = 0.13 um (Vgs
0.55 V at Vds 0.6 V), and 8 at 41 uA/um, close to the plan. gm1 is 600 um wide for noise and
low-range IIP3, so it runs at 7.7 uA/um and gm/Id 14, and its gate-drain capacitance, multiplied
by the gain to the crossed drain, makes C_in more than twice the plan's. gm2 runs at 36 uA/um and
gm/Id 8.2. The drain resistance of gm1 (236 ohm) is the largest load on int after R_int.

Input impedance
---------------

With the pole of gm1 at int, the single-ended input admittance is

.. math::

   Y_{in}(s) = s C_{in} + \frac{1}{R_b} + \frac{1}{R_L}
             + \frac{G_2 A_V k_c H(s)}{1 + s/\omega_{int}},
   \qquad H(s) = \frac{s R_g C_c}{1 + s R_g C_c}

which, without R_b, R_L and the Cc-Rg high pass H, is equation (1) of the reference with
:math:`\omega_A^2 = g_{m1} G_2 / (C_{int} C_{in})`. k_c = v(g)/v(int) is the Cc divider (0.831
at 1 GHz, sparam), and the high pass has its corner at 193 MHz (Rg 699 ohm, Cc 1.18 pF). The loop
alone synthesises :math:`1/(A_V G_2) = 62` ohm, and R_b and R_L bring that to 59 ohm a side. The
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
     - -9.7 dB
     - -9.6 dB
     - -4.3 dB
     - -2.6 dB
     - -1.6 dB
   * - ngspice (sparam, schematic, tt)
     - -10.7 dB
     - -12.6 dB
     - -10.8 dB
     - -9.3 dB
     - -7.8 dB
   * - Prediction less ngspice
     - +1.0 dB
     - +3.0 dB
     - +6.5 dB
     - +6.7 dB
     - +6.3 dB

The prediction is pessimistic at every frequency, by 1 to 3 dB up to 1 GHz and by 6.3 to 6.7 dB
from 2 GHz up. It holds C_in at its 1 GHz value with the loop open, while the measured loop-open
C_in falls from 2.42 pF at 0.4 GHz to 1.95 pF at 2 GHz, and it leaves out the drain capacitance
of gm2, whose current leads its gate. The worst S11 from 0.4 to 2.5 GHz (s11 row, at most -7 dB)
is -9.3 dB, at 2.5 GHz, on the schematic at tt and -10.2 dB on the extracted blocks (signoff
run).

Transconductance
----------------

:math:`G_m = A_V G_3 = (G_3/G_2)/R_0`, and G3/G2 is 6.2 in the high range and 3.1 in the low
range. gm3's 24 units have eight times the gm of gm2's four, and gm3's heavier degeneration
(x = 1.23 against 0.72) takes that down to 6.2. At 50 MHz, A_V G3 gives 101 mS at tt. At 1 GHz
four losses apply, the first two printed by the sparam bench: the Cc divider (0.831), the output
node, where 18 % of the drain current stays in the drain capacitance of gm3 and its loads (load
over drain current 0.815), the Cc-Rg high pass at 193 MHz (0.982) and the lag of A_V (5.35
against 6.33, 0.845). The product, 56.9 mS, is 6 % below the simulated 60.8 mS (sparam,
schematic, tt).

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

The gate capacitance decides whether a load's degeneration works at 1 GHz. The gm3 loads (393 um a
side and branch at 0.25 um) have about 1.1 pF, 145 ohm at 1 GHz against R_s of 46 ohm, so
:math:`|1 + g_m Z_s|` is 1.86 against 1.93 at DC. The servo-driven PMOS of gm2's load (225 um at
0.35 um) has about 0.86 pF, 186 ohm against 225 ohm, so the factor is 1.46 instead of 1.95. As first
drawn at 0.5 um (the gm3 loads at twice their width, the servo PMOS at 350 um), their gates were two
to four times larger and shunted R_s for the most part, which is why both were shortened. M5 (160 um
at 0.13 um, about 0.26 pF against 50 ohm) keeps its degeneration. The Cgs figures are estimates from
:math:`\frac{2}{3} W L C_{ox}` with about 15 fF/um^2 and the overlap. Z_g is the impedance at g (Rg
against Cc in series with R_eff). :math:`G_{m,d}` is the transconductance at the gm3 drains, before
the output node's loss (sparam's Gm over its load over drain current). At a corner every device term
is scaled by T/290 K, because the source is held at 290 K.

The shared source resistor and the footswitch carry the sum of both gm1 currents, so their noise
moves both halves alike and leaves F, apart from mismatch. noise_shares counts the footswitch in
the gm1 group, and the detector and its inverters in the bias group, where they read zero.

The table works the formula term by term with the operating point of each corner (schematic,
gamma = 1) beside the shares that the noise_shares bench prints for its device groups, times F
(``signoff sim signoff/kitemirror_schematic.toml noise_shares``). The small-signal values at
ss_hot are gm1 57.3 mS at 4.13 mA, A_V 5.74 (4.85 at 1 GHz), G2 2.37 mS, G3 14.7 mS, k_c 0.847
and G_m,d 63.3 mS, against 64.1 mS, 6.33 (5.35), 2.57 mS, 16.0 mS, 0.831 and 74.6 mS at tt, with
every rppd 11 % higher (wcs). The servo PMOS has gm 4.22 mS at 282 uA at tt and 4.41 mS at
373 uA at ss_hot.

.. list-table::
   :header-rows: 1

   * - Term
     - Prediction, tt
     - noise_shares, tt
     - Prediction, ss_hot
     - noise_shares, ss_hot
   * - gm1
     - 0.32
     - 0.29
     - 0.43
     - 0.37
   * - R_int
     - 0.03
     - 0.03
     - 0.03
     - 0.04
   * - M5 with its source resistors, and R_cm
     - 0.05
     - 0.06
     - 0.06
     - 0.08
   * - Rb
     - 0.02
     - 0.02
     - 0.02
     - 0.02
   * - gm2 pair and R_d
     - 0.14
     - 0.14
     - 0.15
     - 0.16
   * - gm2 tails
     - 0.07
     - 0.05
     - 0.07
     - 0.06
   * - gm2 loads (R_L and servo PMOS)
     - 0.16
     - 0.19
     - 0.20
     - 0.23
   * - Cc and Rg
     - 0.03
     - 0.05
     - 0.04
     - 0.06
   * - gm3 pairs, R_d and tails
     - 0.51 (0.11, 0.15, 0.26)
     - 0.35
     - 0.76 (0.16, 0.22, 0.38)
     - 0.47
   * - gm3 loads
     - 0.32
     - 0.31
     - 0.47
     - 0.42
   * - Bond wires
     - 0.02
     - 0.02
     - 0.02
     - 0.02
   * - NF
     - 4.26 dB
     - 4.02 dB
     - 5.13 dB
     - 4.66 dB

The prediction is 0.23 dB above noise_shares at tt and 0.46 dB above at ss_hot. The gm3 group makes
the difference. It is predicted 0.16 of noise factor high at tt and 0.29 at ss_hot (47 % and 62 %),
and no other group is off by more than 40 %. The gm3 group is predicted high most likely because the
tails' noise current is partly returned through the pairs' source capacitance at 1 GHz, which the
formula leaves out. With x at 1.23 the tails are the largest of gm3's three terms, and the miss has
grown with gm3's R_d (25 % at tt before the resize, worked the same way). M5 and the servo PMOS are
noisier than gamma = 1 gives. In gm3, R_d is a larger term than the pair and the tails are larger
than either, so the heavier R_d that buys back low-range IIP3 costs noise there.

The circuits before the resize (gm2 at 180 uA a unit with R_L 1.7 kOhm, Rb 1.5 kOhm, gm3's R_d
96 ohm a branch, gm1 at 4.41 mA, and route estimates 8.5 to 15.5 fF smaller), run the same way, gave
4.25 dB at tt and 4.85 dB at ss_hot in noise_shares. The resize takes Rb and gm2's three groups from
0.56 to 0.40 of noise factor at tt, and the higher gm1 current takes gm1, R_int and M5 from 0.42 to
0.38, while gm3 and its loads rise from 0.61 to 0.66, because G_m,d falls from 82.9 to 74.6 mS,
mostly with the heavier R_d. With the earlier route estimates (0.1018 fF/um) the present circuits
give 75.4 mS.

From tt to ss_hot, the temperature alone (T/290 from 1.035 to 1.235) takes the tt terms to
4.75 dB, and the lower gm1 current (4.13 against 4.60 mA) and the lower Gm add the rest. NF on
the extracted blocks of the present drawing, with its route estimates, is 4.10 dB at tt and
4.77 dB at ss_hot, against the 5 dB of the nf row (signoff run signoff/kitemirror.toml). The drawn
core, extracted with its wiring's resistance, gives 5.26 and 6.06 dB (Layout, below).

Layout
------

.. figure:: layout.png

   The drawn macro, 1128 um by 378 um (layout/picture.py from build/layout/kitemirror.gds).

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
- Between the blocks the RF pairs run on TopMetal2, 6 um wide, between vdd shields, and rise to
  it from the blocks on TopMetal1. The inputs' and the outputs' routes span the same length. g's
  and int's halves keep their own spans, because a common span would add 20 to 30 fF to each of
  these nodes, and the shorter half runs on past its end to the longer one's length, so that both
  halves carry the same route. gm_in is drawn with xm1n's side (inn, int_p) on the left, so that
  int_p's spines lie at the left edges of gm_in and gm_fb and int_n's at their right edges, and
  each int route spans about one block's width. The other nets run on Metal5 above them.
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
are 1 um (int's and the outputs' held to the density limit at 2.46 and 2.14 um where they carry
their drains' current) and their spines 3 um, because their capacitance costs low-range IIP3 and
NF.

A cut is 9 ohm in the kit's extraction deck, so the signal's own path never passes a single cut:

- Cc's terminals take seven cuts a level, and its top plate three TopVia1 cuts.
- Every gate of gm1, gm2 and gm3, and every tail gate of gm3, takes a column of three cuts.
- gm3's R_d (124 ohm a branch) leaves each pad through five exits.
- Every RF spine but g's carries a TopMetal1 strap (18 against 88 mOhm a square), joined at each
  of its tracks, which rises on to the net's TopMetal2 route. g's straps would add 28 fF beside
  the inputs' and int's, which low-range IIP3 cannot spare.

The macro with its wiring's resistance, extracted by signoff itself (signoff/kitemirror_core.toml,
parasitics = "rc", sparam), against the blocks (signoff/kitemirror.toml, sparam), at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Macro, rc
     - Blocks, c, with route estimates
     - Difference
   * - Gm at 1 GHz
     - 41.30 mS
     - 54.63 mS
     - -2.43 dB
   * - Supply current
     - 19.38 mA
     - 19.67 mA
     - -1.5 %
   * - NF at 1 GHz
     - 5.26 dB
     - 4.10 dB
     - +1.16 dB

The supply current holds within 2 % (idd_drawn row, at least 19.2 mA), but Gm does not hold within
0.3 dB of the blocks' (signoff/pending, rc_gm_vs_blocks), and NF misses its row (nf_drawn, at most
5 dB, signoff/pending). Hand runs of the sparam and noise benches' decks at tt on the same rc
netlist, with the wiring resistors of one group of nets divided by 1000, show where the wiring's
resistance goes:

.. list-table::
   :header-rows: 1

   * - Resistors divided by 1000
     - Gm at 1 GHz
     - NF at 1 GHz
   * - none
     - 41.30 mS
     - 5.26 dB
   * - inp and inn
     - 42.84 mS
     - 4.96 dB
   * - gm1's source network (s1, sf)
     - 43.46 mS
     - 5.10 dB
   * - gm3's sources (sap, san, sbp, sbn)
     - 43.79 mS
     - 5.11 dB
   * - g_p and g_n
     - 41.61 mS
     - 5.10 dB
   * - int_p and int_n
     - 42.58 mS
     - 5.15 dB
   * - gm3's tail gates (vbt, vbt_b)
     - 41.18 mS
     - 5.21 dB
   * - outp and outn
     - 42.35 mS
     - 5.24 dB
   * - all of the above
     - 51.08 mS
     - 4.34 dB

So the wiring's resistance costs about 1.9 dB of Gm and 0.9 dB of NF at tt, spread over the
inputs, gm1's and gm3's sources, g and int, and the capacitance that the route estimates do not
hold another 0.6 dB of Gm and 0.3 dB of NF. gm_drawn (at least 30 mS) holds at 41.30, 33.51,
42.49, 48.90 and 34.53 mS at tt, ss_hot, ss_cold, ff_cold and ff_hot_low, and s11_drawn (at most
-7 dB) at -7.66 dB worst (ff_hot_low).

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
     - 4.93 mA
     - 2.46 um
     - 4.93 mA
   * - gm_out, output tracks (RF)
     - 4.27 mA
     - 2.14 um
     - 4.28 mA
   * - gm_fb, R_s tracks and links (lp, ln)
     - 0.175 mA
     - 0.28 um
     - 0.60 mA
   * - gm_in, vdd and vss spines and tracks, s1 and sf tracks
     - 4.93 mA
     - 9.86 um
     - 19.7 mA
   * - gm_out, tail, source and load-source tracks
     - 2.13 mA
     - 4.27 um
     - 8.54 mA
   * - gm_fb, vdd and vss spines and tracks
     - 1.13 mA
     - 2.26 um
     - 4.52 mA
   * - Macro, vdd and vss buses from the pins at the middle
     - 10.2 mA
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
     - 365.1 fF
     - 369.8 fF
     - 1.27 %
   * - int_p / int_n
     - 329.6 fF
     - 329.6 fF
     - 0.00 %
   * - g_p / g_n
     - 204.9 fF
     - 204.6 fF
     - 0.15 %
   * - outp / outn
     - 354.5 fF
     - 356.8 fF
     - 0.63 %

cap_side (at most 3 %) holds at 1.27 %. couple_mirror (at most 1 fF) does not, at 1.77 fF
(signoff/pending). The worst mirrored couplings are inp to vss against inn to vss (157.6 and
159.3 fF), outp against outn to vss (108.8 and 110.4 fF) and inp to int_n against inn to int_p
(27.5 and 28.8 fF). Each pair's two routes lie at different heights of the channel, so their
risers differ by about 25 um. The 1.21 fF from each int net to its R_int body remains too, since
the extraction names that body as an unnamed net of its own on each side and the bench does not
mirror it.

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
     - 365.1 / 369.8 fF
     - 293.7 / 294.3 fF
     - 71.4 / 75.5 fF
     - 609 / 634 um
   * - int_p / int_n
     - 329.6 / 329.6 fF
     - 272.9 / 272.8 fF
     - 56.7 / 56.8 fF
     - 471 / 470 um
   * - g_p / g_n
     - 204.9 / 204.6 fF
     - 142.0 / 141.8 fF
     - 62.9 / 62.8 fF
     - 494 / 495 um
   * - outp / outn
     - 354.5 / 356.8 fF
     - 265.8 / 265.3 fF
     - 88.7 / 91.5 fF
     - 814 / 837 um

The routes between blocks come to 0.1174 fF/um on average, and circuits/kitemirror.spice estimates
each of them as its drawn length (build/layout/routes.txt) at that figure, so the benches of
signoff/kitemirror.toml, which simulate the extracted blocks, still see them. g's and int's
shorter halves run on past their ends to the longer one's length, which adds about 7 fF to g_p
and to int_n and leaves each pair's halves within 0.2 % of each other. The routes are long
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
