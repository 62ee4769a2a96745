Crossed corners
===============

The locked corners hold the slow process with low supply and cold, and the fast process with
high supply and hot. The specification's ranges also allow their crossings, which were each
run once outside CI by ``make crossed`` (configuration ``sweeps/crossed.toml``), with each
block's shortest bench: stability for the OTA and the TIA network (one slice and two joined),
startup for the bias block, power for the LO buffers, and the notch bench, nominal, for the
mixers and the whole slice. The core is the extracted one, with its fingers merged. A limit is
the specification's, and every row held at every crossing.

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
     - 23.26
     - -21.8
     - 14.68
     - 62.4 / 57.9
     - 0.034
   * - slow_hot_low
     - ss, 1.14 V, 85 C, wcs
     - 23.14
     - -10.9
     - 9.70
     - 58.7 / 59.8
     - 0.044
   * - fast_cold_high
     - ff, 1.26 V, -20 C, bcs
     - 24.52
     - -22.0
     - 12.05
     - 60.8 / 50.2
     - 0.026
   * - sf_cold
     - sf, 1.2 V, -20 C, typical
     - 24.56
     - -23.0
     - 8.69
     - 57.1 / 54.4
     - 0.033
   * - sf_hot
     - sf, 1.2 V, 85 C, typical
     - 23.96
     - -19.3
     - 13.12
     - 61.7 / 57.7
     - 0.037
   * - fs_cold
     - fs, 1.2 V, -20 C, typical
     - 25.26
     - -21.7
     - 9.06
     - 58.7 / 54.1
     - 0.030
   * - fs_hot
     - fs, 1.2 V, 85 C, typical
     - 24.81
     - -24.2
     - 13.39
     - 61.0 / 57.7
     - 0.035
   * - slow_fast_passives
     - ss, 1.14 V, -20 C, bcs
     - 21.95
     - -12.3
     - 7.73
     - 51.8 / 53.8
     - 0.039
   * - fast_slow_passives
     - ff, 1.26 V, 85 C, wcs
     - 25.08
     - -21.5
     - 14.44
     - 65.9 / 57.6
     - 0.033

The power bench's limit holds at the typical corner only, and every crossing stays under it.
The lowest margins sit where the process is slow and the passives fast (the differential loop,
51.8 degrees) and where the process is fast and cold (the common-mode loop, 50.2 degrees).

The notch, power and startup figures above come from ``signoff sim sweeps/crossed.toml
stability startup power notch`` at the nine crossings, run before the CMFB amplifier of the
OTA grew to four times its area. That change moves only the common-mode loop, so the stability
bench was run again at the nine crossings after it (``--out build/signoff/crossed_stability``),
and the margins above are from that run, made before the clamp switch MCLS was widened. The
stability bench at the three locked corners gave the same margins to 0.01 degree before and
after that change.

Ends of the LO range
--------------------

The end-fire figures were also taken at both ends of the LO range at the three locked corners
(``make crossed``, benches endfire400 and endfire1g, extracted core with the CMFB amplifier at
four times its first area, before its clamp switch MCLS was widened). The end-fire match is weakest at 1 GHz and slow_cold, where the switches are slowest; the
project row endfire_s11_1g holds it.

.. list-table::
   :header-rows: 1

   * - LO, corner
     - end-fire gain (dB)
     - end-fire S11 (dB)
     - port impedance (ohm)
   * - 400 MHz, typical
     - 24.83
     - -24.8
     - 49.9 + j5.7
   * - 400 MHz, slow_cold
     - 23.25
     - -11.3
     - 86.1 + j9.0
   * - 400 MHz, fast_hot
     - 23.77
     - -28.8
     - 51.5 + j3.4
   * - 1 GHz, typical
     - 24.84
     - -23.5
     - 52.7 + j6.3
   * - 1 GHz, slow_cold
     - 22.31
     - -8.7
     - 107.5 + j5.3
   * - 1 GHz, fast_hot
     - 23.62
     - -22.6
     - 57.5 + j2.8

Steered notch over mismatch
---------------------------

The steer bench (400 MHz, element 2's LO late by 45 and 90 degrees) was run once over five
fixed-seed mismatch samples at typical on the extracted core (``make crossed``). The depth at 90
degrees read 25.4 to 26.3 dB and at 45 degrees 31.0 to 32.5 dB, and the peak state's S11 stayed
at -22.7 dB or below, against the project rows of 20 dB and -8 dB.
