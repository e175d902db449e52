Design review
=============

The plan was reviewed before any design work, and again by a second reading of the plan and the
specification. Each finding below names the failing case, its severity, what was done, and the
bench, row or run that covers it with the figure it gave at tt (schematic, ngspice). Figures come
from ``signoff sim signoff/kitemirror.toml BENCH --corner tt`` unless the line says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, figure at tt
   * - R1
     - Output noise counted once instead of four times in the noise factor
     - serious
     - Noise table recomputed with the factor 4; A_V raised and the loads degenerated
     - noise bench shares; nf row, @NF_TT@ dB
   * - R2
     - NF referred to the circuit temperature at ss_hot
     - serious
     - Source resistors held at 290 K with ``dtemp`` in the noise bench
     - noise bench; nf row at ss_hot, @NF_SSHOT@ dB
   * - R3
     - Gm losses (ro of gm1, the Cc divider, the output node) not budgeted
     - serious
     - 70 mS before losses planned; Cc ten times the g-node load
     - sparam prints v(g)/v(int) = @GINT@ and load over drain current = @LOD@; gm row @GM_TT@ mS
   * - R4
     - Low-range IIP3 of an undegenerated square-law pair
     - serious
     - One tail a side with R_d between the sources, gm R_d/2 about 0.72, in gm2 and gm3 alike
     - iip3_low row, @IIP3_LO@ dBm
   * - R5
     - Power budget cannot absorb the repairs
     - serious
     - gm1 at gm/Id 12 from a four-finger replica; budget re-closed at 24 mW
     - power row, @POWER@ mW from func
   * - R6
     - CMFB loop near 29 degrees of margin
     - serious
     - A quarter of each gm3 load on vcmfb, diode-loaded error amplifier, bypassed sense resistors
     - pm_cmfb row, @PM_CMFB@ deg (worse range)
   * - R7
     - Low range starves the feedback cell's loads
     - serious
     - Branch B's tail and load gates switched off through transmission gates; gm2's loads no
       longer follow vcmfb at all (input servo)
     - ranges prints the input common mode against vb1, @VIN_LO@ mV in the low range; range_step row
       @STEP@ dB
   * - R8
     - Pair headroom worst when fast and hot
     - serious
     - vg23 from a replica pair on R_t, which sets the tails' drain voltage
     - sparam prints Vds - Vdsat of each stack device (gm2 pair @HR_PAIR@ mV, tail @HR_TAIL@ mV)
   * - R9
     - Common-mode boost loop gain near one
     - serious
     - Common-mode load at int (PMOS pair gated from the int midpoint), tails at 0.5 um
     - loop prints the peak common-mode loop gain, @CM_PEAK@ dB; pm_boost row @PM_BOOST@ deg
   * - R10
     - Input common mode follows the load-to-tail ratio
     - minor
     - Confirmed in simulation, worse than the plan said: the first cut latched with vb1 at
       0.2 V. An input common-mode servo in gm_fb now trims half of gm2's load (see the
       design notes)
     - sparam prints the input offset against vb1 and gm1 current; gm_mismatch row, 30 samples
   * - R11
     - Pad drawn on the source side of the bond wire
     - minor
     - Pad capacitance on the die side in benches/fixture.spice; Gm taken at the pad
     - fixture; gm row
   * - R12
     - Miller capacitance of gm1
     - minor
     - None needed: the second-order input impedance and the bond wire hold S11
     - s11 row @S11_TT@ dB; s11_3g_stretch @S11_3G@ dB

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, figure at tt
   * - 1
     - Tail capacitance makes the common-mode boost loop regenerative above the Rb C_in pole
     - serious
     - Common-mode-only load at int, which cuts A_V in common mode; tails at 0.5 um rather than
       2 um
     - loop prints cm_loop_peak_db, @CM_PEAK@ dB at tt
   * - 2
     - pm_boost can pass an unstable common-mode loop
     - serious
     - pm_boost_deg is 0 whenever the common-mode loop gain reaches 0 dB anywhere from 1 MHz to
       20 GHz, otherwise the differential margin
     - benches/loop_margin.py and its tests; pm_boost row
   * - 3
     - Only one row judged on the extracted layout
     - serious
     - Not built yet. The analog configuration will hold s11, gm, gm_mismatch and nf at all four
       corners on the extracted core
     - signoff/pending
   * - 4
     - Noise budget omits the split tails
     - moderate
     - The simulated shares include every tail; NF has margin at every corner
     - noise bench shares (gm2 tails @SH_TAIL2@ %, gm3 tails @SH_TAIL3@ %); nf row
   * - 5
     - Nothing in the vg23 replica sets the gate voltage
     - serious
     - The replica pair is a diode on R_t fed from the load mirror, so vg23 = V(R_t) + Vgs and
       the tails' drain voltage is set by R_t
     - sparam headroom figures; hr_gm2_tail_mv @HR_TAIL@ mV
