Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it (findings R1 to
R12), and read again later against the specification (cases 1 to 5). Each line gives the failing
case, its severity, what was done, and the bench, row or run that covers it with its figure at tt.
The figures come from the last whole runs of the present design: ``signoff run
signoff/kitemirror.toml`` on the five blocks extracted, unless the schematic configuration
(signoff/kitemirror_schematic.toml) or the crossings (make crossings, schematic) are named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, figure at tt
   * - R1
     - Output noise counted once instead of four times in the noise factor
     - serious
     - Noise factor derived with the output terms counted four times (doc/design.rst)
     - noise bench shares; nf row, 4.10 dB
   * - R2
     - NF referred to the circuit temperature at ss_hot
     - serious
     - Source resistors held at 290 K with dtemp after an operating point, tested at 27, 85 and
       -40 C on a stand-in
     - noise bench; nf row, 4.77 dB at ss_hot
   * - R3
     - Gm losses not budgeted
     - serious
     - Cc ten times the g-node load; losses printed and budgeted in doc/design.rst
     - sparam: v(g)/v(int) 0.78, load over drain current 0.81; gm row 54.6 mS
   * - R4
     - Low-range IIP3 of an undegenerated pair
     - serious
     - One tail a side with R_d between the sources, (gm + gmb) R_d/2 = 0.91 in gm2 and gm3
     - iip3_low row, -0.59 dBm at tt (-1.87 dBm at ss_cold)
   * - R5
     - Power budget cannot absorb the repairs
     - serious
     - gm1 current set by a replica on a scaled source resistor; budget closed at 24 mW
     - power row, 23.65 mW (func)
   * - R6
     - CMFB loop near 29 deg of margin
     - serious
     - A quarter of each gm3 load on vcmfb, diode-loaded error pair, 10 kOhm sense bypassed by
       150 fF. Later a third of each load, and the two-stage amplifier of C2
     - pm_cmfb row, 79.1 deg (72.1 at ff_cold)
   * - R7
     - Low range starves the feedback cell's loads
     - serious
     - Branch B's tail and load gates switched off through transmission gates; gm2's load no
       longer follows vcmfb at all, it is R_L and the input servo's PMOS
     - ranges: input common mode 2.6 mV from vb1 in both ranges; range_step row 5.61 dB (5.52 at
       ss_hot)
   * - R8
     - Pair headroom worst when fast and hot
     - serious
     - gm1's shared source resistor lifts vb1 by 100 mV; vg23 from a replica pair on R_t. With
       gm1 at 600 um for noise, vb1 is 0.53 V at ff, 85 C, 1.08 V, and the pairs are short there
       again (design notes)
     - headroom (schematic configuration): gm2 pair 176 mV, tail 71 mV; pair 48 mV and tail 70 mV
       at ff, 85 C, 1.08 V (crossings), where low-range IIP3 misses its row
   * - R9
     - Common-mode boost loop gain near one
     - serious
     - Confirmed in simulation, worse than planned (+18 dB, oscillation near 40 MHz). Fixed by R_L,
       a decoupled gate for gm2's tails, gm1's shared source resistor, Rg of 2.5 kOhm and M5 (see
       the design notes)
     - loop: common-mode peak -11.7 dB (-9.2 dB on a sample at ss_cold); pm_boost row
   * - R10
     - Input common mode follows the load-to-tail ratio
     - minor
     - Confirmed, worse than planned: the first cut latched with vb1 at 0.2 V. An input
       common-mode servo in gm_fb trims gm2's load
     - sparam input offset 2.6 mV; gm_mismatch row, 44.3 mS worst of 120 samples (ss_hot)
   * - R11
     - Pad drawn on the source side of the bond wire
     - minor
     - Pad capacitance on the die side in benches/fixture.spice; Gm taken at the pad
     - fixture; gm row
   * - R12
     - Miller capacitance of gm1
     - minor
     - None needed: the second-order input impedance and the bond wire hold S11
     - s11 row -10.2 dB; s11_3g_stretch -8.4 dB

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, figure at tt
   * - 1
     - Tail capacitance and drain resistance make the common-mode boost loop regenerative
     - serious
     - Held, and the tails' Cgd onto their shared gate made it worse. Fixed as R9; the tails stay
       at 0.5 um
     - loop: cm_loop_peak_db -11.7 dB
   * - 2
     - pm_boost can pass an unstable common-mode loop
     - serious
     - pm_boost_deg is 0 whenever the common-mode loop gain reaches 0 dB anywhere from 1 MHz to
       20 GHz, otherwise the differential margin (benches/loop_margin.py and its tests)
     - pm_boost row, 180 deg (no crossing in either mode)
   * - 3
     - Only one row judged on the extracted layout
     - serious
     - Fixed. signoff/kitemirror.toml runs s11, gm, gm_mismatch, nf and every other row at all
       four corners on the extracted blocks, and signoff/kitemirror_core.toml runs DRC, LVS and
       gm_drawn on the whole macro extracted
     - gm 54.1 mS, gm_mismatch 52.7 mS, s11 -12.6 dB (ss_hot, blocks extracted); gm_drawn
       53.6 mS (ss_hot, macro extracted)
   * - 4
     - Noise budget omits the split tails
     - moderate
     - Held. The derivation counts the tails (a fraction x/(1+x) of their noise current reaches
       the drains), and R_d as a term of its own (doc/design.rst)
     - noise shares (schematic configuration): gm2 tails 3.7 %, gm3 pairs, R_d and tails 11.8 %;
       nf 4.93 dB at ss_hot (extracted blocks)
   * - 5
     - Nothing in the vg23 replica sets the gate voltage
     - serious
     - Held for the plan. The replica pair is a diode on R_t fed from the load mirror, so
       vg23 = V(R_t) + Vgs and the tails' drain voltage is set by R_t
     - headroom row (schematic configuration): tails 71 mV at tt, 54.7 mV on the worst of 30
       samples; 67 mV at ss with low passives (crossings)

