Records
=======

These are runs too long for CI, made by make targets outside it, and they are recorded with their
failures as well as their passes.

Stability against the source
----------------------------

The boost loop and the input servo are designed for the 100 ohm source with its bond wires
(benches/fixture.spice). A board may leave the inputs open or short them, so we run the loop and
func benches with each side of the source (the deck parameter ``rsource``) at 1 GOhm (open) and at
1 mOhm (shorted), and at the fixture's own 50 ohm for reference, at every corner of
signoff/kitemirror.limits.toml. The netlist is the five blocks extracted (capacitance only, fingers
merged) and joined by circuits/kitemirror.spice, as in CI. ``make records-source`` runs

::

   signoff sim signoff/kitemirror.toml loop func --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 \
       --at rsource=1e9,1e-3,50 --out build/records/source

and benches/records_source.py then writes the figures to build/records/source.csv. The whole run
takes 10 minutes on two cores, about 95 s for each func run and 12 s for each loop run.

Points to keep in mind when reading the tables:

- The fixture's source floats in common mode, so ``rsource`` changes only the differential
  impedance at the pads. The common-mode boost loop, the CMFB and the servo read the same in all
  three cases, to the printed digits. A source with a grounded centre tap is not covered here.
- With the source open, the tone reaches the pads through 2 GOhm, well under a nanovolt. The Gm
  that func prints there (25.8 to 49.9 mS) is a ratio of solver residue, so it is not taken. What
  func can tell with the source open is that the macro powers up to the same supply power and
  common modes as with the matched source, and that it then holds still.
- Three figures judge that stillness over the 100 ns before the tone (700 to 800 ns), when nothing
  drives the macro: the peak-to-peak differential output current (``iout_pp_ua``) and the
  peak-to-peak common mode of the outputs and of the pads. They have no limit in CI, and the
  matched source is their reference.
- loop_margin.py prints a phase margin of 180 deg for a loop that stays below 0 dB.
- Power is limited at tt only. signoff sim judges its rows at every corner given by ``--corner``
  and at every ``rsource``, so its own row lines report ``power`` missed at ff_cold and
  ``function`` missed with the source open (the Gm that is not taken), and it exits non-zero.
  records_source.py judges the log on its own terms and fails on every figure that a run did not
  print.

.. table:: Source open, rsource = 1 GOhm a side

   ====================  ==============================  =========  =========  =========  =========
   Figure                Limit in CI                     tt         ss_hot     ss_cold    ff_cold
   ====================  ==============================  =========  =========  =========  =========
   ``boost_dm_peak_db``  none                            13.10      12.86      14.56      13.05
   ``pm_boost_dm_deg``   at least 45 deg (pm_boost)      90.5       91.2       87.4       90.2
   ``cm_loop_peak_db``   at most -6 dB (cm_loop_peak)    -12.39     -11.41     -9.63      -13.12
   ``pm_boost_deg``      at least 45 deg (pm_boost)      90.5       91.2       87.4       90.2
   ``pm_cmfb_hi_deg``    at least 45 deg (pm_cmfb)       69.8       83.4       69.0       61.7
   ``pm_cmfb_lo_deg``    at least 45 deg (pm_cmfb)       74.5       82.2       77.6       69.3
   ``cmfb_1m_db``        at least 20 dB (cmfb_gain_1m)   34.25      28.14      33.15      38.73
   ``pm_servo_deg``      at least 45 deg (pm_servo)      86.5       89.8       84.7       86.3
   ``servo_peak_db``     none                            14.70      12.70      16.30      15.71
   ``gm_tran_ms``        at least 30 mS (function)       not taken  not taken  not taken  not taken
   ``power_mw``          at most 24 mW, tt only (power)  22.49      18.87      17.28      25.85
   ``vout_cm_mv``        none                            0.19       -1.30      -1.07      0.84
   ``vin_cm_mv``         none                            1.90       -0.94      -1.30      3.44
   ``iout_pp_ua``        none                            7.7e-05    8.9e-05    2.8e-04    2.2e-05
   ``vout_cm_pp_mv``     none                            0.12       0.30       0.64       0.04
   ``vin_cm_pp_mv``      none                            0.31       0.63       0.98       0.15
   ====================  ==============================  =========  =========  =========  =========

