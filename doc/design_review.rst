Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it (findings R1 to
R12), and read again later against the specification (cases 1 to 5). Each line gives the failing
case, its severity, what was done, and the bench, row or run that covers it with its figure at tt
(schematic, ngspice, ``signoff sim signoff/kitemirror.toml BENCH --corner tt``).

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
     - noise bench shares; nf row, 4.94 dB
   * - R2
     - NF referred to the circuit temperature at ss_hot
     - serious
     - Source resistors held at 290 K with dtemp after an operating point, tested at 27, 85 and
       -40 C on a stand-in
     - noise bench; nf row, 5.64 dB at ss_hot (missed, pending)
   * - R3
     - Gm losses not budgeted
     - serious
     - Cc ten times the g-node load; losses printed and budgeted in doc/design.rst
     - sparam: v(g)/v(int) 0.88, load over drain current 0.80; gm row 50.2 mS
   * - R4
     - Low-range IIP3 of an undegenerated pair
     - serious
     - One tail a side with R_d between the sources, (gm + gmb) R_d/2 = 1.2 in gm2 and gm3
     - iip3_low row, -0.54 dBm (-1.85 dBm at ss_cold)
   * - R5
     - Power budget cannot absorb the repairs
     - serious
     - gm1 current set by a replica on a scaled source resistor; budget closed at 24 mW
     - power row, 21.54 mW (func)
   * - R6
     - CMFB loop near 29 deg of margin
     - serious
     - A quarter of each gm3 load on vcmfb, diode-loaded error pair, 10 kOhm sense bypassed by
       150 fF
     - pm_cmfb row, 63.1 deg (55.0 at ff_cold)
   * - R7
     - Low range starves the feedback cell's loads
     - serious
     - Branch B's tail and load gates switched off through transmission gates; gm2's load no
       longer follows vcmfb at all, it is R_L and the input servo's PMOS
     - ranges: input common mode -1.3 mV from vb1 in both ranges; range_step row 5.59 dB (5.44 at
       ss_hot)
   * - R8
     - Pair headroom worst when fast and hot
     - serious
     - gm1's shared source resistor lifts vb1 by 100 mV; vg23 from a replica pair on R_t
     - sparam headroom: gm2 pair 205 mV, tail 90 mV; 123 and 47 mV at ff, 85 C, 1.08 V
   * - R9
     - Common-mode boost loop gain near one
     - serious
     - Confirmed in simulation, worse than planned (+18 dB, oscillation near 40 MHz). Fixed by R_L,
       a decoupled gate for gm2's tails, gm1's shared source resistor, Rg of 2.5 kOhm and M5 (see
       the design notes)
     - loop: common-mode peak -9.6 dB (-5.1 dB at ss_cold); pm_boost row
   * - R10
     - Input common mode follows the load-to-tail ratio
     - minor
     - Confirmed, worse than planned: the first cut latched with vb1 at 0.2 V. An input
       common-mode servo in gm_fb trims gm2's load
     - sparam input offset -1.3 mV; gm_mismatch row, 49.5 mS worst of 30 samples
   * - R11
     - Pad drawn on the source side of the bond wire
     - minor
     - Pad capacitance on the die side in benches/fixture.spice; Gm taken at the pad
     - fixture; gm row
   * - R12
     - Miller capacitance of gm1
     - minor
     - None needed: the second-order input impedance and the bond wire hold S11
     - s11 row -15.1 dB; s11_3g_stretch -14.8 dB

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
     - loop: cm_loop_peak_db -9.6 dB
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
     - gm 38.1 mS, gm_mismatch 37.3 mS, s11 -10.9 dB (ss_hot, blocks extracted); gm_drawn
       37.8 mS (ss_hot, macro extracted)
   * - 4
     - Noise budget omits the split tails
     - moderate
     - Held. The derivation counts the tails (a fraction x/(1+x) of their noise reaches the drain);
       ss_hot misses the nf row
     - noise shares: gm2 tails 3.8 %, gm3 cell with its tails 12.3 %; nf 5.64 dB at ss_hot
   * - 5
     - Nothing in the vg23 replica sets the gate voltage
     - serious
     - Held for the plan. The replica pair is a diode on R_t fed from the load mirror, so
       vg23 = V(R_t) + Vgs and the tails' drain voltage is set by R_t
     - sparam headroom: tails 90 mV at tt, -6 mV at ss with low passives (crossings)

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
     - The release now senses vbp, which sits at 0.70 V in that state and 0.34 V in operation.
       With the same 15 mV the bias is up 0.5 us after a 1 us ramp at ss_cold, ss_hot and tt
     - startup_mismatch row (project), 8 samples at ss_cold: 45.2 mS worst
   * - A2
     - NF at ss_hot above 5 dB, with gm1's current 15 % low there
     - serious
     - Not fixed at the time. Three sizings were tried (design notes); each cost low-range IIP3 at
       ss. The fourth attempt and the analysis are C4
     - nf row, 5.64 dB at ss_hot, in signoff/pending
   * - A3
     - The CMFB error pair is in triode at ss and 1.08 V (Vds 54 mV against Vdsat 194 mV), so
       the loop gain at 1 MHz is near 0 dB and a common-mode current imbalance is hardly cut
     - serious
     - Left open at the time, because the pair's drain sits at vcmfb, which equals vbp at balance
       (vdd - 0.73 V at ss), so no pair width gives both the pair and its tail their saturation
       voltage. Fixed later by the two-stage amplifier of C2
     - loop prints cmfb_hi_1m_db, 18.4 dB at tt, 0.1 dB at ss_hot and 2.8 dB at ss_cold
   * - A4
     - The vg23 replica's PMOS is in triode at every corner, so vg23 and the tails' drain voltage
       fall with the supply; the tails sit at the edge of saturation at ss_hot
     - minor
     - Left at the time, because vg23 (0.94 V) leaves the PMOS no room at 1.08 V. Fixed later as
       C3
     - sparam hr_gm2_tail_mv; iip3_low row, -1.38 dBm at ss_hot
   * - A5
     - Switching range_hi from low to high shares charge between the bias nets and branch B's
       gates; the outputs swing from 0.34 to 0.89 V and settle in 0.5 us
     - minor
     - None. range_hi is a static pin; the README gives the settling time
     - reviewer's transient at ss_cold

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
     - rows cm_loop_peak, -9.1 dB (ss_cold sample); ramp_ripple, 0.04 mA (ss_cold)
   * - C2
     - The CMFB has no loop gain at the slow corners or on mismatch. cmfb_hi_1m_db was 0.1 dB at
       ss_hot and -17.8 dB on one sample at ss_cold, and the outputs sat -50 to +40 mV from vb1
       at ss_hot
     - serious
     - A two-stage error amplifier: the pair drives a PMOS mirror, a lag network sets the gain at
       1 MHz, and a second stage draws from a replica of the load gate's diode at vcmfb. The gm3
       loads' degeneration was cut to 0.1 V for headroom with the outputs at vb1
     - rows cmfb_gain_1m, 26.2 dB (ss_hot sample); vout_offset, -10.3 to +8.5 mV; pm_cmfb, 70.7 deg (ff_cold)
   * - C3
     - The tails were 6 mV above saturation at ss_hot and -6 mV at ss with low rppd, because the
       vg23 replica's feed was in triode
     - serious
     - vg23 fed from a reference through a wide PMOS near weak inversion, R_t split between rppd
       and an NMOS in triode so that it tracks the tails' saturation voltage
     - row headroom (hr_least_mv), 68.6 mV (ss_cold); 55 mV at ss with low rppd (crossings)
   * - C4
     - NF 5.64 dB at ss_hot, with gm1 15 % under its tt current
     - serious
     - gm1's feed from a cascoded reference and a narrow servo, gm1 at ss_hot 3.95 mA against
       4.49 mA at tt. The noise factor worked at ss_hot term by term shows 5 dB out of reach
       within 24 mW with the other rows held (doc/design.rst)
     - nf row, 5.81 dB at ss_hot, pending
   * - C5
     - No bench showed the stability of the input common-mode servo, whose loop closed inside
       gm_fb
     - serious
     - The servo's loop is brought out as vsrv and vsrv_ld, joined in kitemirror, and broken by
       the loop bench
     - row pm_servo, 84.8 deg (ss_cold sample)
