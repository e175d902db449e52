Records
=======

These are runs too long for CI, made by make targets outside it, and they are recorded with their
failures as well as their passes. The model's linearity records were rerun on the present design.
The records of stability against the source and of the transistors' IIP3 beside the model's were
made on the design before the repair of the drawn core's noise (doc/design_notes.rst, "Noise
figure of the drawn core") and have not been rerun since.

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
takes 12 minutes on two cores, about 110 s for each func run and 5 s for each loop run.

Points to keep in mind when reading the tables:

- The fixture's source floats in common mode, so ``rsource`` changes only the differential
  impedance at the pads. The common-mode boost loop, the CMFB and the servo read the same in all
  three cases, to the printed digits. A source with a grounded centre tap is not covered here.
- With the source open, the tone reaches the pads through 2 GOhm, well under a nanovolt. The Gm
  that func prints there (32.1 to 75.1 mS) is a ratio of solver residue, so it is not taken. What
  func can tell with the source open is that the macro powers up to the same supply power and
  common modes as with the matched source, and that it then holds still.
- Three figures judge that stillness over the 100 ns before the tone (700 to 800 ns), when nothing
  drives the macro: the peak-to-peak differential output current (``iout_pp_ua``) and the
  peak-to-peak common mode of the outputs and of the pads. They have no limit in CI, and the
  matched source is their reference.
- loop_margin.py prints a phase margin of 180 deg for a loop that stays below 0 dB.
- Power is limited at tt only. signoff sim judges its rows at every corner given by ``--corner``
  and at every ``rsource``, so its own row lines report ``power`` missed at ff_cold, and it exits
  non-zero. Its ``function`` row reads met, but its worst value (32.09 mS at ss_cold) is the Gm
  with the source open, which is not taken. records_source.py judges the log on its own terms and
  fails on every figure that a run did not print.

.. table:: Source open, rsource = 1 GOhm a side

   ====================  ==============================  =========  =========  =========  =========
   Figure                Limit in CI                     tt         ss_hot     ss_cold    ff_cold
   ====================  ==============================  =========  =========  =========  =========
   ``boost_dm_peak_db``  none                            11.93      11.91      13.57      11.79
   ``pm_boost_dm_deg``   at least 45 deg (pm_boost)      93.3       93.5       89.7       93.3
   ``cm_loop_peak_db``   at most -6 dB (cm_loop_peak)    -11.70     -11.65     -9.56      -11.96
   ``pm_boost_deg``      at least 45 deg (pm_boost)      93.3       93.5       89.7       93.3
   ``pm_cmfb_hi_deg``    at least 45 deg (pm_cmfb)       85.7       94.5       78.4       79.5
   ``pm_cmfb_lo_deg``    at least 45 deg (pm_cmfb)       78.9       84.7       84.4       76.2
   ``cmfb_1m_db``        at least 20 dB (cmfb_gain_1m)   34.36      29.12      33.85      38.55
   ``pm_servo_deg``      at least 45 deg (pm_servo)      73.6       76.9       68.1       74.0
   ``servo_peak_db``     none                            19.93      18.20      21.69      21.06
   ``gm_tran_ms``        at least 30 mS (function)       not taken  not taken  not taken  not taken
   ``power_mw``          at most 24 mW, tt only (power)  23.61      20.38      18.67      26.73
   ``vout_cm_mv``        none                            0.44       -1.24      -1.09      1.07
   ``vin_cm_mv``         none                            2.57       1.15       -0.40      3.14
   ``iout_pp_ua``        none                            7.4e-05    1.0e-04    3.0e-04    1.4e-05
   ``vout_cm_pp_mv``     none                            0.11       0.28       0.52       0.03
   ``vin_cm_pp_mv``      none                            0.20       0.53       0.64       0.07
   ====================  ==============================  =========  =========  =========  =========