Review of the design as built
-----------------------------

The input servo, R_L, the decoupled tail gate vbt2, gm1's shared source resistor and the resized
units changed the architecture, so the design as built (doc/design.rst and the netlists) was
reviewed again by a reviewer who had no part in it, with hand arithmetic and short ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - A1
     - Start-up settles in a low-current state. The start-up released once vb1 passed 0.3 V, but
       vb1 rests at 0.42 V in that state; with 15 mV (2.2 sigma) on the load gate replica at
       ss_cold it was still stuck after 12 us, the inputs at 1.07 V
     - serious
     - The release then sensed vbp, which sits at 0.70 V in that state and 0.34 V in operation.
       With the same 15 mV the bias was up 0.5 us after a 1 us ramp at ss_cold, ss_hot and tt.
       The release and its start-up device were removed later, when the bias lost the last loop
       that could rest at zero current (design notes)
     - startup_mismatch row (project), 8 samples at ss_cold: 55.8 mS worst
   * - A2
     - NF at ss_hot above 5 dB, with gm1's current 15 % low there
     - serious
     - Not fixed at the time. Three sizings were tried (design notes); each cost low-range IIP3 at
       ss. The fourth attempt is C4, and the fifth, which meets the row, is D1
     - nf row, 4.77 dB at ss_hot
   * - A3
     - The CMFB error pair is in triode at ss and 1.08 V (Vds 54 mV against Vdsat 194 mV), so
       the loop gain at 1 MHz is near 0 dB and a common-mode current imbalance is hardly cut
     - serious
     - Left open at the time, because the pair's drain sits at vcmfb, which equals vbp at balance
       (vdd - 0.73 V at ss), so no pair width gives both the pair and its tail their saturation
       voltage. Fixed later by the two-stage amplifier of C2
     - cmfb_gain_1m row, 34.4 dB at tt, 27.9 dB worst of 120 samples (ss_hot)
   * - A4
     - The vg23 replica's PMOS is in triode at every corner, so vg23 and the tails' drain voltage
       fall with the supply; the tails sit at the edge of saturation at ss_hot
     - minor
     - Left at the time, because vg23 (0.94 V) leaves the PMOS no room at 1.08 V. Fixed later as
       C3
     - headroom row (schematic configuration), gm2 tails 71 mV at ss_hot; iip3_low row,
       -1.15 dBm at ss_hot
   * - A5
     - Switching range_hi from low to high shares charge between the bias nets and branch B's
       gates; the outputs swing from 0.34 to 0.89 V and settle in 0.5 us
     - minor
     - None at the time. Timed later as D4
     - range_settle row, 0.19 us worst (ss_cold)