.. table:: Source shorted, rsource = 1 mOhm a side

   ====================  ==============================  =======  =======  =======  =======
   Figure                Limit in CI                     tt       ss_hot   ss_cold  ff_cold
   ====================  ==============================  =======  =======  =======  =======
   ``boost_dm_peak_db``  none                            -0.12    -1.07    -0.36    0.61
   ``pm_boost_dm_deg``   at least 45 deg (pm_boost)      180.0    180.0    180.0    124.4
   ``cm_loop_peak_db``   at most -6 dB (cm_loop_peak)    -12.39   -11.41   -9.63    -13.12
   ``pm_boost_deg``      at least 45 deg (pm_boost)      180.0    180.0    180.0    124.4
   ``pm_cmfb_hi_deg``    at least 45 deg (pm_cmfb)       69.8     83.4     69.0     61.7
   ``pm_cmfb_lo_deg``    at least 45 deg (pm_cmfb)       74.5     82.2     77.6     69.3
   ``cmfb_1m_db``        at least 20 dB (cmfb_gain_1m)   34.25    28.14    33.15    38.73
   ``pm_servo_deg``      at least 45 deg (pm_servo)      86.5     89.8     84.7     86.3
   ``servo_peak_db``     none                            14.70    12.70    16.30    15.71
   ``gm_tran_ms``        at least 30 mS (function)       45.88    38.08    47.62    52.88
   ``power_mw``          at most 24 mW, tt only (power)  22.49    18.87    17.28    25.85
   ``vout_cm_mv``        none                            0.18     -1.34    -1.10    0.84
   ``vin_cm_mv``         none                            1.86     -0.97    -1.35    3.40
   ``iout_pp_ua``        none                            6.6e-05  8.6e-05  2.3e-04  1.8e-05
   ``vout_cm_pp_mv``     none                            0.12     0.30     0.64     0.04
   ``vin_cm_pp_mv``      none                            0.31     0.63     0.98     0.15
   ====================  ==============================  =======  =======  =======  =======

.. table:: Matched source, rsource = 50 ohm a side

   ====================  ==============================  =======  =======  =======  =======
   Figure                Limit in CI                     tt       ss_hot   ss_cold  ff_cold
   ====================  ==============================  =======  =======  =======  =======
   ``boost_dm_peak_db``  none                            -5.56    -6.72    -4.91    -4.57
   ``pm_boost_dm_deg``   at least 45 deg (pm_boost)      180.0    180.0    180.0    180.0
   ``cm_loop_peak_db``   at most -6 dB (cm_loop_peak)    -12.39   -11.41   -9.63    -13.12
   ``pm_boost_deg``      at least 45 deg (pm_boost)      180.0    180.0    180.0    180.0
   ``pm_cmfb_hi_deg``    at least 45 deg (pm_cmfb)       69.8     83.4     69.0     61.7
   ``pm_cmfb_lo_deg``    at least 45 deg (pm_cmfb)       74.5     82.2     77.6     69.3
   ``cmfb_1m_db``        at least 20 dB (cmfb_gain_1m)   34.25    28.14    33.15    38.73
   ``pm_servo_deg``      at least 45 deg (pm_servo)      86.5     89.8     84.7     86.3
   ``servo_peak_db``     none                            14.70    12.70    16.30    15.71
   ``gm_tran_ms``        at least 30 mS (function)       45.90    38.10    47.65    52.92
   ``power_mw``          at most 24 mW, tt only (power)  22.49    18.87    17.28    25.85
   ``vout_cm_mv``        none                            0.18     -1.31    -1.08    0.84
   ``vin_cm_mv``         none                            1.88     -0.96    -1.32    3.43
   ``iout_pp_ua``        none                            6.7e-05  8.6e-05  2.3e-04  1.8e-05
   ``vout_cm_pp_mv``     none                            0.12     0.30     0.64     0.04
   ``vin_cm_pp_mv``      none                            0.31     0.63     0.98     0.15
   ====================  ==============================  =======  =======  =======  =======

Every run printed every figure (188 in build/records/source.csv), and no loop is unstable in
either case. Every figure meets the limit it would be held to in CI.

With the source open, the differential boost loop rises 17.6 to 19.6 dB above the matched case, to a
peak of 12.86 to 14.56 dB near 130 to 180 MHz at a phase within 2.5 deg of zero, where its
feedback is negative. It crosses 0 dB twice, and the worse crossing lies near 1.3 to 1.6 GHz
with a phase of -89 to -93 deg, so the least margin is 87.4 deg (ss_cold). The servo and the CMFB
keep the margins they have with the matched source, at least 84.7 and 61.7 deg.

With the source shorted, the differential boost loop peaks near 4 GHz between -1.07 dB (ss_hot)
and +0.61 dB (ff_cold), at a phase of -30 to -37 deg. It crosses 0 dB only at ff_cold, with
124.4 deg of margin, and at the other corners it stays within 1.1 dB of unity. Its phase reaches
-180 deg only near 16 to 19 GHz, where the gain is -26 to -28 dB at every corner and in every
case (read from loop_boost_dm.txt of each run), so about 26 dB of gain margin is left. Gm stays
within 0.1 % of the matched case (45.88 against 45.90 mS at tt, least 38.08 mS at ss_hot),
because the pads are driven harder but Gm is read against the pad voltage.

