Crossings
=========

Written by crossings/run.py from ``make crossings`` on commit 51e6f8b. Each block's
shortest bench of both modes was run once at each crossing with ``signoff sim`` and no mismatch.
The dcgain, noise, settle, startup and thd benches simulate the drawn core's extraction, with its
parallel fingers as one device each, and the schematics of the bias generator and the sampler;
headroom and the loop benches, which reach inside the core,
simulate its blocks' schematics with the drawn capacitance. thd and thd_fast ran at the four
skewed crossings, and with five mismatch samples at ff_cold and ff_hot of the specification's
corners, where their margin is smallest. Each status is signoff's own.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure
     - Limit
     - Status
   * - dc_gain
     - ff_wcs_cold
     - 131.26 dB
     - at least 86
     - met on the schematic
   * - dc_gain
     - fs_cold
     - 128.31 dB
     - at least 86
     - met on the schematic
   * - dc_gain
     - fs_hot
     - 128.72 dB
     - at least 86
     - met on the schematic
   * - dc_gain
     - sf_cold
     - 128.53 dB
     - at least 86
     - met on the schematic
   * - dc_gain
     - sf_hot
     - 128.81 dB
     - at least 86
     - met on the schematic
   * - dc_gain
     - ss_bcs_hot
     - 125.1 dB
     - at least 86
     - met on the schematic
   * - dc_gain_fast
     - ff_wcs_cold
     - 129.12 dB
     - at least 86
     - met on the schematic
   * - dc_gain_fast
     - fs_cold
     - 125.44 dB
     - at least 86
     - met on the schematic
   * - dc_gain_fast
     - fs_hot
     - 125.46 dB
     - at least 86
     - met on the schematic
   * - dc_gain_fast
     - sf_cold
     - 125.71 dB
     - at least 86
     - met on the schematic
   * - dc_gain_fast
     - sf_hot
     - 125.43 dB
     - at least 86
     - met on the schematic
   * - dc_gain_fast
     - ss_bcs_hot
     - 120.95 dB
     - at least 86
     - met on the schematic
   * - function
     - ff_wcs_cold
     - 3.99892
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function
     - fs_cold
     - 3.999123
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function
     - fs_hot
     - 3.999306
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function
     - sf_cold
     - 3.999118
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function
     - sf_hot
     - 3.999263
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function
     - ss_bcs_hot
     - 3.999274
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function_fast
     - ff_wcs_cold
     - 3.998913
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function_fast
     - fs_cold
     - 3.999104
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function_fast
     - fs_hot
     - 3.999277
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function_fast
     - sf_cold
     - 3.999087
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function_fast
     - sf_hot
     - 3.999243
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function_fast
     - ss_bcs_hot
     - 3.999269
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function_tt
     - ff_wcs_cold
     - 3.99892
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function_tt
     - fs_cold
     - 3.999123
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function_tt
     - fs_hot
     - 3.999306
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function_tt
     - sf_cold
     - 3.999118
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function_tt
     - sf_hot
     - 3.999263
     - at least 3.98, at most 4.02
     - met on the schematic
   * - function_tt
     - ss_bcs_hot
     - 3.999274
     - at least 3.98, at most 4.02
     - met on the schematic
   * - headroom
     - ff_wcs_cold
     - no figure
     - 
     - not measured: 1 of 1 runs gave no value: at ff_wcs_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/ff_wcs_cold-0-headroom-dcgain/spec/headroom/ff_wcs_cold/run.log
   * - headroom
     - fs_cold
     - 250.4 mV
     - at least 100
     - met on the schematic
   * - headroom
     - fs_hot
     - 177 mV
     - at least 100
     - met on the schematic
   * - headroom
     - sf_cold
     - 254.3 mV
     - at least 100
     - met on the schematic
   * - headroom
     - sf_hot
     - 175.1 mV
     - at least 100
     - met on the schematic
   * - headroom
     - ss_bcs_hot
     - 233.8 mV
     - at least 100
     - met on the schematic
   * - headroom_fast
     - ff_wcs_cold
     - 219.6 mV
     - at least 100
     - met on the schematic
   * - headroom_fast
     - fs_cold
     - 263.3 mV
     - at least 100
     - met on the schematic
   * - headroom_fast
     - fs_hot
     - 201.3 mV
     - at least 100
     - met on the schematic
   * - headroom_fast
     - sf_cold
     - 266.8 mV
     - at least 100
     - met on the schematic
   * - headroom_fast
     - sf_hot
     - 200 mV
     - at least 100
     - met on the schematic
   * - headroom_fast
     - ss_bcs_hot
     - 260.1 mV
     - at least 100
     - met on the schematic
   * - noise
     - ff_wcs_cold
     - 56.01 uV
     - at most 85
     - met on the schematic
   * - noise
     - fs_cold
     - 58.85 uV
     - at most 85
     - met on the schematic
   * - noise
     - fs_hot
     - 73.03 uV
     - at most 85
     - met on the schematic
   * - noise
     - sf_cold
     - 58.7 uV
     - at most 85
     - met on the schematic
   * - noise
     - sf_hot
     - 72.87 uV
     - at most 85
     - met on the schematic
   * - noise
     - ss_bcs_hot
     - 77.05 uV
     - at most 85
     - met on the schematic
   * - noise_fast
     - ff_wcs_cold
     - 57.23 uV
     - at most 85
     - met on the schematic
   * - noise_fast
     - fs_cold
     - 60.06 uV
     - at most 85
     - met on the schematic
   * - noise_fast
     - fs_hot
     - 74.51 uV
     - at most 85
     - met on the schematic
   * - noise_fast
     - sf_cold
     - 59.85 uV
     - at most 85
     - met on the schematic
   * - noise_fast
     - sf_hot
     - 74.32 uV
     - at most 85
     - met on the schematic
   * - noise_fast
     - ss_bcs_hot
     - 79 uV
     - at most 85
     - met on the schematic
   * - pm_amplification
     - ff_wcs_cold
     - 91.15 deg
     - at least 60
     - met on the schematic
   * - pm_amplification
     - fs_cold
     - 92.42 deg
     - at least 60
     - met on the schematic
   * - pm_amplification
     - fs_hot
     - 93.32 deg
     - at least 60
     - met on the schematic
   * - pm_amplification
     - sf_cold
     - 92.9 deg
     - at least 60
     - met on the schematic
   * - pm_amplification
     - sf_hot
     - 93.82 deg
     - at least 60
     - met on the schematic
   * - pm_amplification
     - ss_bcs_hot
     - 94.08 deg
     - at least 60
     - met on the schematic
   * - pm_amplification_fast
     - ff_wcs_cold
     - 91.96 deg
     - at least 60
     - met on the schematic
   * - pm_amplification_fast
     - fs_cold
     - 93.84 deg
     - at least 60
     - met on the schematic
   * - pm_amplification_fast
     - fs_hot
     - 95.16 deg
     - at least 60
     - met on the schematic
   * - pm_amplification_fast
     - sf_cold
     - 94.57 deg
     - at least 60
     - met on the schematic
   * - pm_amplification_fast
     - sf_hot
     - 95.9 deg
     - at least 60
     - met on the schematic
   * - pm_amplification_fast
     - ss_bcs_hot
     - 96.15 deg
     - at least 60
     - met on the schematic
   * - pm_boost_n
     - ff_wcs_cold
     - 73.24 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n
     - fs_cold
     - 73.45 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n
     - fs_hot
     - 73.18 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n
     - sf_cold
     - 72.75 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n
     - sf_hot
     - 72.5 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n
     - ss_bcs_hot
     - 72.67 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n_cm
     - ff_wcs_cold
     - 66.93 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm
     - fs_cold
     - 67.21 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm
     - fs_hot
     - 68.93 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm
     - sf_cold
     - 67.3 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm
     - sf_hot
     - 69.01 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm
     - ss_bcs_hot
     - 69.22 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm_fast
     - ff_wcs_cold
     - 67.93 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm_fast
     - fs_cold
     - 68.2 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm_fast
     - fs_hot
     - 69.95 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm_fast
     - sf_cold
     - 68.3 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm_fast
     - sf_hot
     - 70.1 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm_fast
     - ss_bcs_hot
     - 70.72 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_fast
     - ff_wcs_cold
     - 74.56 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n_fast
     - fs_cold
     - 74.81 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n_fast
     - fs_hot
     - 74.39 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n_fast
     - sf_cold
     - 74.21 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n_fast
     - sf_hot
     - 73.75 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n_fast
     - ss_bcs_hot
     - 73.75 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p
     - ff_wcs_cold
     - 77.05 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p
     - fs_cold
     - 77.02 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p
     - fs_hot
     - 79.34 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p
     - sf_cold
     - 77.48 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p
     - sf_hot
     - 79.71 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p
     - ss_bcs_hot
     - 79.57 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p_cm
     - ff_wcs_cold
     - 75.84 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm
     - fs_cold
     - 76.43 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm
     - fs_hot
     - 77.55 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm
     - sf_cold
     - 77.11 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm
     - sf_hot
     - 78.23 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm
     - ss_bcs_hot
     - 78.11 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm_fast
     - ff_wcs_cold
     - 75.91 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm_fast
     - fs_cold
     - 76.51 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm_fast
     - fs_hot
     - 77.74 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm_fast
     - sf_cold
     - 77.17 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm_fast
     - sf_hot
     - 78.37 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm_fast
     - ss_bcs_hot
     - 78.41 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_fast
     - ff_wcs_cold
     - 77.72 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p_fast
     - fs_cold
     - 77.72 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p_fast
     - fs_hot
     - 79.91 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p_fast
     - sf_cold
     - 78.14 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p_fast
     - sf_hot
     - 80.25 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p_fast
     - ss_bcs_hot
     - 80.14 deg
     - at least 55
     - met on the schematic
   * - pm_cmfb
     - ff_wcs_cold
     - 88.97 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb
     - fs_cold
     - 88.55 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb
     - fs_hot
     - 88.42 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb
     - sf_cold
     - 88.38 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb
     - sf_hot
     - 88.31 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb
     - ss_bcs_hot
     - 88.47 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb_fast
     - ff_wcs_cold
     - 91.6 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb_fast
     - fs_cold
     - 91.56 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb_fast
     - fs_hot
     - 91.34 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb_fast
     - sf_cold
     - 91.25 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb_fast
     - sf_hot
     - 91.04 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb_fast
     - ss_bcs_hot
     - 91.82 deg
     - at least 45
     - met on the schematic
   * - pm_sampling
     - ff_wcs_cold
     - 79.96 deg
     - at least 50
     - met on the schematic
   * - pm_sampling
     - fs_cold
     - 77.36 deg
     - at least 50
     - met on the schematic
   * - pm_sampling
     - fs_hot
     - 76.74 deg
     - at least 50
     - met on the schematic
   * - pm_sampling
     - sf_cold
     - 75.99 deg
     - at least 50
     - met on the schematic
   * - pm_sampling
     - sf_hot
     - 75.44 deg
     - at least 50
     - met on the schematic
   * - pm_sampling
     - ss_bcs_hot
     - 74.13 deg
     - at least 50
     - met on the schematic
   * - pm_sampling_fast
     - ff_wcs_cold
     - 77.4 deg
     - at least 50
     - met on the schematic
   * - pm_sampling_fast
     - fs_cold
     - 74.17 deg
     - at least 50
     - met on the schematic
   * - pm_sampling_fast
     - fs_hot
     - 73.22 deg
     - at least 50
     - met on the schematic
   * - pm_sampling_fast
     - sf_cold
     - 72.49 deg
     - at least 50
     - met on the schematic
   * - pm_sampling_fast
     - sf_hot
     - 71.73 deg
     - at least 50
     - met on the schematic
   * - pm_sampling_fast
     - ss_bcs_hot
     - 70.55 deg
     - at least 50
     - met on the schematic
   * - settling
     - ff_wcs_cold
     - 0.000101 %
     - at most 0.025
     - met on the schematic
   * - settling
     - fs_cold
     - 0.000306 %
     - at most 0.025
     - met on the schematic
   * - settling
     - fs_hot
     - 0.000248 %
     - at most 0.025
     - met on the schematic
   * - settling
     - sf_cold
     - 0.000211 %
     - at most 0.025
     - met on the schematic
   * - settling
     - sf_hot
     - 0.000158 %
     - at most 0.025
     - met on the schematic
   * - settling
     - ss_bcs_hot
     - 0.000168 %
     - at most 0.025
     - met on the schematic
   * - settling_fast
     - ff_wcs_cold
     - 0.000151 %
     - at most 0.025
     - met on the schematic
   * - settling_fast
     - fs_cold
     - 0.000678 %
     - at most 0.025
     - met on the schematic
   * - settling_fast
     - fs_hot
     - 0.001022 %
     - at most 0.025
     - met on the schematic
   * - settling_fast
     - sf_cold
     - 0.000432 %
     - at most 0.025
     - met on the schematic
   * - settling_fast
     - sf_hot
     - 0.000719 %
     - at most 0.025
     - met on the schematic
   * - settling_fast
     - ss_bcs_hot
     - 0.000653 %
     - at most 0.025
     - met on the schematic
   * - settling_stretch
     - ff_wcs_cold
     - 0.000262 %
     - at most 0.01
     - met on the schematic
   * - settling_stretch
     - fs_cold
     - 0.00067 %
     - at most 0.01
     - met on the schematic
   * - settling_stretch
     - fs_hot
     - 0.002699 %
     - at most 0.01
     - met on the schematic
   * - settling_stretch
     - sf_cold
     - 0.000467 %
     - at most 0.01
     - met on the schematic
   * - settling_stretch
     - sf_hot
     - 0.002235 %
     - at most 0.01
     - met on the schematic
   * - settling_stretch
     - ss_bcs_hot
     - 0.001457 %
     - at most 0.01
     - met on the schematic
   * - startup
     - ff_wcs_cold
     - 0.00013 %
     - at most 0.025
     - met on the schematic
   * - startup
     - fs_cold
     - 6e-05 %
     - at most 0.025
     - met on the schematic
   * - startup
     - fs_hot
     - 0 %
     - at most 0.025
     - met on the schematic
   * - startup
     - sf_cold
     - 4e-05 %
     - at most 0.025
     - met on the schematic
   * - startup
     - sf_hot
     - 8e-05 %
     - at most 0.025
     - met on the schematic
   * - startup
     - ss_bcs_hot
     - 0.00069 %
     - at most 0.025
     - met on the schematic
   * - startup_fast
     - ff_wcs_cold
     - 0.00013 %
     - at most 0.025
     - met on the schematic
   * - startup_fast
     - fs_cold
     - 0.00082 %
     - at most 0.025
     - met on the schematic
   * - startup_fast
     - fs_hot
     - 3e-05 %
     - at most 0.025
     - met on the schematic
   * - startup_fast
     - sf_cold
     - 2e-05 %
     - at most 0.025
     - met on the schematic
   * - startup_fast
     - sf_hot
     - 1e-05 %
     - at most 0.025
     - met on the schematic
   * - startup_fast
     - ss_bcs_hot
     - 0.00084 %
     - at most 0.025
     - met on the schematic
   * - supply_current
     - ff_wcs_cold
     - 1.0734 mA
     - at most 1.2
     - met on the schematic
   * - supply_current
     - fs_cold
     - 1.0597 mA
     - at most 1.2
     - met on the schematic
   * - supply_current
     - fs_hot
     - 1.0502 mA
     - at most 1.2
     - met on the schematic
   * - supply_current
     - sf_cold
     - 1.0634 mA
     - at most 1.2
     - met on the schematic
   * - supply_current
     - sf_hot
     - 1.0531 mA
     - at most 1.2
     - met on the schematic
   * - supply_current
     - ss_bcs_hot
     - 1.0461 mA
     - at most 1.2
     - met on the schematic
   * - supply_fast
     - ff_wcs_cold
     - 1.9866 mA
     - at most 2.4
     - met on the schematic
   * - supply_fast
     - fs_cold
     - 1.9598 mA
     - at most 2.4
     - met on the schematic
   * - supply_fast
     - fs_hot
     - 1.9392 mA
     - at most 2.4
     - met on the schematic
   * - supply_fast
     - sf_cold
     - 1.9673 mA
     - at most 2.4
     - met on the schematic
   * - supply_fast
     - sf_hot
     - 1.9451 mA
     - at most 2.4
     - met on the schematic
   * - supply_fast
     - ss_bcs_hot
     - 1.9297 mA
     - at most 2.4
     - met on the schematic
   * - thd
     - ff_cold
     - -85.38 dBc
     - at most -70
     - met on the schematic
   * - thd
     - ff_hot
     - -90.11 dBc
     - at most -70
     - met on the schematic
   * - thd
     - fs_cold
     - -97.57 dBc
     - at most -70
     - met on the schematic
   * - thd
     - fs_hot
     - -96.79 dBc
     - at most -70
     - met on the schematic
   * - thd
     - sf_cold
     - -93.16 dBc
     - at most -70
     - met on the schematic
   * - thd
     - sf_hot
     - -94.1 dBc
     - at most -70
     - met on the schematic
   * - thd_fast
     - ff_cold
     - -85.56 dBc
     - at most -70
     - met on the schematic
   * - thd_fast
     - ff_hot
     - -89.87 dBc
     - at most -70
     - met on the schematic
   * - thd_fast
     - fs_cold
     - -97.03 dBc
     - at most -70
     - met on the schematic
   * - thd_fast
     - fs_hot
     - -96.36 dBc
     - at most -70
     - met on the schematic
   * - thd_fast
     - sf_cold
     - -92.46 dBc
     - at most -70
     - met on the schematic
   * - thd_fast
     - sf_hot
     - -93.88 dBc
     - at most -70
     - met on the schematic
   * - thd_fast_mismatch
     - ff_cold sample 4
     - -84.77 dBc
     - at most -70
     - met on the schematic
   * - thd_fast_mismatch
     - ff_hot sample 3
     - -88.33 dBc
     - at most -70
     - met on the schematic
   * - thd_mismatch
     - ff_cold sample 2
     - -84.81 dBc
     - at most -70
     - met on the schematic
   * - thd_mismatch
     - ff_hot sample 3
     - -88.47 dBc
     - at most -70
     - met on the schematic