Review of corners and mismatch
------------------------------

The design as built was read again at the corners, on mismatch samples and through a slow
power-up, before the core is drawn. Each case was measured on the schematic with ``signoff sim``
or ``signoff run``, and each fix is covered by a project row in signoff/kitemirror.toml. Figures
are the worst over the four corners, on 30 mismatch samples where the row runs them.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - C1
     - The common-mode boost loop is regenerative below the supply range. A 20 us ramp of vdd
       and iref oscillated at 10 to 55 MHz with 4 to 9 mA peak-to-peak of supply current at every
       corner, and the loop peaked at -5.1 dB at ss_cold and 1.08 V
     - serious
     - M5 kept on at low supply by a divider on its gates, vg23 and vb1 fed from a reference on
       vbt instead of the load gate, Rg of 800 ohm (design notes)
     - rows cm_loop_peak, -9.5 dB (ss_cold sample); ramp_ripple, 0.022 mA (ff_cold)
   * - C2
     - The CMFB has no loop gain at the slow corners or on mismatch. cmfb_hi_1m_db was 0.1 dB at
       ss_hot and -17.8 dB on one sample at ss_cold, and the outputs sat -50 to +40 mV from vb1
       at ss_hot
     - serious
     - A two-stage error amplifier: the pair drives a PMOS mirror, a lag network sets the gain at
       1 MHz, and a second stage draws from a replica of the load gate's diode at vcmfb. The gm3
       loads' degeneration was cut to 0.1 V for headroom with the outputs at vb1
     - rows cmfb_gain_1m, 27.9 dB (ss_hot sample); vout_offset, -9.0 to +7.5 mV; pm_cmfb,
       76.2 deg (ff_cold)
   * - C3
     - The tails were 6 mV above saturation at ss_hot and -6 mV at ss with low rppd, because the
       vg23 replica's feed was in triode
     - serious
     - vg23 fed from a reference through a wide PMOS near weak inversion, R_t split between rppd
       and an NMOS in triode so that it tracks the tails' saturation voltage
     - row headroom (schematic configuration), 54.7 mV (tt sample); 67 mV at ss with low rppd
       (crossings)
   * - C4
     - NF 5.64 dB at ss_hot, with gm1 15 % under its tt current
     - serious
     - gm1's feed from a cascoded reference and a narrow servo, gm1 at ss_hot 3.95 mA against
       4.49 mA at tt. The noise factor worked then put 5 dB out of reach; D1 found that analysis
       wrong, and the fifth attempt meets the row
     - nf row, 4.77 dB at ss_hot
   * - C5
     - No bench showed the stability of the input common-mode servo, whose loop closed inside
       gm_fb
     - serious
     - The servo's loop is brought out as vsrv and vsrv_ld, joined in kitemirror, and broken by
       the loop bench
     - row pm_servo, 61.7 deg (ss_cold sample)

Review of noise, headroom and the main job
------------------------------------------

