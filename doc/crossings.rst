Crossings
=========

Written by crossings/run.py from ``make crossings`` on commit b5b27e7. Each block's
shortest bench was run once at each crossing with ``signoff sim`` and no mismatch. The dcgain,
noise, settle and startup benches simulate the extracted core with the schematics of the bias
and the sampler; headroom and the loop benches, which reach inside the core, simulate its
blocks' schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure
     - Limit
     - Status
   * - headroom
     - ss_bcs_hot
     - 259.4 mV
     - at least 100
     - met on the schematic
   * - headroom
     - ff_wcs_cold
     - 218.8 mV
     - at least 100
     - met on the schematic
   * - headroom
     - sf_hot
     - 199.6 mV
     - at least 100
     - met on the schematic
   * - headroom
     - sf_cold
     - 267.7 mV
     - at least 100
     - met on the schematic
   * - headroom
     - fs_hot
     - 201.1 mV
     - at least 100
     - met on the schematic
   * - headroom
     - fs_cold
     - 263.9 mV
     - at least 100
     - met on the schematic
   * - dc_gain
     - ss_bcs_hot
     - 122.1 dB
     - at least 86
     - met on the schematic
   * - dc_gain
     - ff_wcs_cold
     - 130.01 dB
     - at least 86
     - met on the schematic
   * - dc_gain
     - sf_hot
     - 126.14 dB
     - at least 86
     - met on the schematic
   * - dc_gain
     - sf_cold
     - 127.04 dB
     - at least 86
     - met on the schematic
   * - dc_gain
     - fs_hot
     - 126.14 dB
     - at least 86
     - met on the schematic
   * - dc_gain
     - fs_cold
     - 126.86 dB
     - at least 86
     - met on the schematic
   * - pm_amplification
     - ss_bcs_hot
     - 93.91 deg
     - at least 60
     - met on the schematic
   * - pm_amplification
     - ff_wcs_cold
     - 91.33 deg
     - at least 60
     - met on the schematic
   * - pm_amplification
     - sf_hot
     - 93.76 deg
     - at least 60
     - met on the schematic
   * - pm_amplification
     - sf_cold
     - 92.83 deg
     - at least 60
     - met on the schematic
   * - pm_amplification
     - fs_hot
     - 93.27 deg
     - at least 60
     - met on the schematic
   * - pm_amplification
     - fs_cold
     - 92.41 deg
     - at least 60
     - met on the schematic
   * - pm_sampling
     - ss_bcs_hot
     - 76.6 deg
     - at least 50
     - met on the schematic
   * - pm_sampling
     - ff_wcs_cold
     - 82.65 deg
     - at least 50
     - met on the schematic
   * - pm_sampling
     - sf_hot
     - 78.12 deg
     - at least 50
     - met on the schematic
   * - pm_sampling
     - sf_cold
     - 78.91 deg
     - at least 50
     - met on the schematic
   * - pm_sampling
     - fs_hot
     - 79.35 deg
     - at least 50
     - met on the schematic
   * - pm_sampling
     - fs_cold
     - 80.19 deg
     - at least 50
     - met on the schematic
   * - pm_boost_n
     - ss_bcs_hot
     - 77.39 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n_cm
     - ss_bcs_hot
     - 72.96 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n
     - ff_wcs_cold
     - 79.25 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n_cm
     - ff_wcs_cold
     - 72.02 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n
     - sf_hot
     - 78.17 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n_cm
     - sf_hot
     - 73.25 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n
     - sf_cold
     - 78.2 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n_cm
     - sf_cold
     - 71.74 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n
     - fs_hot
     - 78.71 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n_cm
     - fs_hot
     - 73.21 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n
     - fs_cold
     - 78.77 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n_cm
     - fs_cold
     - 71.69 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p
     - ss_bcs_hot
     - 81.68 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p_cm
     - ss_bcs_hot
     - 76.29 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p
     - ff_wcs_cold
     - 79.82 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p_cm
     - ff_wcs_cold
     - 73.49 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p
     - sf_hot
     - 81.98 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p_cm
     - sf_hot
     - 76.05 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p
     - sf_cold
     - 80.19 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p_cm
     - sf_cold
     - 74.8 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p
     - fs_hot
     - 81.59 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p_cm
     - fs_hot
     - 75.48 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p
     - fs_cold
     - 79.72 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p_cm
     - fs_cold
     - 74.27 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb
     - ss_bcs_hot
     - 86.7 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb
     - ff_wcs_cold
     - 87.68 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb
     - sf_hot
     - 86.81 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb
     - sf_cold
     - 86.92 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb
     - fs_hot
     - 86.89 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb
     - fs_cold
     - 87.07 deg
     - at least 45
     - met on the schematic
   * - noise
     - ss_bcs_hot
     - 77.31 uV
     - at most 85
     - met on the schematic
   * - noise
     - ff_wcs_cold
     - 56.06 uV
     - at most 85
     - met on the schematic
   * - noise
     - sf_hot
     - 72.95 uV
     - at most 85
     - met on the schematic
   * - noise
     - sf_cold
     - 58.7 uV
     - at most 85
     - met on the schematic
   * - noise
     - fs_hot
     - 73.12 uV
     - at most 85
     - met on the schematic
   * - noise
     - fs_cold
     - 58.87 uV
     - at most 85
     - met on the schematic
   * - function_tt
     - ss_bcs_hot
     - 3.999375
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function
     - ss_bcs_hot
     - 3.999375
     - at least 3.98, at most 4.02
     - met on the schematic
   * - settling
     - ss_bcs_hot
     - 0.000433 %
     - at most 0.025
     - met on the schematic
   * - settling_stretch
     - ss_bcs_hot
     - 0.001577 %
     - at most 0.01
     - met on the schematic
   * - supply_current
     - ss_bcs_hot
     - 1.0144 mA
     - at most 1.2
     - met on the schematic
   * - function_tt
     - ff_wcs_cold
     - 3.999004
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function
     - ff_wcs_cold
     - 3.999004
     - at least 3.98, at most 4.02
     - met on the schematic
   * - settling
     - ff_wcs_cold
     - 0.000314 %
     - at most 0.025
     - met on the schematic
   * - settling_stretch
     - ff_wcs_cold
     - 0.000444 %
     - at most 0.01
     - met on the schematic
   * - supply_current
     - ff_wcs_cold
     - 1.0429 mA
     - at most 1.2
     - met on the schematic
   * - function_tt
     - sf_hot
     - 3.999344
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function
     - sf_hot
     - 3.999344
     - at least 3.98, at most 4.02
     - met on the schematic
   * - settling
     - sf_hot
     - 0.000379 %
     - at most 0.025
     - met on the schematic
   * - settling_stretch
     - sf_hot
     - 0.002267 %
     - at most 0.01
     - met on the schematic
   * - supply_current
     - sf_hot
     - 1.0221 mA
     - at most 1.2
     - met on the schematic
   * - function_tt
     - sf_cold
     - 3.99918
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function
     - sf_cold
     - 3.99918
     - at least 3.98, at most 4.02
     - met on the schematic
   * - settling
     - sf_cold
     - 0.000446 %
     - at most 0.025
     - met on the schematic
   * - settling_stretch
     - sf_cold
     - 0.000678 %
     - at most 0.01
     - met on the schematic
   * - supply_current
     - sf_cold
     - 1.0329 mA
     - at most 1.2
     - met on the schematic
   * - function_tt
     - fs_hot
     - 3.999389
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function
     - fs_hot
     - 3.999389
     - at least 3.98, at most 4.02
     - met on the schematic
   * - settling
     - fs_hot
     - 0.000466 %
     - at most 0.025
     - met on the schematic
   * - settling_stretch
     - fs_hot
     - 0.002692 %
     - at most 0.01
     - met on the schematic
   * - supply_current
     - fs_hot
     - 1.0192 mA
     - at most 1.2
     - met on the schematic
   * - function_tt
     - fs_cold
     - 3.999214
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function
     - fs_cold
     - 3.999214
     - at least 3.98, at most 4.02
     - met on the schematic
   * - settling
     - fs_cold
     - 0.00054 %
     - at most 0.025
     - met on the schematic
   * - settling_stretch
     - fs_cold
     - 0.000871 %
     - at most 0.01
     - met on the schematic
   * - supply_current
     - fs_cold
     - 1.0292 mA
     - at most 1.2
     - met on the schematic
   * - startup
     - ss_bcs_hot
     - 4e-05 %
     - at most 0.025
     - met on the schematic
   * - startup
     - ff_wcs_cold
     - 0.00035 %
     - at most 0.025
     - met on the schematic
   * - startup
     - sf_hot
     - 0.00024 %
     - at most 0.025
     - met on the schematic
   * - startup
     - sf_cold
     - 3e-05 %
     - at most 0.025
     - met on the schematic
   * - startup
     - fs_hot
     - 1e-05 %
     - at most 0.025
     - met on the schematic
   * - startup
     - fs_cold
     - 0.00024 %
     - at most 0.025
     - met on the schematic
