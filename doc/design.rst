Design
======

Kitemirror is a gm-boosted current mirror, after "Analysis and Design of a 0.6- to 10.5-GHz
LNTA for Wideband Receivers" (IEEE TCAS-II, 2015, Section II). We derive the input impedance and
the noise factor, size from them, and compare the prediction with ngspice. Every small-signal
value below is the kit's model at the typical corner, read from the operating point of the
sparam bench (schematic, tt, 1.2 V, 27 C). Figures named by a bench come from
``signoff sim signoff/kitemirror.toml BENCH --corner tt --schematic`` unless they are marked as
extracted; the layout section gives the extracted figures.

Circuit
-------

gm1 is an NMOS pair at L = 0.13 um whose drains are crossed onto int_n and int_p, loaded by
R_int and by a PMOS pair (M5) whose gates sit at the midpoint of int_p and int_n. M5 is a current
source in differential mode and a diode in common mode. Both gm1 sources share a 12 ohm resistor,
which degenerates gm1 in common mode only. int is coupled through Cc to g, which drives the
feedback cell gm2 (4 units) and the output cell gm3 (two branches of 10 units). A unit is a pair at
200 uA a side with one tail a side and R_d between the sources.

gm2's drains are the inputs. Its tail current comes half from R_L, a 1.4 kOhm resistor to vdd,
and half from a PMOS that the input servo drives, so that the inputs' common mode (vbi, the far
end of Rb) equals vb1. vb1 is the gate voltage of a two-finger replica of gm1 on a scaled source
resistor. gm3's loads are PMOS, two thirds on the bias gate vbp and a third on vcmfb from
the output CMFB, which holds the outputs at vb1. The bias block mirrors 100 uA of iref into the
tails and the load gate, and feeds the two replicas (vb1 and vg23) from a PMOS reference of their
own on vbt. No bias loop is left that could rest at zero current, so the bias needs no start-up
circuit.

M5's gates take three quarters of int's common mode through a divider, so M5 stays on while the
supply ramps up through values below its range. vg23's replica sits on R_t, two thirds rppd and one
third an NMOS in triode, so that the tails' drain voltage rises where their saturation voltage
does (slow and hot) and falls where vb1 is lowest (fast and hot).

Operating point
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Plan
     - Simulated, tt
   * - gm1, a side
     - 50 mS at 4.2 mA
     - 50.2 mS at 4.49 mA (gm/Id 11.2)
   * - R_eff = R_int || ro1 || ro5 || R_cm
     - 90 ohm
     - 109 ohm (R_int 197, ro1 336, ro5 968, R_cm 5 k)
   * - A_V = gm1 R_eff
     - 4.5
     - 5.5
   * - gm2, a side (4 units)
     - 7.8 mS
     - 6.05 mS at 0.74 mA, gmb 0.67 mS
   * - G2 = gm2 / (1 + (gm2 + gmb) R_d/2)
     - 4.4 mS
     - 2.74 mS, with (gm2 + gmb) R_d/2 = 1.2
   * - G3, both branches
     - 15.6 mS
     - 13.7 mS
   * - C_in a side, pad excluded, boost loop open
     - 0.9 pF
     - 1.17 pF at 1 GHz (before the bias changes of the corner repairs)
   * - f_int = 1 / (2 pi R_eff C_int)
     -
     - 4.8 GHz, from the phase of A_V at 1 GHz (before the corner repairs)
   * - Supply current
     - 18.3 mA
     - 18.7 mA (22.5 mW in func)

The kit's sg13_lv_nmos gives gm/Id of 12 at 11.8 uA/um and L = 0.13 um (Vgs 0.56 V at Vds
0.6 V), and 8 at 41 uA/um, close to the plan. Its gate-drain capacitance is 0.53 fF/um at 5 um
fingers, about twice what the plan assumed. The drain resistance of gm1 (336 ohm) is a third of
R_eff's budget. The pairs' degeneration is heavier than planned (1.2 instead of 0.75), because
low-range IIP3 at ss needed it, so G2 and G3 are lower for the same current.

Input impedance
---------------