.. table:: Source shorted, rsource = 1 mOhm a side

   ====================  ==============================  =======  =======  =======  =======
   Figure                Limit in CI                     tt       ss_hot   ss_cold  ff_cold
   ====================  ==============================  =======  =======  =======  =======
   ``boost_dm_peak_db``  none                            -3.95    -4.74    -4.08    -3.14
   ``pm_boost_dm_deg``   at least 45 deg (pm_boost)      180.0    180.0    180.0    180.0
   ``cm_loop_peak_db``   at most -6 dB (cm_loop_peak)    -11.70   -11.65   -9.56    -11.96
   ``pm_boost_deg``      at least 45 deg (pm_boost)      180.0    180.0    180.0    180.0
   ``pm_cmfb_hi_deg``    at least 45 deg (pm_cmfb)       85.7     94.5     78.4     79.5
   ``pm_cmfb_lo_deg``    at least 45 deg (pm_cmfb)       78.9     84.7     84.4     76.2
   ``cmfb_1m_db``        at least 20 dB (cmfb_gain_1m)   34.36    29.12    33.85    38.55
   ``pm_servo_deg``      at least 45 deg (pm_servo)      73.6     76.9     68.1     74.0
   ``servo_peak_db``     none                            19.93    18.20    21.69    21.06
   ``gm_tran_ms``        at least 30 mS (function)       64.86    54.02    69.08    76.64
   ``power_mw``          at most 24 mW, tt only (power)  23.61    20.38    18.67    26.73
   ``vout_cm_mv``        none                            0.43     -1.27    -1.13    1.07
   ``vin_cm_mv``         none                            2.54     1.12     -0.43    3.10
   ``iout_pp_ua``        none                            6.0e-05  8.0e-05  2.3e-04  1.1e-05
   ``vout_cm_pp_mv``     none                            0.11     0.28     0.52     0.03
   ``vin_cm_pp_mv``      none                            0.20     0.53     0.64     0.07
   ====================  ==============================  =======  =======  =======  =======

.. table:: Matched source, rsource = 50 ohm a side

   ====================  ==============================  =======  =======  =======  =======
   Figure                Limit in CI                     tt       ss_hot   ss_cold  ff_cold
   ====================  ==============================  =======  =======  =======  =======
   ``boost_dm_peak_db``  none                            -4.38    -5.50    -3.48    -3.30
   ``pm_boost_dm_deg``   at least 45 deg (pm_boost)      180.0    180.0    180.0    180.0
   ``cm_loop_peak_db``   at most -6 dB (cm_loop_peak)    -11.70   -11.65   -9.56    -11.96
   ``pm_boost_deg``      at least 45 deg (pm_boost)      180.0    180.0    180.0    180.0
   ``pm_cmfb_hi_deg``    at least 45 deg (pm_cmfb)       85.7     94.5     78.4     79.5
   ``pm_cmfb_lo_deg``    at least 45 deg (pm_cmfb)       78.9     84.7     84.4     76.2
   ``cmfb_1m_db``        at least 20 dB (cmfb_gain_1m)   34.36    29.12    33.85    38.55
   ``pm_servo_deg``      at least 45 deg (pm_servo)      73.6     76.9     68.1     74.0
   ``servo_peak_db``     none                            19.93    18.20    21.69    21.06
   ``gm_tran_ms``        at least 30 mS (function)       64.91    54.05    69.14    76.72
   ``power_mw``          at most 24 mW, tt only (power)  23.61    20.38    18.67    26.73
   ``vout_cm_mv``        none                            0.43     -1.25    -1.10    1.07
   ``vin_cm_mv``         none                            2.55     1.14     -0.41    3.13
   ``iout_pp_ua``        none                            6.1e-05  8.2e-05  2.3e-04  1.1e-05
   ``vout_cm_pp_mv``     none                            0.11     0.28     0.52     0.03
   ``vin_cm_pp_mv``      none                            0.20     0.53     0.64     0.07
   ====================  ==============================  =======  =======  =======  =======

Every run printed every figure (188 in build/records/source.csv), and no loop is unstable in
either case. Every figure meets the limit it would be held to in CI.

With the source open, the differential boost loop rises 15.1 to 17.4 dB above the matched case, to a
peak of 11.79 to 13.57 dB near 110 to 140 MHz at a phase within 3 deg of zero, where its
feedback is negative. It crosses 0 dB twice, and the worse crossing lies near 1.00 to 1.19 GHz
with a phase of -87 to -91 deg, so the least margin is 89.7 deg (ss_cold). The servo and the CMFB
keep the margins they have with the matched source, at least 68.1 deg (servo at ss_cold) and
76.2 deg (CMFB at ff_cold).

