Crossed corners
===============

The locked corners hold the slow process with low supply and cold, and the fast process with
high supply and hot. The specification's ranges also allow their crossings, which were each
run once outside CI by ``make crossed`` (configuration ``sweeps/crossed.toml``), with each
block's shortest bench: stability for the OTA and the TIA network (one slice and two joined),
startup for the bias block, power for the LO buffers, and the notch bench, nominal, for the
mixers and the whole slice. The core is the extracted one, with its fingers merged, and the
design is the one with 48 um switches and the larger LO buffer stages. A limit is the
specification's, and every row held at every crossing.

These runs were made with the LO benches' earlier tolerances (chgtol 1e-12), before the
convergence runs of the design notes, and have not been repeated. At the locked corners the
converged tolerances moved the end-fire gain by up to 0.4 dB and S11 by up to 2.3 dB, in either
direction, so the weakest crossing's S11 (-10.1 dB) is not shown to hold until it is run again.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
     - end-fire gain (dB)
     - end-fire S11 (dB)
     - power (mW)
     - DM / CM margin, worst (deg)
     - bias start (us)
   * - fast_hot_low
     - ff, 1.14 V, 85 C, bcs
     - 24.47
     - -20.1
     - 15.36
     - 62.4 / 57.9
     - 0.034
   * - slow_hot_low
     - ss, 1.14 V, 85 C, wcs
     - 25.52
     - -21.4
     - 10.97
     - 58.7 / 59.8
     - 0.044
   * - fast_cold_high
     - ff, 1.26 V, -20 C, bcs
     - 26.11
     - -10.1
     - 13.82
     - 60.8 / 50.2
     - 0.026
   * - sf_cold
     - sf, 1.2 V, -20 C, typical
     - 25.40
     - -19.7
     - 9.48
     - 57.1 / 54.4
     - 0.033
   * - sf_hot
     - sf, 1.2 V, 85 C, typical
     - 24.83
     - -24.6
     - 13.96
     - 61.7 / 57.7
     - 0.037
   * - fs_cold
     - fs, 1.2 V, -20 C, typical
     - 25.92
     - -15.8
     - 9.96
     - 58.6 / 54.1
     - 0.030
   * - fs_hot
     - fs, 1.2 V, 85 C, typical
     - 25.54
     - -19.0
     - 14.33
     - 61.0 / 57.7
     - 0.035
   * - slow_fast_passives
     - ss, 1.14 V, -20 C, bcs
     - 24.65
     - -20.4
     - 9.05
     - 51.8 / 53.8
     - 0.039
   * - fast_slow_passives
     - ff, 1.26 V, 85 C, wcs
     - 26.68
     - -14.4
     - 16.19
     - 65.9 / 57.6
     - 0.033

The power bench's limit holds at the typical corner only, and every crossing stays under it.
The weakest match is at the fast process, high supply and cold (-10.1 dB, port at 26.4 ohm),
where the wider switches are strongest. The lowest margins sit where the process is slow and
the passives fast (the differential loop, 51.8 degrees) and where the process is fast and cold
(the common-mode loop, 50.2 degrees).

An earlier run of the same crossings with 32 um switches and the first LO buffers also held
every row; its weakest match was -10.9 dB at slow_hot_low (the port at the high side of 50 ohm).

Ends of the LO range
--------------------

The end-fire figures were also taken at both ends of the LO range at the three locked corners
(``make crossed``, benches endfire400 and endfire1g). With the 32 um switches the match at
1 GHz and slow_cold was -8.7 dB (107.5 + j5.3 ohm); the wider switches and the stronger LO
buffers brought it to -20.3 dB, and the weakest end is now fast_hot, where the port sits under
50 ohm. The project row endfire_s11_1g holds it at every corner.

.. list-table::
   :header-rows: 1

   * - LO, corner
     - end-fire gain (dB)
     - end-fire S11 (dB)
     - port impedance (ohm)
   * - 400 MHz, typical
     - 25.62
     - -17.8
     - 40.1 + j6.0
   * - 400 MHz, slow_cold
     - 25.64
     - -20.5
     - 48.3 + j9.2
   * - 400 MHz, fast_hot
     - 25.35
     - -13.5
     - 32.7 + j2.9
   * - 1 GHz, typical
     - 25.77
     - -19.5
     - 42.3 + j6.1
   * - 1 GHz, slow_cold
     - 25.84
     - -20.3
     - 49.7 + j9.7
   * - 1 GHz, fast_hot
     - 25.54
     - -14.0
     - 33.8 + j4.1

Steered notch over mismatch
---------------------------

The steer bench (400 MHz, element 2's LO late by 45 and 90 degrees, port 1's S11, with the
schematic LO buffers) was run once over five fixed-seed mismatch samples at typical on the
extracted core (``make crossed``), before the bench took 115 and 135 degrees and both ports. The depth at 90
degrees read 24.8 to 25.2 dB and at 45 degrees 30.3 to 30.9 dB, and the peak state's S11 stayed
at -18.5 dB or below, against the project rows of 20 dB and -8 dB.
