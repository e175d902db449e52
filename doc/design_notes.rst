Design notes
============

Failures met while designing, each with its cause and fix, in the order they were met. Figures
are schematic, ngspice, at the corner named; "tt" is 1.2 V and 27 C.

Bias latched with vb1 at 0.2 V
------------------------------

The first cut followed the plan: Rb returned each input to vb1, and the gm2 loads were set from
vbp and vcmfb like the gm3 loads. At tt gm1 ran at 8.8 mA a side instead of 4.2 mA, and after the
load gate was corrected the circuit found a second operating point with vb1 at 0.21 V, the
inputs at 0.17 V, gm1 off and the CMFB tail at 2 mV.

Cause: any difference between gm2's loads and tails flows through Rb into vb1, a diode of 66 uA.
A 3 % difference (27 uA a side) doubles the gm1 current or pulls vb1 down until every stack
below it collapses. The plan expected this for mismatch (review finding R10), but the systematic
difference between the PMOS and NMOS mirrors is as large at every corner.

Fix: Rb returns to a separate node vbi, and an input common-mode servo in gm_fb compares vbi with
vb1 and trims gm2's load. No DC current flows in Rb, and vb1 carries only gates and its replica.

CMFB static error of 60 mV
--------------------------

With both common-mode loops closed, the outputs sat 50 to 63 mV above vb1 at tt and the error
pair was unbalanced 2:1.

Cause: a diode-loaded error amplifier has a gain near one, so its input error is as large as the
shift its output must make. The load gate diode in the bias block carried the tails' real
density (83 uA at 0.15 V of drain voltage), not the 100 uA the CMFB diodes were drawn for.

Fix: the load gate diode is fed through a pair and tail replica, so it sees the tails' drain
voltage, and the CMFB diodes have the same shape and density. The output offset is 10 mV at tt.

gm1 current spread of 14 % over mismatch
----------------------------------------

The first mismatch run (sparam, tt, 30 samples) gave gm1 currents from 3.0 to 5.2 mA. vb1 came
from one 5 um finger of gm1, whose Vth sigma near 5 mV is 7 % of current at gm/Id 12. The replica
is now two fingers on a source resistor, and the servo holds the inputs within 4 mV of vb1 in
every sample. The spread is now 4.17 to 4.54 mA (sigma 2.5 %), and Gm stays between 49.5 and
51.8 mS (signoff run).

Tails and pairs short of drain voltage
--------------------------------------