The design as built was read again by a reviewer who had no part in it, with single changes run
on the schematic and a new user's first run. Figures are from the runs named in the opening
paragraph.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - D1
     - The noise figure is within reach. The noise factor of doc/design.rst counted the PMOS loads'
       DC degeneration, which their gate capacitance shunts at 1 GHz at 0.5 um, and left out R_d
       of gm2 and gm3 as a term of its own. Seven single changes took NF at ss_hot from 5.80 to
       4.74 dB on the schematic
     - serious
     - Fifth attempt (design notes): gm1 at 600 um, M5 degenerated, gm3 at 12 units a branch with
       its loads at 0.25 um, R_d at 0.8, the servo-driven PMOS at 0.35 um. The noise factor is
       corrected and agrees with noise_shares group by group (doc/design.rst)
     - nf row, 4.10 dB at tt and 4.77 dB at ss_hot, 0.23 dB inside the row; iip3_low row,
       -1.87 dBm worst (ss_cold), 0.13 dB inside; noise_groups row (schematic configuration)
   * - D2
     - Without iref the macro has no safe state, and its window of iref is narrow. With iref at 0
       from power-up it drew 23.8 mA at tt, 16.3 mA at ss_hot and 33.9 mA at ff_cold, because
       gm2's tails are off, R_L pulls the inputs to vdd and gm1 runs fully on. The servo can only
       add current to R_L's, so at 80 uA and ff_cold the inputs sat 26.6 mV above vb1, and at tt
       gm1 ran at 5.7 mA a side at 50 uA against 4.4 mA at 100 uA
     - serious
     - A reference detector in the bias block drives a footswitch under gm1's shared source
       resistor, with one of its fingers in vb1's replica (an architecture change, reviewed below
       as W1 to W8). R_L raised to 1.7 kOhm and the servo PMOS to 300 um with its R_s scaled, so
       that the servo keeps the inputs at vb1 from 80 to 120 uA
     - off_idd row, 0.145 mA worst (ff_cold); wake_time row, 0.38 us worst (ss_cold);
       iref_window_gm row, 40.6 mS worst (ss_hot, 80 uA); iref_window_cm row, -6.8 to +5.2 mV;
       en_edges row, 2 at every corner
   * - D3
     - Nothing sets the outputs' differential DC. Its sigma over 30 samples was 18 to 34 mV in the
       high range and 25 to 45 mV in the low range, the gm3 loads fell to 38.5 mV at ss_hot, and
       the headroom bench read one side of branch A only, at nominal
     - moderate
     - The headroom bench takes the worst of both sides, both branches and both ranges and prints
       the differential DC (tests/test_headroom.py holds a case whose worst lies on the n side).
       No new loop: the short devices it found were sized (design notes)
     - headroom row (schematic configuration, 30 samples at every corner), 54.7 mV worst (tt);
       differential DC sigma 15 to 22 mV high range, 22 to 37 mV low range
   * - D4
     - A range change while running was never timed. Low to high at ss_cold pulled vbt down 64 mV
       and vb1 106 mV while branch B's gates charged from the shared vbt, the inputs' common mode
       rose 127 mV for 20 ns, and Gm settled over about 0.5 us
     - moderate
     - The switch bench changes range_hi both ways while a tone runs and times Gm in 10 ns
       windows (benches/settle.py, tested in tests/test_settle.py). No circuit change, since Gm
       settles well inside the row
     - range_settle row, 0.19 us worst (ss_cold, low to high); high to low within the first
       10 ns window at every corner
   * - D5
     - ``make sim`` on a fresh clone stopped because the extracted blocks were missing
     - serious
     - ``make sim`` draws and extracts the blocks first, and the README says what it prints and
       how long it takes
     - ``make sim`` on a fresh clone (README, Getting started)

Review of the off state and the iref window
-------------------------------------------