Supply power does not depend on the source (22.49 mW at tt). The outputs' and the pads' common
modes settle within 3.5 mV of vb1. Before the tone the differential output current moves by
less than 0.3 nA in every case. The common modes drift by the same amount in all three cases to
two digits, at most 0.64 mV (outputs) and 0.98 mV (pads) at ss_cold, which is the end of the
power-up settling and does not depend on the source.

Model linearity
---------------

The real-number model carries the cubic terms of gm_in, gm2 and gm3 that the model bench fits to
DC sweeps of the extracted blocks (benches/model_dc.spice), with the poles of int and the Cc-Rg
high pass around them. ``make records-linearity`` runs the model bench at tt for its parameters
and then the model in Icarus (model/records.py, three runs at a time), with -25 dBm tones for the
intercepts and a -40 dBm tone at 1 GHz for compression. It writes build/records/iip3_spacing.csv,
iip3_spec_tones.csv, compression.csv and compression_points.csv. Every run printed its figures.

Two-tone IIP3 against tone spacing, tones at 1 GHz and 1 GHz plus the spacing:

.. list-table::
   :header-rows: 1

   * - Spacing
     - 1 MHz
     - 10 MHz
     - 50 MHz
     - 100 MHz
     - 200 MHz
     - 500 MHz
   * - High range
     - -1.12 dBm
     - -1.13 dBm
     - -1.14 dBm
     - -1.15 dBm
     - -1.17 dBm
     - -1.24 dBm
   * - Low range
     - -1.12 dBm
     - -1.13 dBm
     - -1.14 dBm
     - -1.15 dBm
     - -1.17 dBm
     - -1.25 dBm

At the specification's tones (2.0 and 2.5 GHz) the model gives -2.00 dBm in both ranges. The
intercept hardly depends on the spacing, because the model's only memory is the pole of int and
the Cc-Rg high pass, both far from the spacings that matter. The two ranges agree because gm2
and gm3 have the same cubic term (-0.32 /V^2 at tt), so the gm3 current of either range is
predistorted by the loop alike, and what remains is gm_in's cubic (-3.8 /V^2).

Compression by a blocker at an offset above the 1 GHz tone, in input power of the blocker, and by
the tone alone:

.. list-table::
   :header-rows: 1

   * - Case
     - High range (Gm 45.8 mS)
     - Low range (Gm 23.7 mS)
   * - Tone alone, 1 dB compression
     - -12.4 dBm
     - -12.4 dBm
   * - Blocker 20 MHz above
     - -15.5 dBm
     - -15.5 dBm
   * - Blocker 200 MHz above
     - -15.5 dBm
     - -15.5 dBm
   * - Blocker 1 GHz above
     - -15.6 dBm
     - -15.6 dBm

A blocker costs 1 dB of Gm 3 dB below the tone's own 1 dB point, as a cubic gives. The model's
cubic stages saturate at their peak, so beyond these points Gm falls but never folds back
(doc/design_notes.rst). The model holds no supply or headroom limit, so it cannot show where a
stack leaves saturation under a strong blocker. The section below shows how far its intercept
can be trusted.

Model against transistors in IIP3
---------------------------------

``make records-iip3`` runs, at each corner, the model bench for the model's parameters, the
iip3_hi and iip3_lo benches on the extracted blocks (signoff sim, -25 dBm tones at 2.0 and
2.5 GHz), and the model at the same tones (model/records.py, build/records/iip3_beside.csv).

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Transistors
     - Model
     - Model less transistors
   * - tt
     - high
     - -1.02 dBm
     - -2.00 dBm
     - -0.98 dB
   * - tt
     - low
     - -0.69 dBm
     - -2.00 dBm
     - -1.31 dB
   * - ss_hot
     - high
     - -2.03 dBm
     - -2.55 dBm
     - -0.52 dB
   * - ss_hot
     - low
     - -1.08 dBm
     - -2.54 dBm
     - -1.46 dB
   * - ss_cold
     - high
     - -2.25 dBm
     - -2.86 dBm
     - -0.61 dB
   * - ss_cold
     - low
     - -1.66 dBm
     - -2.87 dBm
     - -1.21 dB
   * - ff_cold
     - high
     - -1.36 dBm
     - -2.86 dBm
     - -1.50 dB
   * - ff_cold
     - low
     - -1.19 dBm
     - -2.86 dBm
     - -1.68 dB

The model's intercept reads 0.5 to 1.7 dB below the transistors' at every corner, so its
linearity records are pessimistic by about that much. The model puts the same intercept on both
ranges, where the transistors' low range is 0.2 to 1 dB better than their high range. Its cubic
terms come from DC sweeps that hold the pads and the outputs still. They leave out what the
stacks' headroom does under swing (the cause of the fast, hot miss in doc/design_notes.rst) and
the part of gm_in's distortion that the boost loop returns to the pads, so the model is not a
substitute for the transistor benches on the IIP3 row.