The first headroom figures of the sparam bench showed the tails 32 mV below saturation at ss_hot,
with the pairs 145 mV above it at tt. The replica resistor R_t had set the tails' drain voltage
to 0.17 V. It was raised to set about 0.25 V (0.246 V at tt), which left the pairs short at the
fast, hot, low-supply crossing, where vb1 (gm1's Vgs) falls to 0.46 V. gm1 was first narrowed to
raise its Vgs; the 12 ohm resistor shared by gm1's sources, added later for the common-mode loop,
now lifts vb1 by 100 mV instead, and gm1 is back at 280 um. The margins are now tail 90 mV and
pair 205 mV at tt, tail 47 mV and pair 123 mV at ff, 85 C, 1.08 V (crossings), and the tails are
6 mV short at ss with low passives, where Gm and start-up still hold.

Noise figure read 2 dB low
--------------------------

A first noise deck gave NF 3.1 dB at tt. It read the source resistors' temperature before any
analysis had run, when ngspice reports -273.15 C, so the dtemp that was meant to hold them at
290 K heated them to 317 C. The noise bench runs an operating point first, and its tests check
the figure at 27, 85 and -40 C against a hand-computed stand-in. The real figure was 5.15 dB.

Common-mode oscillation near 40 MHz
-----------------------------------

The loop bench gave a common-mode boost loop gain of +18 dB near 84 MHz, and a transient from the
operating point broke into a 1 V common-mode oscillation at about 40 MHz.

Cause: the source floats in common mode, so the inputs' common mode saw only Rb, the loads' drain
resistance and C_in, several kOhm from 1 to 100 MHz. gm2's tails at 0.5 um have 1.5 kOhm of drain
resistance, and their drains' common-mode swing reached the shared tail gate vbt through Cgd
(about 10 % of the swing), which moved every tail current and doubled gm2's common-mode
transconductance. With A_V near 1.6 in common mode the product was well above one. Freezing vbt
or vbi in a transient stopped the oscillation; freezing vcm_in or vg23 did not.

Fix, each worth 1 to 5 dB of the peak:

- R_L, 1.4 kOhm from each input to vdd, carries half of gm2's tail current and damps the inputs'
  common mode. It also replaced half of gm2's PMOS load, whose noise was higher.
- gm2's tails and the servo tail take their gate vbt2 through 3 kOhm and 10 pF of gate oxide.
- A 12 ohm resistor shared by gm1's sources degenerates gm1 in common mode only.
- Rg fell from 10 to 2.5 kOhm, so the Cc-Rg high-pass passes the boost loop only above 50 MHz.
- M5 grew to 160 um (for headroom, below), which lowers A_V in common mode.

The peak is now -9.6 dB at tt and -5.1 dB at ss_cold (loop bench).

Input servo out of range at ss
------------------------------

With R_L, the diode-loaded servo ran into its limit at ss and 1.08 V, where R_L supplies less and
the PMOS part must supply more, and the inputs sat 57 mV below vb1 (gm1 at 2 mA). The servo is
now a mirror-loaded OTA with 10 pF of gate oxide on its output, and the PMOS part is 350 um with
little degeneration. The OTA's own crossover first landed near 25 MHz and raised the common-mode
peak there to +2.7 dB at ss_cold. At 12 uA a side its crossover is well below the boost loop's
band. The inputs now sit within 8 mV of vb1 at every corner.

No start-up
-----------

The func bench latched at power-up with the pads at vdd and 31 mW drawn. The load gate, vg23 and
vb1 form a loop that rests at zero current, and the first start-up device fed vg23 itself until
it cut off at 0.2 V. A weak PMOS then held a node high until vb1 rose, and that node pulled the
load gate diode on. The bias was up within 300 ns at every corner, and the servo and both
common-mode loops settled by 700 ns, so the func bench starts its tone at 800 ns.

The review of the design as built (A1) found a second resting state, at low current, with vb1 at
0.42 V, which had already released the start-up. With 15 mV on the load gate replica at ss_cold
it never left it. The release now senses vbp, which sits near 0.7 V in that state and 0.34 V in
operation, and the startup_mismatch row runs func on 8 mismatch samples at ss_cold.

Low-range IIP3 at ss set by gm1's drain
---------------------------------------

Low-range IIP3 at ss_hot was -4.1 dBm at 1.08 V, -2.1 dBm at 1.2 V and -0.9 dBm at 1.32 V. Neither
the tails' nor the loads' margin moved it, and shorting the outputs for AC moved it by 0.25 dB.
With A_V near 6, the two tones swing int by about 0.3 V, and gm1's drain had 107 mV of margin.
M5 was widened from 40 to 160 um, which lifts int and gives gm1's drain 205 mV of margin at
ss_hot, and R_int was lowered to about 200 ohm (A_V 5.3). IIP3 is now -1.38 dBm at ss_hot and -1.85 dBm at ss_cold (signoff run).

Noise figure at ss_hot
----------------------

NF at ss_hot misses the 5 dB row. Every thermal source is at 358 K against the 290 K source, and
Gm is 18 % lower than at tt. Three attempts were recorded (noise and iip3_lo benches, ss_hot):

1. gm3 grown from 7 to 10 units a branch: NF 5.39 dB, but low-range IIP3 fell to -4.1 dBm
   (gm1's drain headroom had not yet been found).
2. Then gm1's current up 10 % and gm3 at 11 units: NF 5.41 dB, IIP3 -2.7 dBm at ss_hot and
   -3.0 dBm at ss_cold, and 23.3 mW at tt.
3. The outputs held 90 mV under vb1 by a separate reference, and the gm3 loads degenerated by
   0.22 V instead of 0.15 V: NF 5.59 dB, and IIP3 fell to -3.2 dBm at tt because gm2 and gm3 no
   longer saw the same drain voltage.

The design keeps M5 at 160 um and gm3 at 10 units: NF 5.64 dB at ss_hot and 4.94 dB at tt, with
IIP3 met at every corner. NF stands in signoff/pending. The levers left are power (the design uses
21.7 of 24 mW at tt) and a quieter load at int than M5.

CMFB margin at ff_cold
----------------------

The CMFB loop had 46 deg of margin at ff_cold. The sense resistors are now 10 kOhm with 150 fF
across each, and the error pair runs at half its current with half-size diodes. The margin is
55.0 deg at ff_cold and 63.1 deg at tt. At ss and 1.08 V the gm3 loads are close to triode and the
CMFB loop gain at 1 MHz is 0.1 to 2.8 dB, so the outputs sit 21 to 22 mV under vb1 there (func).
The review of the design as built lists this as open (A3).

Mixer load of 55 ohm
--------------------

The fixture's load resistor was drawn at 1.85 um, which the contacts make 55 ohm. It is now
1.65 um, 49.9 ohm at tt.

Oscillation on a slow power-up
------------------------------

A 20 us ramp of vdd and iref (ramp bench) oscillated at 27 to 45 MHz with 5.5 mA peak-to-peak of
supply current at tt and 6.9 mA at ss_cold, while vdd passed from about 0.6 to 1.0 V. The 50 ns
ramp of the func bench passes through that range too fast for the oscillation to build up. The
loop bench at ss_cold gave a common-mode boost loop peak of -5.1 dB at 1.08 V, -1.3 dB at 1.0 V
and +5.7 dB at 0.95 V.

Cause, found by freezing one node at a time in the loop bench at ss_cold and 0.95 V:

- M5 turned off. Its gates sat at int's common mode, so its Vsg was the drop across R_int, which
  falls below the PMOS threshold once gm1's current falls with the supply. The common-mode load
  at int was then R_int alone, and gm1's common-mode gain rose about four times.
- vg23 fell with the supply, because the PMOS that fed its replica was in triode at every
  corner. The tails of gm2 and gm3 left saturation, and their common-mode transconductance rose
  from the drain conductance of a current source to that of a degenerated pair.
- The Cc-Rg high-pass (53 MHz) and the inputs' common-mode pole (about 80 MHz) overlapped, so the
  loop had a band of full gain near 50 MHz.

Fix:

- M5's gates take three quarters of int's common mode through a divider (xrsh with the 5 kOhm
  senses), so M5 stays on at low supply. M5 is 80 um instead of 160 um to keep its current.
- vg23 and vb1 are fed from a new PMOS reference on vbt (below), which is also why no bias loop
  is left to start.
- Rg is 800 ohm instead of 2.5 kOhm, which moves the high-pass corner to 165 MHz.

Alone, each took 3 to 5.5 dB off the peak at 0.95 V. The common-mode peak is now -12.1 dB at tt and -9.5 dB at
ss_cold (loop bench), at most -9.1 dB on 30 mismatch samples at ss_cold, and the ramp bench reads
under 0.05 mA of ripple at every corner. Slowing the input servo (a larger compensation
capacitor) gained only 0.5 dB at low supply and was not kept. The loop bench still reads the
common-mode loop above unity at some supplies between 0.7 and 0.85 V at ss_cold, with the bias
only partly up, but the ramp does not oscillate there. A tail current source under gm1 removed the
common-mode loop outright in a trial (-24 dB), but it needs about 0.1 V more under vb1, which the
PMOS loads do not have at ss and 1.08 V.

Tails at the edge of saturation at ss_hot
-----------------------------------------

The tails of gm2 and gm3 had 6 mV of drain voltage above saturation at ss_hot, -6 mV at ss with
low rppd, and -1.4 mV on one mismatch sample. vg23 came from a pair finger on R_t fed by a PMOS
from the load gate, which was in triode, so vg23 and the tails' drain voltage fell with the supply.

vg23 is a pair's Vgs plus the tails' drain voltage, about 1.0 V at ss and -40 C, which leaves
0.1 V for the feed at 1.08 V. The feed is now a wide 0.3 um PMOS near weak inversion, mirrored
from a reference of its own that takes 100 uA from vbt. A feed that does go into triode (ss,
-40 C) then only lowers the tails' drain voltage where their saturation voltage is lowest.
R_t alone could not hold 50 mV at ss, 85 C with low rppd and at the fast, hot, low-supply
crossing at once, where vb1 is lowest and the pairs need the room. R_t is now two thirds rppd and
one third an NMOS in triode on vg23, whose resistance rises when slow and hot. The headroom bench
prints the least margin of every stack device it reads as hr_least_mv, with the device named in a
note.
It is 109 mV at tt and 66 mV at ss_hot, and 54 mV at ss with low rppd (crossings), where a
gm3 tail sets it.

gm1 current low when slow and hot
---------------------------------

gm1 ran at 3.68 mA a side at ss_hot against 4.36 mA at tt. Three causes added up:

- The replica's feed came from the load gate through a PMOS that was nearly in triode at ss, and
  the load gate itself carries the tails' real current, 83 uA at ss_hot against 90 uA at tt.
- The feed's NMOS sink at 0.5 um followed the supply by 20 %, from the difference between its
  drain voltage and the reference diode's.
- The input servo's amplifier was in triode at ss, with its output near vdd - 0.8 V, and left the
  inputs 7 to 11 mV under vb1.

The feed now comes through a 1 um PMOS mirror from a cascoded sink on vbt, the replica's drain sits
on a resistor that holds it near int, and the servo pair and mirror are narrow so that the
amplifier's balanced output lies near the load gate. gm1 now runs at 3.95 mA at ss_hot against
4.49 mA at tt, and the inputs sit within 3.5 mV of vb1 at every corner (sparam).

Zero-current state through a feed cascode
-----------------------------------------

The first cascode on the gm1 feed's sink took its gate from vb1, which that feed sets. The ramp
bench then settled at 7.5 mA at ss_cold and 10.1 mA at ff_cold, with vb1 and gm1 off. The cascode
gate is now vg23, which the reference feeds directly. With that, vb1, vg23 and the load gate all
come from vbt without a loop, and the start-up circuit of the earlier bias was removed. Start-up is
shown by the ramp bench at every corner and by func on 8 mismatch samples at ss_cold (48.6 mS
worst).

Noise figure at ss_hot, fourth attempt
--------------------------------------

The fourth attempt addressed the two measured causes. gm1's current at ss_hot rose from 3.68 to
3.95 mA (above), and the noise factor was worked at ss_hot term by term against the shares that
the noise_shares bench prints (doc/design.rst). With the stability and headroom repairs above and the new CMFB, NF is 5.10 dB at tt
and 5.81 dB at ss_hot (noise bench, schematic). A fifth sizing, gm3 at 12 units a branch, gave
5.60 dB at ss_hot but 24.09 mW at tt, over the power row.

The analysis in doc/design.rst shows why 5 dB is out of reach within 24 mW with the other rows
held. Every device's noise is at 358 K against the 290 K source at ss_hot, so the excess noise
factor at ss_hot is at least 1.19 times that at tt with equal small-signal values. Meeting 4.8 dB
at ss_hot therefore needs an excess of about 1.7 at tt (4.3 dB), against 2.24 now. The largest
term, gm3 with its loads and tails, falls only as the inverse of gm3's current at a fixed A_V,
and the 1.25 mA left under the power row buys 17 % of it. A_V, which reduces it as its square, is
held by the low-range IIP3 row, 0.7 dB from its limit at ss_cold. Those two levers together take
about 0.4 off the excess at ss_hot, which leaves NF near 5.3 dB. The row stays pending.

A later review found this analysis wrong in its load and R_d terms, and the fifth attempt below
meets the row.

Crossings
---------

``make crossings`` runs the sparam, headroom, func, loop and ramp benches, outside CI, at the
crossings that no signoff corner holds. Every figure met its row there (schematic, after the corner
repairs, on the design of that time; the present design's figures are under "Crossings of the
present design"):

.. list-table::
   :header-rows: 1

   * - Crossing
     - S11
     - Gm (sparam)
     - Gm from power-up (func)
     - Least headroom
     - CM loop peak
     - CMFB gain at 1 MHz
     - pm_cmfb
     - pm_servo
     - Ramp ripple
   * - ff, typical passives, 85 C, 1.08 V
     - -11.0 dB
     - 40.9 mS
     - 40.9 mS
     - 70 mV (gm3 pair)
     - -13.7 dB
     - 30.6 dB
     - 79.4 deg
     - 88.0 deg
     - 0.01 mA
   * - ss, low (bcs) passives, 85 C, 1.08 V
     - -10.5 dB
     - 40.7 mS
     - 40.7 mS
     - 55 mV (gm3 tail)
     - -12.2 dB
     - 30.3 dB
     - 75.3 deg
     - 90.5 deg
     - 0.01 mA
   * - ff, high (wcs) passives, -40 C, 1.32 V
     - -15.1 dB
     - 56.8 mS
     - 56.8 mS
     - 162 mV (gm3 tail)
     - -11.7 dB
     - 36.3 dB
     - 69.3 deg
     - 82.9 deg
     - 0.02 mA

The least headroom is 55 mV at ss with low passives, where R_t is lowest. The input servo's own
pair sits within a few mV of the edge of saturation at ss and 85 C, because its output must reach
the PMOS load gate near vdd - 0.8 V there; it still holds the inputs within 3.5 mV of vb1, and
its tail, which the headroom bench prints, keeps 75 mV.

No CMFB loop gain at the slow corners
-------------------------------------

The CMFB loop gain at 1 MHz was 18.4 dB at tt, but 0.1 dB at ss_hot and 2.8 dB at ss_cold (loop
bench, high range). On 30 mismatch samples it spanned -17.8 to +10.6 dB at ss_cold, and at ss_hot
the outputs sat -50 to +40 mV from vb1, the gm3 loads went up to 26 mV into triode and Gm fell to
37.4 mS (sparam).

Cause: the error pair's drain was vcmfb, which must sit at vbp, 0.73 V under vdd at ss. At 1.08 V
and ss the pair had 54 mV of drain voltage against a saturation voltage of 194 mV, and no pair
width gives both the pair and its tail their saturation voltage. Where the pair was saturated,
its diode load still held the gain near one.

Fix: a two-stage error amplifier, with vcmfb still set by a replica of the load gate diode.

- The pair drives a PMOS mirror, so its drains sit one PMOS gate voltage under vdd. The narrow
  pair raises its Vgs and hands the tail's spare drain voltage to the pair. Every device of the
  amplifier keeps at least 108 mV above saturation at the four corners and at ff, typical
  passives, 85 C, 1.08 V.
- The mirror output (150 kOhm, a gain of 18) carries a series 2.6 kOhm and 5.4 pF to vdd. Below
  the zero at 11 MHz the capacitor sets the gain, and above it the resistor does, so the loop gain
  at 1 MHz rose by 16 to 30 dB while the crossover stayed between 16 and 36 MHz.
- A copy of the mirror feeds an NMOS mirror that draws nine times its current from the replica at
  vcmfb. The replica is twice the bias block's diode, so its 1.3 kOhm puts the pole of vcmfb and
  the load gates near 40 MHz. On an earlier sizing, a replica of the bias block's size left 6 deg
  less margin at ff_cold.
- The mirror and the second stage use 0.25 and 0.35 um. At 0.5 and 1 um their poles, near 110 to
  190 MHz, cost 12 deg of margin at ff_cold on an earlier sizing.
- A first stage of 8 uA in weak inversion met the loop rows with the same gain, but took 500 ns
  to slew its capacitor after power-up, and func at ss_cold found the outputs 532 mV low when the
  tone started at 800 ns. At 20 uA and gm/Id 14, with a smaller capacitor, the loop has settled by
  620 ns at ss_cold.

We kept a quarter of each gm3 load on vcmfb. Over the corners and samples that quarter carries 11
to 36 % of the load current, because the fixed part follows the bias block's replicas. An eighth
would have doubled the pole of vcmfb, but on one ff_cold sample the fixed part alone carried more
than the tails and the outputs sat 111 mV high with the CMFB at its limit.

The amplifier draws 0.21 mA instead of 0.1 mA, and supply power at tt rose from 21.54 to 21.69 mW
(func). Figures of the loop and sparam benches, high range, nominal and over 30 mismatch samples:

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain at 1 MHz
     - Over samples
     - pm_cmfb
     - Over samples
     - Output offset, samples
     - Gm, worst sample
   * - tt
     - 34.6 dB
     - 32.0 to 36.6 dB
     - 66.5 deg
     - 61.6 deg
     - -5.6 to 9.2 mV
     - 48.8 mS
   * - ss_hot
     - 27.0 dB
     - 25.2 to 28.3 dB
     - 81.3 deg
     - 78.9 deg
     - -7.3 to 7.9 mV
     - 39.7 mS
   * - ss_cold
     - 32.5 dB
     - 30.1 to 34.3 dB
     - 67.1 deg
     - 61.5 deg
     - -6.6 to 7.8 mV
     - 49.5 mS
   * - ff_cold
     - 39.1 dB
     - 35.1 to 41.8 dB
     - 58.7 deg
     - 52.4 deg
     - -4.5 to 9.7 mV
     - 56.6 mS

The low range has 0.7 to 1.4 dB more loop gain at 1 MHz. At ss_hot the gm3 loads
now keep at least 15 mV above saturation on every sample.

These figures were taken on the bias before the repairs of the slow power-up and the tails. With
the outputs held at vb1, the gm3 loads had only 18 mV of margin at ss_hot, so their degeneration
was cut from 0.15 to 0.1 V (R_s 480 ohm a unit, with the load gate's diode and the CMFB replica
scaled alike). They now keep 69 mV at ss_hot, at a cost of 0.05 dB of NF there. Widening the loads
1.5 times instead gained only 22 mV and cost 2 mS of Gm at tt through the output node. The
outputs now sit within 10.3 mV of vb1 on every one of 30 samples at each corner (sparam).

DRC on the first drawn block
----------------------------

The first bias block gave 47 errors in the kit's KLayout deck (M1.b, M1.e, M2.b, M2.d).

Cause: Magic's box of an NMOS or rppd cell holds 0.28 um more than its GDS layers, so the supply
rail missed the guard rings by 0.12 um. Once it reached them, the 0.6 um rail merged with each
ring into wide metal 0.185 um from the lower gate bar, under the 0.22 um that wide Metal1 needs.
The gate stub ended short of the generator's taller gate pads, leaving a 0.155 um Metal2 gap, and
the lone pads of a single finger's upper gate bar and of an rppd's lower contact were under
Metal2's area.

Fix: the ring inset is taken from Magic's box (0.38 um for every cell), the rail sits 0.3 um below
the rings and reaches each through a 0.2 um neck, the gate stub ends on the first gate, and the
small pads are stretched. Every block and the macro then passed with no error.

Block GDS lost the pSD over its resistors
-----------------------------------------

The first drawing wrote each block's GDS from Magic right after drawing it, and the macro's at
the end. The blocks matched their schematics, but the macro extracted no rppd at all.

Cause: Magic wrote an rppd cell differently the second time it was written in one session. The
pSD over the body was missing, leaving only the ring, so the body was no longer a resistor.

Fix: Magic writes the macro once, and layout/finish.py cuts each block's GDS out of it.

Vias that were not there
------------------------

The first gm_out extracted with the sources of one whole load row open, although the vias were
in Magic's database.

Cause: a painted via square whose centre fell on half a grid step rounded to 0.195 um, and
Magic's cut generation then found no room for a 0.19 um cut with its 5 nm border.

Fix: every via is placed by its centre, snapped to the 5 nm grid before its edges are computed.

Coupled tracks on the RF nets
-----------------------------

The first router ran every track of a channel to a spine zone at the right edge of its block, at
minimum spacing and in alphabetical order. On the extracted blocks Gm fell from 48.5 to 30.5 mS
at tt and NF rose to 6.2 dB (sparam and noise, tt).

Cause: g_p beside g_n and inp beside inn over the whole width of the blocks coupled 108 and
106 fF, which counts twice against a differential signal.

Fix: each net's spine sits at the median of its pins on Metal4, so tracks only span their pins,
and the RF nets keep 1.5 um from their neighbours. Gm came back to 43.1 mS on the finger-by-finger
netlist and 45.9 mS merged.

One device a finger
-------------------

With the blocks extracted, one func run at tt had not finished after 13 minutes (the merged netlist
below takes 80 s), and Gm was 43.0 mS against 45.9 mS from the same layout simulated with
merged fingers.

Cause: Magic extracts every finger as a device (1374 in the macro), and the kit's MOS model divides
the gate fringe capacitance by ng, so one-finger devices each carry a whole device's fringe. A gm3
pair of 20 such fingers took 48 % more gate current at 1 GHz than the same pair as one device of
20 fingers, in a two-device ngspice check.

Fix: make layout merges the fingers of each device (layout/merge.py, with tests in
tests/test_merge.py), and both configurations simulate the merged netlists through their
``extracted`` key. signoff still matches them against the schematic.

Wire estimates refused by LVS
-----------------------------

signoff refused the macro's LVS because circuits/kitemirror.spice holds the cparasitic route
estimates, which it counts as ideal elements that can't be drawn.

Fix: make layout writes the macro's LVS netlist as circuits/kitemirror.spice without those lines,
and signoff/kitemirror_core.toml compares the layout with it. The estimates stay for the
configurations that simulate the blocks apart.

Crossings on the drawn blocks
-----------------------------

``make crossings-drawn`` reruns sparam, ranges and the low-range IIP3 bench on the extracted
blocks at the same three crossings, because range_step and iip3_low lie within 1 dB of their
limits there, on the design of that time.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S11
     - Gm
     - range_step
     - iip3_low
   * - ff, typical passives, 85 C, 1.08 V
     - -10.8 dB
     - 38.9 mS
     - 5.54 dB
     - -3.27 dBm (missed)
   * - ss, low (bcs) passives, 85 C, 1.08 V
     - -10.3 dB
     - 38.3 mS
     - 5.68 dB
     - -0.60 dBm
   * - ff, high (wcs) passives, -40 C, 1.32 V
     - -15.2 dB
     - 54.1 mS
     - 5.74 dB
     - -1.73 dBm

The low-range IIP3 misses its row by 1.3 dB at ff with typical passives, 85 C and 1.08 V, a
crossing that none of the four signoff corners holds (the worst corner, ss_cold, gives
-1.66 dBm). The schematic misses there as well (-3.47 dBm, benches/crossings.sh iip3_lo
iip3.py), so the drawing did not cause it; make crossings had never run this bench. The next section finds its cause and repairs it.

Low-range IIP3 at the fast, hot crossings
-----------------------------------------

Low-range IIP3 missed its row at ff and 85 C, and the higher the supply, the worse it was
(iip3_lo bench, schematic):

.. list-table::
   :header-rows: 1

   * - ff, 85 C
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - typical passives
     - -3.47 dBm
     - -4.24 dBm
     - -4.55 dBm
   * - wcs passives
     -
     - -4.56 dBm
     - -4.82 dBm

At ff, typical passives and 1.2 V it was -3.23 dBm at 50 C and -1.59 dBm at 27 C (1.08 V), against
-0.77 dBm at tt. High-range IIP3 fell from -1.12 to -3.71 dBm at ff, wcs, 85 C and 1.2 V.

The model bench pointed at gm_in, whose cubic term grew from -3.78 /V^2 at tt to -5.42 /V^2 at ff,
wcs, 85 C and 1.2 V while those of gm2 and gm3 stayed equal. We split it by the currents of a DC
sweep of the pads (80 mV either way) into gm1 with its own drain, M5 and the resistors at int:

.. list-table::
   :header-rows: 1

   * - Cubic term of gm_in (/V^2)
     - tt
     - ff, wcs, 85 C, 1.2 V
     - ff, wcs, 85 C, 1.32 V
   * - whole
     - -3.78
     - -5.42
     - -6.35
   * - gm1 and its drain
     - -2.04
     - -0.60
     - +0.30
   * - M5
     - -1.56
     - -4.55
     - -6.38
   * - R_int and the senses
     - -0.02
     - -0.04
     - -0.04

M5's threshold is 100 mV lower there, so the fixed three quarters of int on its gate drive it to
2.89 mA instead of 1.95 mA, and it keeps 157 mV instead of 258 mV above saturation while int
swings about 150 mV a side. A divider of 0.85 instead of 0.76 (xrsh 27 um) took the cubic term
at 1.32 V from -6.35 to -4.15 /V^2, but IIP3 moved only from -4.82 to -4.75 dBm. gm_in is
therefore not what limits.

The operating points showed the pairs of gm2 and gm3 close to triode instead:

.. list-table::
   :header-rows: 1

   * - Operating point
     - tt
     - ff, wcs, 85 C, 1.2 V
   * - gm1: current, gm, gds
     - 4.49 mA, 50.2 mS, 2.98 mS
     - 5.01 mA, 50.4 mS, 3.32 mS
   * - gm1: Vgs, Vds, Vdsat
     - 0.568, 0.571, 0.173 V
     - 0.492, 0.588, 0.194 V
   * - M5: current, gds, Vsd, Vdsat
     - 1.95 mA, 1.03 mS, 0.520, 0.261 V
     - 2.89 mA, 1.52 mS, 0.480, 0.323 V
   * - vb1, at the drains of the gm2 and gm3 pairs
     - 0.676 V
     - 0.623 V
   * - tails' drain voltage and Vdsat
     - 0.264, 0.156 V
     - 0.323, 0.182 V
   * - gm2 pair: Vds, Vdsat
     - 0.413, 0.225 V
     - 0.301, 0.254 V

vb1 follows gm1's Vgs down when fast and hot, while the tails' drain voltage rose, because the
feed of R_t grows from 105 uA at tt to 121 uA at ff and 1.32 V and R_t was two thirds rppd,
which is high with wcs passives. The pairs kept 188 mV above saturation at tt but 47 mV at ff,
wcs, 85 C, 1.2 V and 28 mV at 1.32 V, where the tails had 164 mV. The DC sweeps of the model
bench hold the pads and the outputs still, and showed no change in gm2 and gm3. Shortening R_t's rppd alone,
as a test at ff, wcs, 85 C and 1.32 V, confirmed it:

.. list-table::
   :header-rows: 1

   * - Pair margin above saturation
     - 28 mV
     - 80 mV
     - 131 mV
     - 131 mV, with the 0.85 divider on M5
   * - Low-range IIP3
     - -4.82 dBm
     - -3.70 dBm
     - -1.16 dBm
     - -0.73 dBm

Shortening R_t alone costs the tails their margin at ss, 85 C, where they need the most drain
voltage and the feed is only 88.5 uA.

We made one design change. R_t's NMOS now takes its gate from fr instead of vg23 and is 10 um
wide instead of 8.5 um, and the rppd part is 2 um long instead of 3.4 um, so R_t is about half
rppd and half NMOS. fr is a PMOS gate voltage under vdd, so it rises with the supply and when the
PMOS are fast, which is where the feed is largest. The NMOS is 0.95 kOhm at tt, 2.0 kOhm at ss
and 85 C and 0.89 kOhm at ff, 85 C and 1.32 V, so the drop follows the tails' need instead of the
feed. fr comes from vbt alone, so no new loop can rest at zero current. Tail and pair margins
above saturation (schematic, operating point):

.. list-table::
   :header-rows: 1

   * - Condition
     - Tails, before
     - Pairs, before
     - Tails, after
     - Pairs, after
   * - tt
     - 109 mV
     - 188 mV
     - 58 mV
     - 238 mV
   * - ss_hot
     - 70 mV
     - 216 mV
     - 70 mV
     - 217 mV
   * - ss_cold
     - 69 mV
     - 349 mV
     - 69 mV
     - 348 mV
   * - ff_cold
     - 133 mV
     - 177 mV
     - 65 mV
     - 245 mV
   * - ss, bcs, 85 C, 1.08 V
     - 55 mV
     - 215 mV
     - 61 mV
     - 210 mV
   * - ff, typical, 85 C, 1.08 V
     - 102 mV
     - 70 mV
     - 55 mV
     - 119 mV
   * - ff, wcs, 85 C, 1.2 V
     - 141 mV
     - 47 mV
     - 69 mV
     - 120 mV
   * - ff, wcs, 85 C, 1.32 V
     - 164 mV
     - 28 mV
     - 76 mV
     - 117 mV
   * - ff, bcs, 85 C, 1.32 V
     - 136 mV
     - 35 mV
     - 54 mV
     - 118 mV

Low-range IIP3 at ff and 85 C is now:

.. list-table::
   :header-rows: 1

   * - Passives
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - typical
     - -1.29 dBm
     - -1.37 dBm
     - -1.74 dBm
   * - bcs
     - -1.13 dBm
     - -1.21 dBm
     - -1.53 dBm
   * - wcs
     - -1.41 dBm
     - -1.48 dBm
     - -1.90 dBm

It is -0.85 dBm at ff, typical passives, 50 C and 1.2 V and -1.26 dBm with wcs passives at 50 C
and 1.32 V. The rows at the signoff corners, schematic, before and after:

.. list-table::
   :header-rows: 1

   * - Corner, before / after
     - S11 (dB)
     - Gm (mS)
     - NF (dB)
     - range_step (dB)
     - iip3_low (dBm)
     - Least headroom (mV)
   * - tt
     - -12.57 / -12.45
     - 48.7 / 48.4
     - 5.09 / 5.07
     - 5.61 / 5.63
     - -0.77 / -0.48
     - 109 / 58
   * - ss_hot
     - -11.16 / -11.16
     - 40.4 / 40.4
     - 5.80 / 5.80
     - 5.48 / 5.48
     - -0.89 / -0.89
     - 69 / 69
   * - ss_cold
     - -13.89 / -13.89
     - 50.5 / 50.5
     - 4.26 / 4.26
     - 5.55 / 5.55
     - -1.30 / -1.30
     - 69 / 69
   * - ff_cold
     - -13.45 / -13.24
     - 56.1 / 55.4
     - 4.28 / 4.23
     - 5.62 / 5.65
     - -1.30 / -1.00
     - 133 / 65

The loop bench, before and after:

.. list-table::
   :header-rows: 1

   * - Corner
     - cm_loop_peak
     - pm_servo
     - cmfb_1m_db
     - pm_cmfb
   * - tt
     - -12.0 / -11.4 dB
     - 87.1 / 87.5 deg
     - 33.6 / 33.5 dB
     - 77.2 / 76.8 deg
   * - ss_cold
     - -9.4 / -9.4 dB
     - 85.3 / 84.7 deg
     - 32.7 / 32.7 dB
     - 76.9 / 76.9 deg

The least headroom falls from 109 to 58 mV at tt and from 133 to 65 mV at ff_cold, where the
tails now set it, and power at tt falls from 22.49 to 21.83 mW. vg23 is 65 mV lower there, so
the tails carry 4 % less at their lower drain voltage, and gm1 2 % less through the cascode on
vg23 in its feed.

On the drawn blocks (make layout, then the same benches on the extracted netlists), low-range
IIP3 at ff and 85 C is -1.15, -1.17 and -1.50 dBm with typical passives at 1.08, 1.2 and 1.32 V,
-1.00, -1.02 and -1.32 dBm with bcs and -1.27, -1.28 and -1.65 dBm with wcs. At the signoff
corners the extracted blocks give:

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 (dB)
     - Gm (mS)
     - NF (dB)
     - range_step (dB)
     - iip3_low (dBm)
   * - tt
     - -12.31
     - 45.7
     - 5.13
     - 5.74
     - -0.69
   * - ss_hot
     - -10.89
     - 38.1
     - 5.86
     - 5.60
     - -1.08
   * - ss_cold
     - -13.76
     - 47.6
     - 4.31
     - 5.68
     - -1.66
   * - ff_cold
     - -13.39
     - 52.2
     - 4.29
     - 5.77
     - -1.19

Power at tt is 21.83 mW, and the loop bench gives cm_loop_peak -11.8 and -9.6 dB, pm_servo 86.9
and 84.2 deg, cmfb_1m_db 34.2 and 33.1 dB and pm_cmfb 69.6 and 69.0 deg at tt and ss_cold. The
whole macro passes DRC and LVS, and gm_drawn is 37.8 mS at worst (signoff run of the core).
Because the tails now keep less margin at tt and ff_cold, the rows with mismatch samples were run
there on the extracted blocks: over 30 samples Gm is at least 43.8 mS, the outputs sit within
13.6 mV of vb1, cm_loop_peak is at most -11.3 dB, cmfb_1m_db at least 33.1 dB and pm_servo at
least 86.4 deg. Gm from power-up on 8 samples at ss_cold is at least 47.1 mS, and the ramp bench
reads at most 0.05 mA of ripple at the four corners.

We kept M5's divider at 0.76. The 0.85 divider added about 0.35 dB at 1.32 V, but it lowers
M5's current at every supply, and M5 turning off at low supply is what let the slow power-up
oscillate. It was not run on the loop and ramp benches.

Model's A_V from a single pole
------------------------------

The first fit of the model took A_V at 50 MHz (5.41 at tt) and the pole of int from the phase of
A_V at 1 GHz (18 deg). That pole puts the magnitude of A_V at 5.13 at 1 GHz, where the block bench reads 4.83.

Cause: int is loaded by Cc in series with Rg, whose impedance falls from the Cc-Rg corner up, so
A_V falls faster between 50 MHz and 1 GHz than one pole does, and its phase at 50 MHz (-2.6 deg)
is three times what the pole gives.

Fix: benches/model.py fits the pole and A_V to the complex A_V at 1 GHz (A_V 5.08 and the pole at
3.06 GHz at tt), which is exact at the frequency that the model is judged at and close near it.
The DC sweep of gm_in still gives 5.48, and the model's Gm below 200 MHz is a few percent low.
model_gm then reads 0.05 to 0.08 dB at the four corners (model bench, blocks extracted).

Blocker that raised the model's Gm
----------------------------------

A first blocker test of the model, a 0 dBm tone 100 MHz above a -50 dBm tone at 1 GHz, raised Gm
at 1 GHz from 58 to 78 mS instead of compressing it (model/example.params).

Cause: each cell's cubic, :math:`x + c x^3` with c negative, peaks at :math:`1/\sqrt{3|c|}` and
then falls. gm3's peak lies at 0.33 V of v(g), which the blocker passed, and past it the cubic's
slope turns negative and then large.

Fix: each cubic stage holds its peak value beyond that point, as a saturating stage does
(model/kitemirror.sv, the cubic function). The test is kept in tests/test_model.py, and the
compression records were made after the fix.

Noise figure at ss_hot, fifth attempt
-------------------------------------

A review of the design as built measured the noise shares in 21 device groups and found the
analysis of the fourth attempt wrong in two places: the PMOS loads' degeneration does not work at
1 GHz at 0.5 um, because their gate capacitance shunts R_s, and R_d and the tails of gm3 are
larger terms than its pairs. doc/design.rst now carries the corrected noise factor. The review's
seven single changes (schematic, nominal, from 5.80 dB at ss_hot and 5.07 dB at tt) together gave
4.74 dB at ss_hot but left low-range IIP3 near -2 dBm after extraction, so each was taken on and
then sized further, one bench at one corner:

- gm1 at 600 um (120 fingers of 5 um) at the same 4.4 mA, with its replica alike. This lowers
  gm1's own term and, less expected, raises low-range IIP3. A run of the iip3_lo bench with the
  tones read at each node showed the third-order products in the drain currents of gm2 and gm3
  (-47 dBc) while int and g stayed clean (-60 dBc), and the pad at -51 dBc, so the intercept is
  set in gm2 and gm3 and at the pads rather than in gm_in. 104 fingers gave less of both gains,
  at a smaller S11 cost.
- M5 at 160 um with 50 ohm in each source.
- gm3 at 12 units a branch, its loads at 0.25 um and half the width, and their replicas alike.
- R_d of gm2 and gm3 at 0.8 of the earlier value. At 0.75, low-range IIP3 fell below -1.8 dBm
  at ss_cold after extraction.
- The servo-driven PMOS of gm2's load shortened. At 0.25 um and half the width it let the
  common-mode boost loop oscillate on a slow power-up (below), and it is now 245 um at 0.35 um.
- The gm2 loads' R_s at 1.5 times was tried and dropped: the servo ran out of range at ss
  (inputs 12 mV from vb1) and NF rose.

With the headroom repairs and the two repairs below, the extracted blocks give NF 4.17 dB at tt,
4.78 dB at ss_hot, 3.44 dB at ss_cold and 3.43 dB at ff_cold, 0.22 dB inside the row, and
low-range IIP3 of -0.97, -1.38, -1.54 and -1.31 dBm, 0.46 dB inside its row (signoff run
signoff/kitemirror.toml). Power at tt is 23.65 mW. The nf row is met, and signoff/pending is
empty.

Headroom on mismatch samples
----------------------------

The headroom bench read one device of each pair in branch A only, and the row was judged at
nominal only. It now takes the worst of both sides of every pair, of both gm3 branches and of both
ranges, and prints the outputs' differential DC beside it. On 30 samples at every corner it found
three devices short of 50 mV, each repaired by sizing:

- The gm3 loads on vcmfb, 21 mV at ss_hot in the low range. vcmfb sat well below vbp there, so
  that quarter of the load carried more than its share at a larger saturation voltage. The bias
  block's load gate diode (xmpb) went from 15.5 to 13.5 um, which centres vcmfb near vbp, and the
  loads' R_s went back to 0.1 V of drop.
- The input servo's tail, 47 mV at ss_hot, because the pair's Vgs at 4 um was large. The pair is
  now 8 um, and the tail keeps 100 mV nominal at ss_hot.
- The tails of gm2 and gm3, 55 mV nominal at tt, so samples fell under 50 mV. R_t's rppd went
  from 2 to 2.5 um.

The outputs' differential DC has a sigma of 15 to 22 mV in the high range and 22 to 37 mV in the
low range, and their offset current comes from the loads against the tails. A larger CMFB sense
resistor barely moved it, because the outputs' differential resistance is already low. The
least headroom is now 57.6 mV (tt, a gm3 tail), 59.3 mV at ss_hot, 63.2 mV at ss_cold and
64.9 mV at ff_cold over 30 samples (signoff run signoff/kitemirror_schematic.toml).

CMFB out of range on mismatch samples at ff_cold
------------------------------------------------

The first whole run after the noise sizing failed cmfb_gain_1m at -78.4 dB and vout_offset at
+49.5 mV on sample 10 at ff_cold, and sample 27 gave 8.5 dB (extracted blocks).

Cause: vcmfb had reached 1.18 V, so the quarter of each gm3 load on it was off, and the three
quarters on vbp alone carried the tails' current. The two parts share R_s, so the drop across it
holds their sum, not the split, and the vbp part follows vbp without degeneration. At ff_cold and
1.32 V, where the loads' Vsd is largest, the vbp part carried 87 % of the tails' current on a
typical sample. On sample 10 the bias diode's threshold sat 2.5 mV above the loads' and its sink
carried 2 % more, and the vbp part alone carried the whole tail current.

Fix: a third of each load on vcmfb (131 um) and two thirds on vbp (262 um), which gives the CMFB a
third of the current to work with. Over 30 samples at every corner cmfb_gain_1m is now at least
28.1 dB and the outputs sit within 10.0 mV of vb1 (extracted blocks), and NF did not move.

Oscillation on a slow power-up, again
-------------------------------------

The same run failed ramp_ripple at ss_cold with 2.98 mA, a burst near 75 MHz while vdd passed 0.71
to 0.76 V (extracted blocks). The schematic gave 0.012 mA at the same corner.

Cause: the loop bench at ss_cold and 0.70 to 0.76 V gave a common-mode boost loop peak of +4.5 to
+5.2 dB on the extracted blocks and +4.3 to +4.9 dB on the schematic, against +1.1 to +3.3 dB on
the design before the noise sizing. M5 is off at that supply, so its new source resistors changed
nothing. Single changes at 0.72 V, schematic:

.. list-table::
   :header-rows: 1

   * - Change
     - Peak at 0.72 V
   * - none
     - +4.9 dB
   * - servo-driven PMOS at 0.5 um and 350 um, as before
     - +2.6 dB
   * - servo-driven PMOS at 0.35 um and 245 um
     - +4.3 dB
   * - Rg 600 instead of 800 ohm
     - +3.7 dB
   * - gm1's shared source resistor 1.5 times
     - +3.6 dB
   * - R_L 1.2 instead of 1.4 kOhm
     - +4.6 dB

Fix: the servo-driven PMOS at 0.35 um and 245 um, and Rg at 600 ohm. The peak is now +2.0 to
+3.5 dB from 0.70 to 0.76 V on the schematic, and the ramp bench reads 0.008 to 0.029 mA at the
four corners (extracted blocks). The two cost 0.11 dB of NF at ss_hot on the schematic (0.045
and 0.066 dB) and gave 0.1 dB of low-range IIP3. The larger source resistor would also have
lifted vb1 by 60 mV, which the gm3 loads cannot spare at ss_hot (below).

No off state, and a narrow window of iref
-----------------------------------------

With iref at 0 from power-up the macro drew 23.8 mA at tt and 33.9 mA at ff_cold (extracted
blocks), and at 80 uA and ff_cold the inputs sat 65 mV above vb1 (schematic).

Cause: without iref every tail is off, R_L pulls the inputs to vdd, and gm1 runs fully on with
its gates there. R_L's current is fixed by vdd, while the tails follow iref, and the servo can
only add PMOS current to R_L's. At 80 uA, 1.32 V and fast rppd, R_L alone (557 uA) carried all the
tail current and the servo's PMOS was off.

Fix: a reference detector and a footswitch under gm1's shared source resistor, reviewed before
it was designed (doc/design_review.rst, W1 to W8), and R_L at 1.7 kOhm with the servo PMOS at
300 um. NF at ss_hot rose from 4.78 to 4.82 dB on the extracted blocks and low-range IIP3 at
ss_cold fell from -1.54 to -1.57 dBm.

Enable chattering near the trip point
-------------------------------------

The proposal's detector had no hysteresis. On a slow iref ramp at ff_cold a reviewer saw en switch
37 times in 40 ns near 41.7 uA, with the supply swinging from 4.4 to 30.2 mA.

Cause: each time the footswitch closes, gm1's current step pulls vbt down by about 30 mV through
the gate-drain capacitance of the tails on it, so the detector's current falls back below the
pull-up's.

Fix: a second detector leg of half the first, switched in by en, and 0.6 pF from idle to vdd. The
trip bench now reads one rise and one fall at every corner, on at 21 to 39 uA and off at 5 to
22 uA. The capacitor goes to vdd rather than vss, so that idle rises with the supply and en stays
low during a power-up without iref (en at most 0.16 V in a scratch run of a 50 ns ramp).

The hysteresis makes the operating point harder for ngspice to find. In the first whole run of
signoff/kitemirror.toml with the detector, the loop bench's sample 11 at ss_cold converged only
through ngspice's transient fallback, which signoff notes, and sample 4 at ss_hot only by source
stepping. Sample 11's figures lie between those of samples 10 and 12 (differential boost loop
peak -3.73 dB, CMFB gain at 1 MHz 33.7 dB).

Servo on its floor at 120 uA
----------------------------

With R_L at 1.7 kOhm and the servo PMOS at 300 um on its old source resistor, the inputs sat
15.8 mV below vb1 at ss_hot and 120 uA, with the servo's output at 0.38 V and its pair in triode.

Cause: the unchanged R_s absorbed most of the extra width (g_m R_s near 1.5), so the PMOS gained
only the 51 uA that R_L gave up.

Fix: R_s scaled with the width (7.35 um). The inputs sit 5.0 mV below vb1 there and 5.4 mV at
ss_cold, and NF at ss_hot moved by 0.01 dB on the schematic.

Narrow devices not joined in the drawing
----------------------------------------

The first drawing of the detector and inverters (devices of 0.3 to 0.6 um) failed LVS in the bias
block: idle, en1 and en2 were joined to vss, and two source-drain nets of a narrow device were
left open.

Cause: not isolated. Every device narrower than 1 um was new, and the block's channels had never
joined one.

Fix: every new device at least 1 um wide (inverters of 1/2, 3/6 and 9/18 um, the pull-up at 1 um
by 12 um, the same ratio), and LVS matches.

Macro without bias once its wiring had resistance
-------------------------------------------------

The first drawn macro met gm_drawn at 45.5 mS with its wiring's capacitance extracted. With its
resistance too (signoff/kitemirror_core.toml, parasitics = "rc", sparam) it gave 2.3, 1.4 and
2.5 mS at tt, ss_hot and ff_cold, and the supply current fell from 18 to about 6 mA.

Cause: every path was drawn for nothing but its connection. Each block's vdd and vss reached the
Metal5 channel through one Metal4 spine 0.28 um wide with one cut a via (9 ohm a cut in the
kit's extraction deck), 87 ohm from the vss pin to gm1's source resistor. Capacitance alone
hides this.

Three attempts were recorded, each a whole signoff run of signoff/kitemirror_core.toml with
"rc":

.. list-table::
   :header-rows: 1

   * - Drawing
     - gm_drawn, tt / ss_hot / ff_cold
     - Supply current, tt
   * - The first drawing (channel router, 0.28 um spines, one cut a via)
     - 2.3 / 1.4 / 2.5 mS
     - about 6 mA
   * - Redrawn by hand, each path at the density limit (2 mA/um, 0.4 mA a cut)
     - 5.46 / 4.70 mS / not run (stopped after 13 minutes)
     - 15.5 mA
   * - Each supply and source path at a quarter of that (0.5 mA/um), with the repairs below
     - 36.75 / 30.42 / 42.82 mS
     - 19.31 mA

A path at the density limit still drops 0.18 mV a um on Metal2 to Metal5 (88 mOhm a square)
and 3.6 mV a via level, so in the second drawing gm1's footswitch drain sat 25 to 47 mV above
the schematic's and gm1 lost a quarter of its current. Steps of the third, each measured at tt with the sparam bench's fixture (operating point and
one AC point at 1 GHz, run by hand on the netlist that signoff pex extracted):

.. list-table::
   :header-rows: 1

   * - Step
     - Gm, tt
     - Supply current, tt
   * - An exit lands on the widest track of its net; before, R_int's and R_s5's 4.7 mA a side
       took the top one, a 0.28 um shield
     - 5.44 mS
     - 15.67 mA
   * - Supply and source paths at 0.5 mA/um, via arrays filled, routes between blocks on
       TopMetal2, buses 28 um wide with their pins at the middle
     - 20.5 mS
     - 18.14 mA
   * - Exits on every other column of a terminal above 0.4 mA, gm1's source resistor strapped
       over its width
     - 20.8 mS
     - 18.48 mA
   * - Every stack filled with cuts: an RF net's stacks had one cut each, 18 ohm between a
       track and its spine
     - 29.2 mS
     - 18.48 mA
   * - gm1's source resistor in eight 5 um parts: the extraction takes each part's current at one
       point of its pad, 0.85 ohm from that point to the strap across 40 um
     - 30.1 mS
     - 19.04 mA
   * - RF tracks 3 um, RF spines 6 um, routes 6 um
     - 30.6 mS
     - 18.99 mA
   * - Each pair's tracks side by side next to its row (doc/design.rst, Layout)
     - 32.9 mS
     - 18.98 mA
   * - The footswitch's track tapped to the vss bus beside its row, exits on every column
       above 1 mA
     - 33.9 mS
     - 19.30 mA
   * - gm1's and gm3's drains rising to the next channel (gm2's too, for the symmetry row, at
       the same Gm)
     - 35.8 mS
     - 19.30 mA

Tried by the same hand run and not kept: RF exits on every other column (29.2 against 30.3 mS,
their capacitance outweighed their resistance), RF tracks 4 um (35.4 mS), routes 2.5 um
(34.4 mS) or 10 um (35.4 mS) and RF spines 9 um (35.4 mS). With every resistor of the
extracted wiring divided by 1000 the same run gives 50.7 mS: the rest of the gap to the blocks'
figure is the wiring's capacitance. The last change, g's routes at their own spans rather than
their common one (about 20 fF less on each gate node), brought ss_hot from 29.66 to 30.42 mS in
the whole run and NF at ss_hot on the extracted blocks from 5.018 to under 5 dB.

Fix: every path drawn for its drop as above, each width from a named current beside it
(layout/kitemirror.tcl writes build/layout/density.txt and stops if a line carries more than the
kit allows), and a project row on the macro with its resistance, idd_drawn, at least 19.2 mA at
tt against the blocks' 19.6 mA.

Exits to the narrow one of two tracks
-------------------------------------

In the redraw, R_int's and R_s5's vdd exits in gm1's row carried 4.7 mA a side into a 0.28 um
vdd shield and R_int's vdd end sat 115 mV low.

Cause: an exit took the highest track of its net under its row, and the channel held a wide vdd
track and, above it, a narrow one.

Fix: an exit takes the widest track of its net, the nearest of equal ones.

Two devices drawn into one cell
-------------------------------

The assembled macro failed the kit's front-end DRC inside one device of the redraw, where two
devices of different sizes overlapped.

Cause: Magic's generators name a cell by a 30-bit hash of its parameters, and two parameter sets
of the macro shared a name, so the second device was drawn into the first one's cell.

Fix: layout/kitemirror.tcl names each generated cell itself (device_cell), numbered in order and
cached by its parameter list.

The halves of a pair with different neighbours
----------------------------------------------

The script's channels held each pair's tracks in mirrored order, p on one side of the axis and n
on the other at different levels, so one half's exits crossed more tracks than the other's.
With the supply paths drawn for their drop, gm1's source exits on every column ran beside the
longer of gm1's drain exits. symmetry bench, whole runs of signoff/kitemirror_core.toml:

.. list-table::
   :header-rows: 1

   * - Drawing
     - cap_side
     - couple_mirror
   * - Redrawn by hand, pairs' tracks in mirrored order
     - 15.94 % (int)
     - 33.52 fF (int to s1)
   * - Supply paths for their drop, exits on every column of gm1's sources
     - 30.13 % (int)
     - 94.51 fF (int to s1)
   * - Each pair's tracks side by side next to its row; drains of gm1, gm2 and gm3 rising to the
       next channel, clear of the sources' exits; cmfb's spines mirrored; shields between int
       and M5's sources; g_n beside vss in gm_out as g_p is in gm_fb
     - 2.37 % (out)
     - 8.79 fF (int to M5's sources)

Fix: as the last row. couple_mirror stays open (signoff/pending): each pair's two tracks still lie
on two levels of a channel, and crossing them over at the block's axis, or a stack of the blocks
on one axis, is the next attempt.

Then each pair's two tracks were crossed over at the block's axis (doc/design.rst, Layout), with a
gap at the axis in every row next to a crossover. Within each block the pairs' totals now agree
within 0.1 % (gm_in, gm_out) and 1.5 % (gm_fb), C extraction of each block. couple_mirror is
3.35 fF in the whole run, set by the routes between the blocks (below), and stays open.

Enable edges doubled after the bias block's redraw
--------------------------------------------------

en_edges, met at 2, read 4 at tt and 6 at ff_cold (whole run of signoff/kitemirror.toml).

Cause: in the redrawn bias block the spines and tracks of en and en1 lay beside idle's, 14 fF
from en1 to idle and 6.4 fF from en to idle, so each edge of the enable driver kicked the
detector's idle node across its threshold again.

Fix: vss and vdd tracks between idle and the enable nets in both rows, and the right spines in
the order vss, idle, vdd, iref, en, en1, en2. en_edges is 2 at all four corners (whole run).

Low-range IIP3 and NF after the redraw
--------------------------------------

After the redraw low-range IIP3 read -2.147 dBm at ss_cold (row at least -2, met before at
-1.54) and NF 4.991 dB at ss_hot, 0.009 dB inside its row (whole run of signoff/kitemirror.toml).

Cause: the redraw's RF tracks were 3 um wide and its RF spines 6 um for their resistance, which
raised each int net in gm_in from 172 to 272 fF and each g net from about 130 to 190 fF in the
blocks' own extractions, and its routes between the blocks were estimated at 60 to 85 fF a net,
against 16 to 35 fF before. A hand run of the iip3_lo bench at ss_cold, with one route estimate
at a time set back to its old value, gave back 0.165 dB for int's 50 fF, 0.046 dB for g's 30 fF,
0.018 dB for the outputs' 47 fF, and lost 0.028 dB for the inputs' 45 fF: about 0.0033 dB a fF
of int. gm2's and gm3's R_d at 1.05 times gave 0.025 to 0.056 dB and cost 0.04 to 0.06 dB of NF,
so it was dropped. But the wiring's resistance holds gm_drawn on the rc macro, which narrower
lines lower: with every RF track 1 um and every RF spine 3 um, a hand run of the sparam bench at
ss_hot on the rc netlist gave back 3.6 mS with the inputs' resistors divided by 1000, 1.95 mS
with int's, 1.54 mS with the outputs' and 0.88 mS with g's.

The steps, with NF at ss_hot and IIP3 at ss_cold from the benches of signoff/kitemirror.toml on
the extracted blocks and the route estimates of each drawing (whole runs where marked, the
others by hand), and gm_drawn at ss_hot from signoff/kitemirror_core.toml:

.. list-table::
   :header-rows: 1

   * - Drawing
     - NF, ss_hot
     - IIP3 low, ss_cold
     - gm_drawn, ss_hot
   * - The redraw as it stood (whole runs)
     - 4.991 dB
     - -2.147 dBm
     - 30.42 mS
   * - Crossovers and their gaps; gm_in drawn with xm1n's side on the left, so that each int
       route spans one block, and int's routes at their own spans; routes 3 um (signoff runs of
       the spec and core checks)
     - 4.995 dB
     - -2.105 dBm
     - 29.86 mS
   * - Routes 6 um again, and one pair of int tracks in M5's channel instead of two (hand)
     - 4.995 dB
     - -2.077 dBm
     - not run
   * - Every RF track 1 um, every RF spine 3 um, risers 2 um (hand; core run)
     - 4.924 dB
     - -1.958 dBm
     - 28.97 mS
   * - The inputs' tracks 3 um and spines 6 um, the other pairs' 1 and 3 um (whole runs)
     - 4.932 dB
     - -1.928 dBm
     - 30.61 mS

Tried and not kept: the outputs' tracks at 3 um and spines at 6 um as well (4.934 dB, -1.944 dBm,
30.71 mS), which gave 0.1 mS for 0.016 dB of IIP3.

Fix: the last row. The rows hold at 0.07 dB (nf, iip3_low) and 0.61 mS (gm_drawn), margins that
the next redraw must not spend; a stack of the blocks on one axis, which would shorten every
route between them, is the lever left.

Crossings after the redraw
--------------------------

``make crossings`` and ``make crossings-drawn`` were rerun on the design after the redraw, before
the repair of the drawn core's noise below, which reran only low-range IIP3 at the crossings. The
tables of the earlier crossings sections hold the figures of the design at that time. Schematic
(benches/crossings.sh):

.. list-table::
   :header-rows: 1

   * - Crossing
     - S11
     - Gm (sparam)
     - Gm from power-up (func)
     - Least headroom
     - CM loop peak
     - CMFB gain at 1 MHz
     - pm_cmfb
     - pm_servo
     - Ramp ripple
     - iip3_low
   * - ff, typical passives, 85 C, 1.08 V
     - -9.6 dB
     - 58.1 mS
     - 58.1 mS
     - 46 mV (gm3 pair)
     - -13.3 dB
     - 31.1 dB
     - 80.8 deg
     - 77.1 deg
     - 0.009 mA
     - -3.40 dBm (missed)
   * - ss, low (bcs) passives, 85 C, 1.08 V
     - -10.4 dB
     - 57.7 mS
     - 57.7 mS
     - 61 mV (CMFB tail)
     - -13.9 dB
     - 31.0 dB
     - 77.3 deg
     - 81.2 deg
     - 0.011 mA
     - -0.36 dBm
   * - ff, high (wcs) passives, -40 C, 1.32 V
     - -9.5 dB
     - 84.4 mS
     - 84.3 mS
     - 108 mV (gm3 tail)
     - -9.1 dB
     - 37.2 dB
     - 84.6 deg
     - 63.5 deg
     - 0.013 mA
     - -0.93 dBm
   * - ff, high (wcs) passives, 85 C, 1.32 V
     - -9.9 dB
     - 65.0 mS
     - 65.0 mS
     - 30 mV (gm3 pair)
     - -12.0 dB
     - 31.0 dB
     - 80.1 deg
     - 73.5 deg
     - 0.015 mA
     - -4.18 dBm (missed)

The extracted blocks (make crossings-drawn) give:

.. list-table::
   :header-rows: 1

   * - Crossing
     - S11
     - Gm
     - range_step
     - iip3_low
   * - ff, typical passives, 85 C, 1.08 V
     - -12.1 dB
     - 54.7 mS
     - 5.44 dB
     - -3.76 dBm (missed)
   * - ss, low (bcs) passives, 85 C, 1.08 V
     - -11.3 dB
     - 53.7 mS
     - 5.53 dB
     - -0.89 dBm
   * - ff, high (wcs) passives, -40 C, 1.32 V
     - -13.8 dB
     - 79.3 mS
     - 5.58 dB
     - -1.44 dBm
   * - ff, high (wcs) passives, 85 C, 1.32 V
     - -13.5 dB
     - 61.2 mS
     - 5.51 dB
     - -4.58 dBm (missed)

Every figure meets its row except low-range IIP3 at ff and 85 C, which misses by 1.4 to 2.6 dB,
as it did before the R_t repair above. The pairs of gm2 and gm3 keep only 46 mV above saturation
at 1.08 V and 30 mV at 1.32 V there. The pairs gained 9 mV and the intercept 0.2 dB there with the
footswitch, most likely from its resistance, which is highest when hot and lifts vb1.

Cause: the pairs' drains sit at vb1, gm1's gate voltage, which follows gm1's threshold. With gm1
at 600 um for noise, gm1 runs at 7.4 uA/um and vb1 was 0.53 V at ff, 85 C and 1.08 V, against
0.61 V at tt and 0.64 V at ss_hot. The stack under it needs the pair's saturation voltage
(0.25 V, hot), the tail's (0.18 V) and their margins, about 0.59 V for 110 mV on the pair, which
the intercept needs there. Above the outputs the gm3 loads need 1.08 V less their R_s drop
(0.11 V), their saturation voltage (0.23 V at ss_hot) and margin, so vb1 cannot rise at ss_hot by
more than about 25 mV before the headroom row fails on samples. Three attempts were recorded on
the schematic, with ff, bcs passives, 85 C and 1.08 V standing in for the crossing. The first two
were made on the design before the CMFB and power-up repairs above, which gave -3.41 dBm there and
4.65 dB of NF at ss_hot, and the third on the design before the footswitch (-3.58 dBm at the
crossing itself, 4.76 dB at ss_hot):

.. list-table::
   :header-rows: 1

   * - Attempt
     - iip3_low at the stand-in
     - NF at ss_hot
     - Headroom row at ss_hot, 30 samples
   * - Pairs of gm2 and gm3 and vg23's replica at twice the width
     - -2.53 dBm
     - 4.78 dB
     - not run
   * - gm1's shared source resistor at 1.25 times, which lifts vb1 by about 25 mV
     - not run (the pairs kept 80 mV at 1.5 times)
     - not run
     - 47.5 mV (missed)
   * - Both, the source resistor at 1.15 times, on the present design
     - -1.78 dBm
     - 4.89 dB
     - 44.5 mV (missed)

Each lever that lifts the pairs at fast and hot either costs the gm3 loads at ss_hot or takes
0.13 dB of NF, which leaves less than 0.1 dB of the nf row after extraction. The miss stays
listed here: meeting it needs a bias that sets the tails' drain voltage from vb1 rather than from
ground, or a narrower gm1 with another noise lever.

Noise figure of the drawn core
------------------------------

The nf row had only been run on the extracted blocks, with capacitance alone and route
estimates between them. With the noise bench in signoff/kitemirror_core.toml (the core extracted
with its wiring's resistance) the drawing before this repair gave 6.15 dB at tt, 6.95 dB at
ss_hot, 5.20 dB at ss_cold and 5.25 dB at ff_cold, and 7.29 dB at ff, 85 C, 1.08 V with bcs
passives (ff_hot_low, a corner of the core's configuration), against 4.31 and 4.93 dB on the
blocks at tt and ss_hot. The blocks themselves reached 5.14 dB at ff_hot_low.

Cause, from scratch runs of the noise bench's deck on the rc netlist at 1 GHz with each device's
contribution written out and the wiring resistors grouped by net:

- At ff_hot_low the wiring resistors held 1.30 of the noise factor's 4.36 above one: g 0.35,
  the inputs 0.32, int 0.13 and gm3's tail gates 0.09. The largest single resistors were single
  cuts, 9 ohm each in the kit's extraction deck: 59 ohm from g's track to its Cc plate and 41 ohm
  from int's, a cut at each gate of the input pair's units, and 4.5 ohm of Metal4 riser between
  the inputs' route and gm_in.
- With one group's wiring resistors divided by 1000 (second drawing below, tt, 5.70 dB), the
  sources of gm3 gave back 0.47 dB, the inputs 0.29 dB, gm1's source network 0.16 dB, g 0.13 dB,
  int 0.11 dB, gm3's tail gates 0.05 dB and the outputs 0.02 dB. R_d of gm3 was 92 ohm a branch,
  and each of its pads had one exit of one cut in series with it.

Each step below is a whole run of signoff/kitemirror_core.toml; each row keeps the steps above it
unless it says otherwise.

.. list-table::
   :header-rows: 1

   * - Drawing
     - nf_drawn, tt / ss_hot / ss_cold / ff_cold / ff_hot_low
     - gm_drawn, ss_hot
     - s11_drawn, worst
   * - Before the repair
     - 6.15 / 6.95 / 5.20 / 5.25 / 7.29 dB
     - 30.61 mS
     - -8.48 dB
   * - Cc's terminals with seven cuts a level, a column of three cuts at every RF gate, risers on
       TopMetal1
     - 5.76 / 6.53 / 4.86 / 4.90 / 6.85 dB
     - 33.22 mS
     - -8.44 dB
   * - TopMetal1 straps on every RF spine, gm3's tail gates with three cuts
     - 5.70 / 6.47 / 4.80 / 4.84 / 6.80 dB
     - 32.87 mS
     - -7.89 dB
   * - gm2 at three quarters of its size with its tails and loads, Rb 3 kOhm, gm3's R_d 1.36 kOhm
       a unit; each input with a spine at both edges of gm_in
     - 5.43 / 6.21 / 4.53 / 4.55 / 6.53 dB
     - 31.75 mS
     - -6.54 dB (missed)
   * - R_d's pads with five exits each
     - 5.13 / 5.91 / 4.27 / 4.26 / 6.17 dB
     - 34.17 mS
     - -6.52 dB (missed)
   * - Present drawing: the inputs' second spines and g's straps removed, gm3's R_d 1.5 kOhm a
       unit, gm1 at 4.6 mA with gm_in's paths drawn for it, g's and int's halves at equal route
       lengths
     - 5.26 / 6.06 / 4.41 / 4.39 / 6.29 dB
     - 33.51 mS
     - -7.66 dB

One more failure came with the TopMetal1 risers: the symmetry row cap_side read 3.04 % (at most
3 %), because g_p's and g_n's routes between the blocks span 432 and 495 um and the wider risers
made that difference 6.1 fF. Each of g's and int's shorter halves now runs on past its end to the
longer one's length, and cap_side is 1.27 % (inputs), with g's halves 0.15 % apart.

Two steps were taken back:

- The inputs' spines at both edges of gm_in added 61 fF to each input and took s11_drawn to
  -6.5 dB at ff_hot_low. With one spine an input, S11 is -7.7 dB there.
- The TopMetal1 straps on g's spines added 28 fF to g beside the straps of the inputs and of int,
  and low-range IIP3 at ss_cold fell to -2.02 dBm on the blocks (signoff sim, iip3_lo). Without
  them it is -1.86 dBm.

The circuit change was found on the schematic. gm2's tails and loads put their noise on the
inputs directly, so gm2 is three quarters of its former size, with R_L and the servo PMOS scaled
so that both ends of the iref window keep their margins, and Rb is 3 kOhm. The smaller gm2 costs
low-range IIP3, which the larger R_d of gm3 buys back. It also saved 0.36 mA, which took
idd_drawn to 19.01 mA (row at least 19.2), so the current went back into gm1 (its replica's feed
5.6 % wider, 4.6 mA a side at tt). At ff_cold that is 4.93 mA, so gm_in's supply, source and int
paths were redrawn for it (int's tracks 2.46 um, four drain exits a unit of gm1). On the schematic (noise bench) NF is now 4.01, 4.65 and
4.81 dB at tt, ss_hot and ff_hot_low, against 4.25, 4.85 and 5.06 dB before.

Low-range IIP3 at the crossings of fast transistors and 85 C (iip3_lo bench, typical passives)
moved with the repair from -3.40 to -2.90 dBm at 1.08 V and from -4.18 to -3.85 dBm at 1.32 V on
the schematic (make crossings), and from -3.76 to -3.00 dBm and from -4.58 to -3.89 dBm on the
extracted blocks (make crossings-drawn). It still misses its -2 dBm row there, for the cause given
under "Low-range IIP3 at the fast, hot crossings". The other crossings hold it (-1.13
to +0.03 dBm).

The repair brought every corner down by 0.8 to 1.0 dB. nf_drawn still misses at tt by 0.26 dB,
at ss_hot by 1.06 dB and at ff_hot_low by 1.29 dB, and stays in signoff/pending. With the wiring
resistors of every RF net and of gm1's and gm3's sources divided by 1000 the core gives 4.34 dB
at tt (doc/design.rst, Layout), so meeting the row there needs those paths at a fraction of their
present resistance, which the blocks side by side, with routes of 470 to 840 um, do not allow. A
stack of gm_in, gm_fb and gm_out on one axis is the lever left. At ss_hot the blocks keep only
0.23 dB to spare, and at ff_hot_low the schematic 0.19 dB.