The fix of D2 adds a clamp for the off state, which changes the architecture, so the proposal
was reviewed before it was designed by two reviewers who had no part in it. They had the
specification, the design as built and the proposal, and ran the schematic at nominal, without
mismatch samples or extraction. The proposal placed an NMOS at a tenth of the reference against a
weak PMOS pull-up, three inverters into a footswitch of about 2 ohm under gm1's shared source
resistor (12 ohm cut to 10 ohm), the switch scaled by 1/120 in vb1's replica, R_L at 1.7 kOhm and
the servo PMOS at 300 um. Figures in the last column are from the whole runs named at the top,
with the trip points from its trip bench.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - W1
     - Between the detector's trip and 50 to 80 uA of iref the macro is on but badly biased. R_L
       supplies more than the weakened tails, the servo's PMOS is off, and the inputs sit 150 to
       465 mV above vb1 with gm1 in triode: 21.8 mA and 2.8 mS at tt and 30 uA, 29 mA at ff_cold
       and 45 uA. With R_L at 1.7 kOhm the band ends near 72 uA at ff_cold
     - moderate
     - None. A fixed trip cannot sit above the band, since its spread over corners is about 2 to 1.
       Closing it needs a servo that also takes current from the inputs, which puts an NMOS's
       noise and capacitance on the RF inputs. The datasheet gives 100 uA, with the figures at
       80 and 120 uA
     - iref_window_cm row at 80 uA, +5.2 mV worst (ff_cold)
   * - W2
     - The detector has no hysteresis, so en chatters: on a slow iref ramp at ff_cold it switched
       37 times in 40 ns near 41.7 uA, the supply swinging from 4.4 to 30.2 mA, because vbt dips
       about 30 mV each time gm1 turns on
     - moderate
     - Once en is high a second leg adds half again to the detector's pull-down, and 0.6 pF
       holds idle through the dip
     - en_edges row (trip bench, 0 to 100 uA and back over 8 us each way), 2 at every corner;
       en turns on at 21 to 39 uA and off at 5 to 22 uA
   * - W3
     - The wider servo PMOS did not lift the servo's output off its floor at ss and 120 uA: its
       unchanged R_s absorbed the width, the inputs sat 15.8 mV below vb1 (ss_hot) and the servo
       pair was in triode
     - moderate
     - R_s scaled with the width (7.35 um). The inputs sit 5.0 mV below vb1 there
     - iref_window_cm row, -6.8 mV worst (ss_cold, 120 uA)
   * - W4
     - The replica's 2.5 um switch finger had 4.7 to 7.6 % more resistance than 1/120 of the
       footswitch drawn in 5 um fingers, which lifted gm1's current 1 to 1.4 % and vb1 9 mV at
       ss_hot
     - minor
     - The footswitch is 120 fingers of 2.5 um, so the replica holds exactly one of them
     - power row, 23.65 mW at tt; headroom row, 54.7 mV worst (tt sample)
   * - W5
     - The off state holds at zero iref only. Just below the trip the mirrors still run with
       iref, vb1 rises to vdd, and the supply is 1.7 to 4.7 mA
     - minor
     - None. Power-down is by removing iref, and the datasheet gives the off current at zero
       iref and the trip points
     - off_idd row at iref 0, 0.145 mA worst (ff_cold)
   * - W6
     - With no iref, en rose for about 10 ns during a 50 ns supply ramp (a 9 mA peak at tt)
     - minor
     - The capacitor on idle goes to vdd, so idle rises with the supply. A scratch run of the
       same power-up read en at most 0.16 V and a peak supply current of 0.49 mA (ff_cold)
     - off_idd row, taken after power-up with iref at 0
   * - W7
     - At 80 uA the tails of gm2 and gm3 keep 49.5 mV at tt, under the headroom row's 50 mV,
       which is judged at 100 uA only
     - minor
     - None. The headroom row holds the nominal reference, and the window rows hold Gm and the
       inputs' level at 80 uA
     - iref_window_gm row, 40.6 mS worst (ss_hot, 80 uA)
   * - W8
     - The headroom bench does not list the servo pair, which sits at the edge of triode at
       ss_hot and 100 uA and in triode at 120 uA
     - minor
     - Not listed. The pair's drain is the servo's output, whose level the PMOS loads set, and its
       gain is what counts
     - iref_window_cm row, -6.8 to +5.2 mV; pm_servo row, 61.7 deg worst (ss_cold sample)