With the source shorted, the differential boost loop peaks near 3.2 to 3.4 GHz between -4.74 dB
(ss_hot) and -3.14 dB (ff_cold), at a phase of -36 to -46 deg. It crosses 0 dB at no corner and
stays at least 3.2 dB below unity. Its phase reaches -180 deg only near 14 to 17 GHz, where the
gain is -28 to -30 dB at every corner and in every case (read from loop_boost_dm.txt of each
run), so about 28 dB of gain margin is left. Gm stays within 0.1 % of the matched case (64.86
against 64.91 mS at tt, least 54.02 mS at ss_hot), because the pads are driven harder but Gm is
read against the pad voltage.

Supply power does not depend on the source (23.61 mW at tt). The outputs' and the pads' common
modes settle within 3.2 mV of vb1. Before the tone the differential output current moves by
0.3 nA at most in every case. The common modes drift by the same amount in all three cases to
two digits, at most 0.52 mV (outputs) and 0.64 mV (pads) at ss_cold, which is the end of the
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
     - +0.26 dBm
     - +0.22 dBm
     - +0.06 dBm
     - -0.13 dBm
     - -0.48 dBm
     - -1.17 dBm
   * - Low range
     - +0.26 dBm
     - +0.22 dBm
     - +0.06 dBm
     - -0.13 dBm
     - -0.48 dBm
     - -1.17 dBm

At the specification's tones (2.0 and 2.5 GHz) the model gives -0.40 dBm in both ranges. The
intercept moves by 0.2 dB up to a spacing of 50 MHz and falls by 1.4 dB at 500 MHz. The model's
only memory is the pole of int (1.8 GHz at tt) and the Cc-Rg high pass (156 MHz in the model
bench's fit). The two ranges agree within 0.01 dB, with cubic terms of -0.60 /V^2 for gm2,
-0.32 /V^2 for gm3 and -2.2 /V^2 for gm_in at tt.

Compression by a blocker at an offset above the 1 GHz tone, in input power of the blocker, and by
the tone alone:

.. list-table::
   :header-rows: 1

   * - Case
     - High range (Gm 55.3 mS)
     - Low range (Gm 29.1 mS)
   * - Tone alone, 1 dB compression
     - -11.8 dBm
     - -11.8 dBm
   * - Blocker 20 MHz above
     - -14.7 dBm
     - -14.7 dBm
   * - Blocker 200 MHz above
     - -14.6 dBm
     - -14.6 dBm
   * - Blocker 1 GHz above
     - -13.6 dBm
     - -13.6 dBm

A blocker up to 200 MHz above costs 1 dB of Gm about 3 dB below the tone's own 1 dB point, as a
cubic gives, and a blocker 1 GHz above does so 1.8 dB below it. The model's cubic stages
saturate at their peak, so beyond these points Gm falls but never folds back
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
     - -1.21 dBm
     - -1.44 dBm
     - -0.23 dB
   * - tt
     - low
     - -0.91 dBm
     - -1.44 dBm
     - -0.53 dB
   * - ss_hot
     - high
     - -1.69 dBm
     - -0.94 dBm
     - +0.75 dB
   * - ss_hot
     - low
     - -1.23 dBm
     - -0.94 dBm
     - +0.29 dB
   * - ss_cold
     - high
     - -1.94 dBm
     - -2.07 dBm
     - -0.13 dB
   * - ss_cold
     - low
     - -1.57 dBm
     - -2.07 dBm
     - -0.50 dB
   * - ff_cold
     - high
     - -1.61 dBm
     - -2.72 dBm
     - -1.11 dB
   * - ff_cold
     - low
     - -1.32 dBm
     - -2.72 dBm
     - -1.40 dB

The model's intercept reads 0.1 to 1.4 dB below the transistors' at tt, ss_cold and ff_cold, and
0.3 to 0.8 dB above them at ss_hot. Its linearity records, made at tt, are pessimistic by 0.2 to
0.5 dB, but at ss_hot the model overstates the intercept. The model puts the same intercept on
both ranges, where the transistors' low range is 0.3 to 0.5 dB better than their high range. Its
cubic terms come from DC sweeps that hold the pads and the outputs still. They leave out what the
stacks' headroom does under swing (the cause of the fast, hot miss in doc/design_notes.rst) and
the part of gm_in's distortion that the boost loop returns to the pads, so the model is not a
substitute for the transistor benches on the IIP3 row.