With the pole of gm1 at int, the single-ended input admittance is

.. math::

   Y_{in}(s) = s C_{in} + \frac{1}{R_b} + \frac{1}{R_L} + \frac{G_2 A_V}{1 + s/\omega_{int}},
   \qquad \omega_{int} = \frac{1}{R_{eff} C_{int}}

which, without R_b and R_L, is equation (1) of the reference with
:math:`\omega_A^2 = g_{m1} G_2 / (C_{int} C_{in})`. The loop alone synthesises
:math:`1/(A_V G_2) = 69` ohm, and R_b and R_L bring the DC input to 63 ohm a side. The pad (200 fF)
adds to C_in, and the bench sees each side through 1 ohm and 1.6 nH:

.. math::

   Z_{port} = 2\,(1 + s L_{bw} + Z_{in} \,||\, 1/(s C_{pad})), \qquad
   S_{11} = \frac{Z_{port} - 100}{Z_{port} + 100}

The lag of A_V makes :math:`G_2 A_V / (1 + s/\omega_{int})` a conductance in series with an
inductance, which cancels part of C_in, and the bond wire resonates with what is left.

.. list-table::
   :header-rows: 1

   * - S11
     - 0.4 GHz
     - 1 GHz
     - 2 GHz
     - 2.5 GHz
     - 3 GHz
   * - Prediction
     - -18.2 dB
     - -17.8 dB
     - -14.4 dB
     - -11.6 dB
     - -8.8 dB
   * - ngspice (sparam, tt)
     -
     -
     -
     - worst -15.1 dB from 0.4 to 2.5 GHz
     - worst -14.8 dB to 3 GHz

The prediction is pessimistic by 3 to 6 dB at the band edge, because it holds C_in at its 1 GHz
value with the loop open and leaves out the drain capacitance of gm2, whose current leads its
gate.

Transconductance
----------------

:math:`G_m = A_V G_3 = (G_3/G_2)/R_0`, and the unit counts fix G3/G2 at 5 in the high range and
2.5 in the low range. At DC, A_V G3 gives 75 mS at tt. At 1 GHz four losses apply, the first two
printed by the sparam bench: the Cc divider (v(g)/v(int) = 0.87), the output node, where 19 % of
the drain current stays in the drain capacitance of gm3 and its loads (load over drain current
0.81), the Cc-Rg high-pass at 165 MHz (0.99) and the lag of A_V (0.98 on the earlier sizing). The
product, 51 mS, is 5 % above the simulated 48.5 mS.

Noise factor
------------

Sources inside the boost loop are referred to the input through the matched loop, and sources at
the outputs through :math:`v_{pad} = v_s/2`, so they count four times. With :math:`R_S` = 50 ohm
a side:

.. math::

   F = 1 + \frac{\gamma}{A_V} + (g_{n,L2} + g_{n,T2}) R_S + \frac{\gamma}{g_{m1} R_S}
       + \frac{R_{eff}^2}{A_V^2 R_S}\left(\frac{1}{R_{int}} + \gamma g_{m5}\right)
       + \frac{4\,(\gamma G_3 + g_{n,L3} + g_{n,T3})}{G_{m,d}^2 R_S}
       + \frac{R_S}{R_b} + \frac{1}{R_S}

:math:`g_{n,L}` is the noise conductance of a cell's loads, with R_L and each degenerated PMOS
counted as :math:`\gamma g_m/(1+g_m R_s)^2 + (g_m R_s)^2/((1+g_m R_s)^2 R_s)`, and
:math:`g_{n,T}` that of its tails, of which a fraction :math:`x/(1+x)` of each noise current
reaches the drain, with :math:`x = (g_m + g_{mb}) R_d/2 = 1.2`. :math:`G_{m,d}` is the
transconductance at the gm3 drains, before the output node's loss. The last two terms are Rb
(with Rg, referred through gm1) and the bond wires' loss. At a corner every device term is scaled
by T/290 K, because the source is held at 290 K.