The reviewers also ran what they could not break: the common-mode boost loop's peak moved by at
most 0.3 dB (worst -9.5 dB at ss_cold), the servo lost 5 to 7.5 deg of margin, NF at ss_hot rose
by 0.01 to 0.03 dB, wake took 0.30 to 0.40 us and the range change 0.2 us at ss_cold, and the
off current was 0.10 mA at ss_cold.


Review of the drawn core
------------------------

The first drawn macro was reviewed against its extraction with resistance. Figures in the last
column are from the whole runs of signoff/kitemirror_core.toml (the macro extracted by signoff
with "rc") and signoff/kitemirror.toml named at the top.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - D6
     - The macro does not bias up with its wiring's resistance: 2.3 mS of Gm and about 6 mA at
       tt, each block's supply reaching the pins through one Metal4 spine 0.28 um wide with one
       cut a via
     - serious
     - Every supply and source path drawn for its drop (0.5 mA/um), via arrays filled, gm1's
       source resistor in eight strapped parts, the footswitch's track tapped to the vss bus,
       28 um TopMetal1 buses with their pins at the middle, RF routes on TopMetal2; the core's
       configuration extracts the macro itself with "rc"
     - gm_drawn row, 37.19 mS (30.61 at ss_hot); idd_drawn row, 19.35 mA (at least 19.2: the
       redraw with paths at the density limit gave 15.5 mA). Gm is 4.2 dB under the blocks'
       (60.37 mS) at tt, not within 0.3 dB (signoff/pending, rc_gm_vs_blocks), and the supply
       current 1.7 % under (doc/design.rst, Layout)
   * - D7
     - Spines at 13 to 15 times their current-density limit, single vias at 20 times, supply
       pins at 11 times, gm1's exits at 1.9 to 2.8 times
     - serious
     - Each width and cut count computed in the script from the DC current at ff_cold named
       beside it; the script stops on a line over its limit and writes build/layout/density.txt
     - make layout; the lines nearest their limit carry all of it (gm_in's int tracks and
       gm_out's output tracks, RF nets held to the limit), the supplies 25 % (table in
       doc/design.rst, Layout)
   * - D8
     - The two halves of each pair see different neighbours: 21.9 against 11.8 fF from inp to
       int, 160.5 against 147.9 fF in all on the inputs
     - serious
     - Each pair's two tracks cross over at the block's axis, with gaps in the rows at the axis
       so that no other exit passes a crossover; drains rising to the next channel, cmfb's
       spines mirrored; the gm3 loads and R_L interleaved. The g and int routes between the
       blocks keep their own spans, which differ, and one ring per array is not drawn
       (signoff/pending)
     - symmetry bench: cap_side row 2.42 % (at most 3); couple_mirror row 3.35 fF (at most 1,
       pending), set by the routes between the blocks; inside the blocks the pairs' totals
       agree within 0.1 % (gm_in, gm_out) and 1.5 % (gm_fb)
   * - D10
     - Every device's ring tied to the vss spine that returns gm1's current, 4 um between the
       input and output sections
     - moderate
     - A substrate ring around the input section and another around the output section, 8 um
       apart, each tied every 20 um straight to the vss bus
     - DRC and LVS of the macro (signoff/kitemirror_core.toml); no row measures the coupling
       through the substrate
   * - D11
     - NF judged only on the blocks; the rc core read 6.15 dB at tt and 7.29 dB fast, hot, low
     - serious
     - Multi-cut RF terminals, TopMetal1 straps, smaller gm2
     - nf_drawn row on the rc core, 5.26 dB (pending)
