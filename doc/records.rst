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