The table works the formula term by term with the operating point of each corner (sparam's
operating point, schematic, gamma = 1) beside the noise_shares bench's shares times F. The small-signal
values at ss_hot are gm1 43.9 mS at 3.95 mA, R_eff 115 ohm, A_V 5.06, G2 2.51 mS, G3 12.6 mS and
G_m,d 51.7 mS, against 50.2 mS, 109 ohm, 5.48, 2.74 mS, 13.7 mS and 60.0 mS at tt.

.. list-table::
   :header-rows: 1

   * - Term
     - Prediction, tt
     - noise_shares, tt
     - Prediction, ss_hot
     - noise_shares, ss_hot
   * - gm2 pair and R_d
     - 0.19
     - 0.15
     - 0.24
     - 0.17
   * - gm2 loads (R_L and servo PMOS) and tails
     - 0.32
     - 0.44
     - 0.34
     - 0.51
   * - gm1
     - 0.41
     - 0.40
     - 0.56
     - 0.53
   * - R_int, M5 and R_cm
     - 0.15
     - 0.24
     - 0.19
     - 0.30
   * - gm3 pairs, R_d, tails and loads
     - 1.09
     - 0.91
     - 1.54
     - 1.20
   * - Rb, Rg and bond wires
     - 0.06
     - 0.10
     - 0.07
     - 0.11
   * - NF
     - 5.08 dB
     - 5.10 dB
     - 5.96 dB
     - 5.81 dB

The sum agrees within 0.15 dB at both corners, and no term is off by more than half. The loads at
the inputs and M5 are noisier than square-law gamma, because they sit near the edge of saturation,
and the gm3 term is pessimistic, because the tails' noise is partly shunted by the pairs' source
capacitance at 1 GHz.

Three things raise NF from tt to ss_hot: the temperature (T/290 rises from 1.035 to 1.235, which
alone gives 5.65 dB from the tt terms), gm1's current, 12 % lower, and the output terms, which
grow with 1/A_V^2 as A_V falls 8 %. Meeting 4.8 dB at ss_hot, where the extracted core is to hold
5 dB, needs an excess noise factor of 2.0 there, and so about 1.7 at tt (4.3 dB) even with equal
small-signal values at both corners. The excess at tt is 2.24. The largest term, gm3 with its
loads and tails, falls only as the inverse of gm3's current at a fixed A_V, and the 1.5 mW left
under the power row buys 18 % more of it (0.2 off the excess at ss_hot). A_V would cut it with its
square, but low-range IIP3 at ss_cold, 0.7 dB from its row, allows about 8 % more (0.2). gm1 and
the input loads cost power in both halves. Together this leaves NF near 5.3 dB at ss_hot, so the
nf row is out of reach within 24 mW at tt with the other rows held. A sizing with gm3 at 12 units
a branch measured 5.60 dB at ss_hot and 24.09 mW at tt.

Layout
------

.. figure:: layout.png

   The drawn macro, 708 um by 168 um (layout/picture.py from build/layout/kitemirror.gds).

layout/kitemirror.tcl draws the five blocks with the kit's Magic generators and assembles them
into the macro. Every device sits in a row with its own guard ring, which is its bulk tie, and
every row has a supply rail on Metal1 below it. Each terminal leaves its device on Metal3 and
lands on a Metal2 track in the channel below the row. A net that spans channels, or is a port,
joins its tracks through a Metal4 spine placed at the median of its pins, and the ports of each
block rise on Metal4 into a channel of Metal5 tracks above the blocks. The blocks sit left to
right as gm_in, gm_fb, gm_out, cmfb and bias, so that int and g join neighbours. The inputs,
range_hi and the supplies leave at the left edge, and the outputs and iref at the right edge.

- The input pair is one row of eight 14-finger units in the order ABBAABBA, and gm2 and both
  gm3 branches are rows of eight units in the order ABBABAAB. Every array has a two-finger dummy
  at each end, with gate, source and drain on vss.
- M5, the gm2 tails and loads, and the gm3 tails are split in two and placed ABBA.
- The two tracks of a matched pair span the same length in every channel, and the two routes of a
  pair between blocks span the same length on Metal5 (within 3.5 um of riser).
- RF nets (inp, inn, int, g and the outputs) keep 1.5 um from their neighbouring tracks. Packed
  at minimum spacing in one channel, g_p and g_n had coupled by 108 fF.

Magic extracts each finger as its own device. The kit's model divides the gate fringe
capacitance by ng, so N one-finger devices carry N times the fringe of the drawn N-finger device.
make layout therefore merges the fingers of each device (layout/merge.py) before signoff
simulates the netlist. At tt the finger-by-finger netlist gave 43.0 mS of Gm against 45.9 mS merged,
and it ran about ten times slower.

The extracted wiring capacitance of the three RF nodes is far above the schematic's first
estimates, which counted only the routes between blocks (20, 15 and 25 fF). Most of it sits
inside the blocks. At int the gm1 fingers alone couple 48 fF to s1.

.. list-table:: Wiring capacitance, extracted macro (signoff extract, capacitance only)
   :header-rows: 1

   * - Net
     - Whole net
     - Inside the blocks
     - Routes between blocks
     - Route length
   * - inp / inn
     - 160.5 / 147.9 fF
     - 146.7 / 136.8 fF
     - 13.8 / 11.1 fF
     - 161 / 158 um
   * - int_p / int_n
     - 120.7 / 128.5 fF
     - 110.1 / 115.6 fF
     - 10.6 / 12.9 fF
     - 162 / 158 um
   * - g_p / g_n
     - 147.4 / 130.8 fF
     - 126.2 / 114.1 fF
     - 21.2 / 16.7 fF
     - 261 / 257 um
   * - outp / outn
     - 267.7 / 276.7 fF
     - 234.7 / 242.9 fF
     - 33.0 / 33.8 fF
     - 471 / 468 um

The routes between blocks come to 0.073 fF/um on average, and circuits/kitemirror.spice now
estimates each of them as its drawn length (build/layout/routes.txt) at that figure, so the
benches of signoff/kitemirror.toml, which simulate the extracted blocks, still see them.

The table sets each row on the extracted blocks (signoff run signoff/kitemirror.toml) beside the
schematic (the same run before the drawing), at tt and at the worst corner of tt, ss_hot, ss_cold
and ff_cold. Both columns were run before the repair of the tails' drain voltage at the fast, hot
crossings (design notes), which moved the tt figures by up to 0.3 dB; doc/datasheet.rst gives
the present design's figures. gm_drawn is the whole macro extracted, routes included (signoff run
signoff/kitemirror_core.toml, tt, ss_hot and ff_cold).

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic, tt
     - Schematic, worst
     - Extracted, tt
     - Extracted, worst
   * - gm (mS)
     - 48.5
     - 40.2, ss_hot
     - 45.9
     - 38.1, ss_hot
   * - gm_drawn, macro (mS)
     -
     -
     - 45.5
     - 37.8, ss_hot
   * - gm_mismatch, 30 samples (mS)
     - 47.1
     - 39.6, ss_hot
     - 44.2
     - 37.3, ss_hot
   * - function, from power-up (mS)
     - 48.5
     - 40.2, ss_hot
     - 45.9
     - 38.1, ss_hot
   * - s11 (dB)
     - -12.5
     - -11.1, ss_hot
     - -12.4
     - -10.9, ss_hot
   * - nf (dB)
     - 5.10
     - 5.81, ss_hot
     - 5.15
     - 5.86, ss_hot (pending)
   * - pm_cmfb (deg)
     - 77.2
     - 70.7, ff_cold
     - 69.8
     - 61.7, ff_cold
   * - range_step (dB)
     - 5.61
     - 5.48, ss_hot
     - 5.72
     - 5.60, ss_hot
   * - iip3_low (dBm)
     - -0.75
     - -1.30, ss_cold
     - -0.88
     - -1.66, ss_cold
   * - power (mW)
     - 22.5
     - tt only
     - 22.5
     - tt only

Gm loses 5 % to the wiring at int and g, and pm_cmfb 9 degrees to the output nodes. iip3_low and
range_step lie within 1 dB of their limits, so their benches were rerun on the extracted blocks at
the three crossings that no corner holds (make crossings-drawn, design notes).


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
