Crossings
=========

Written by crossings/run.py from ``make crossings`` on commit 2dd461f. Each block's
shortest bench of both modes was run once at each crossing with ``signoff sim`` and no mismatch.
The dcgain, noise, settle, startup and thd benches simulate the extractions of the drawn core,
bias generator and sampler, with their parallel fingers as one device each; headroom and the
loop benches, which reach inside the core, simulate its blocks' schematics with the drawn
capacitance and the other two extractions. thd and thd_fast ran at the four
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
     - met
   * - dc_gain
     - fs_cold
     - 128.3 dB
     - at least 86
     - met
   * - dc_gain
     - fs_hot
     - 128.72 dB
     - at least 86
     - met
   * - dc_gain
     - sf_cold
     - 128.53 dB
     - at least 86
     - met
   * - dc_gain
     - sf_hot
     - 128.81 dB
     - at least 86
     - met
   * - dc_gain
     - ss_bcs_hot
     - 125.1 dB
     - at least 86
     - met
   * - dc_gain_fast
     - ff_wcs_cold
     - 129.12 dB
     - at least 86
     - met
   * - dc_gain_fast
     - fs_cold
     - 125.43 dB
     - at least 86
     - met
   * - dc_gain_fast
     - fs_hot
     - 125.45 dB
     - at least 86
     - met
   * - dc_gain_fast
     - sf_cold
     - 125.71 dB
     - at least 86
     - met
   * - dc_gain_fast
     - sf_hot
     - 125.43 dB
     - at least 86
     - met
   * - dc_gain_fast
     - ss_bcs_hot
     - 120.95 dB
     - at least 86
     - met
   * - function
     - ff_wcs_cold
     - 3.998931
     - at least 3.98, at most 4.02
     - met
   * - function
     - fs_cold
     - 3.999074
     - at least 3.98, at most 4.02
     - met
   * - function
     - fs_hot
     - 3.99923
     - at least 3.98, at most 4.02
     - met
   * - function
     - sf_cold
     - 3.999093
     - at least 3.98, at most 4.02
     - met
   * - function
     - sf_hot
     - 3.999215
     - at least 3.98, at most 4.02
     - met
   * - function
     - ss_bcs_hot
     - 3.99919
     - at least 3.98, at most 4.02
     - met
   * - function_fast
     - ff_wcs_cold
     - 3.998901
     - at least 3.98, at most 4.02
     - met
   * - function_fast
     - fs_cold
     - 3.999035
     - at least 3.98, at most 4.02
     - met
   * - function_fast
     - fs_hot
     - 3.999187
     - at least 3.98, at most 4.02
     - met
   * - function_fast
     - sf_cold
     - 3.99905
     - at least 3.98, at most 4.02
     - met
   * - function_fast
     - sf_hot
     - 3.999171
     - at least 3.98, at most 4.02
     - met
   * - function_fast
     - ss_bcs_hot
     - 3.999148
     - at least 3.98, at most 4.02
     - met
   * - function_tt
     - ff_wcs_cold
     - 3.998931
     - at least 3.98, at most 4.02
     - met
   * - function_tt
     - fs_cold
     - 3.999074
     - at least 3.98, at most 4.02
     - met
   * - function_tt
     - fs_hot
     - 3.99923
     - at least 3.98, at most 4.02
     - met
   * - function_tt
     - sf_cold
     - 3.999093
     - at least 3.98, at most 4.02
     - met
   * - function_tt
     - sf_hot
     - 3.999215
     - at least 3.98, at most 4.02
     - met
   * - function_tt
     - ss_bcs_hot
     - 3.99919
     - at least 3.98, at most 4.02
     - met
   * - headroom
     - ff_wcs_cold
     - 203.3 mV
     - at least 100
     - met on the schematic
   * - headroom
     - fs_cold
     - 250.4 mV
     - at least 100
     - met on the schematic
   * - headroom
     - fs_hot
     - 177.1 mV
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
     - 219.7 mV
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
     - 200.1 mV
     - at least 100
     - met on the schematic
   * - headroom_fast
     - ss_bcs_hot
     - 260.1 mV
     - at least 100
     - met on the schematic
   * - noise
     - ff_wcs_cold
     - no figure
     - 
     - not measured: 1 of 1 runs gave no value: at ff_wcs_cold, the post of bench noise exited with 1: a held-phase operating point fell back on the transient method; see build/crossings/ff_wcs_cold-0-headroom-dcgain/spec/noise/ff_wcs_cold/post.log
   * - noise
     - fs_cold
     - 58.83 uV
     - at most 85
     - met
   * - noise
     - fs_hot
     - 73.02 uV
     - at most 85
     - met
   * - noise
     - sf_cold
     - 58.68 uV
     - at most 85
     - met
   * - noise
     - sf_hot
     - 72.86 uV
     - at most 85
     - met
   * - noise
     - ss_bcs_hot
     - 77.04 uV
     - at most 85
     - met
   * - noise_fast
     - ff_wcs_cold
     - 57.22 uV
     - at most 85
     - met
   * - noise_fast
     - fs_cold
     - 60.05 uV
     - at most 85
     - met
   * - noise_fast
     - fs_hot
     - 74.51 uV
     - at most 85
     - met
   * - noise_fast
     - sf_cold
     - 59.84 uV
     - at most 85
     - met
   * - noise_fast
     - sf_hot
     - 74.32 uV
     - at most 85
     - met
   * - noise_fast
     - ss_bcs_hot
     - 79.01 uV
     - at most 85
     - met
   * - pm_amplification
     - ff_wcs_cold
     - 91.12 deg
     - at least 60
     - met on the schematic
   * - pm_amplification
     - fs_cold
     - 92.34 deg
     - at least 60
     - met on the schematic
   * - pm_amplification
     - fs_hot
     - 93.22 deg
     - at least 60
     - met on the schematic
   * - pm_amplification
     - sf_cold
     - 92.81 deg
     - at least 60
     - met on the schematic
   * - pm_amplification
     - sf_hot
     - 93.71 deg
     - at least 60
     - met on the schematic
   * - pm_amplification
     - ss_bcs_hot
     - 93.95 deg
     - at least 60
     - met on the schematic
   * - pm_amplification_fast
     - ff_wcs_cold
     - 91.9 deg
     - at least 60
     - met on the schematic
   * - pm_amplification_fast
     - fs_cold
     - 93.72 deg
     - at least 60
     - met on the schematic
   * - pm_amplification_fast
     - fs_hot
     - 95 deg
     - at least 60
     - met on the schematic
   * - pm_amplification_fast
     - sf_cold
     - 94.43 deg
     - at least 60
     - met on the schematic
   * - pm_amplification_fast
     - sf_hot
     - 95.74 deg
     - at least 60
     - met on the schematic
   * - pm_amplification_fast
     - ss_bcs_hot
     - 95.94 deg
     - at least 60
     - met on the schematic
   * - pm_boost_n
     - ff_wcs_cold
     - 73.23 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n
     - fs_cold
     - 73.41 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n
     - fs_hot
     - 73.14 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n
     - sf_cold
     - 72.7 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n
     - sf_hot
     - 72.45 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n
     - ss_bcs_hot
     - 72.62 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n_cm
     - ff_wcs_cold
     - 66.96 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm
     - fs_cold
     - 67.24 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm
     - fs_hot
     - 68.96 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm
     - sf_cold
     - 67.33 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm
     - sf_hot
     - 69.04 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm
     - ss_bcs_hot
     - 69.25 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm_fast
     - ff_wcs_cold
     - 67.95 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm_fast
     - fs_cold
     - 68.24 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm_fast
     - fs_hot
     - 69.98 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm_fast
     - sf_cold
     - 68.33 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm_fast
     - sf_hot
     - 70.13 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_cm_fast
     - ss_bcs_hot
     - 70.75 deg
     - at least 45
     - met on the schematic
   * - pm_boost_n_fast
     - ff_wcs_cold
     - 74.56 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n_fast
     - fs_cold
     - 74.8 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n_fast
     - fs_hot
     - 74.35 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n_fast
     - sf_cold
     - 74.18 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n_fast
     - sf_hot
     - 73.72 deg
     - at least 55
     - met on the schematic
   * - pm_boost_n_fast
     - ss_bcs_hot
     - 73.7 deg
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
     - 79.72 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p
     - ss_bcs_hot
     - 79.57 deg
     - at least 55
     - met on the schematic
   * - pm_boost_p_cm
     - ff_wcs_cold
     - 75.81 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm
     - fs_cold
     - 76.41 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm
     - fs_hot
     - 77.54 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm
     - sf_cold
     - 77.09 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm
     - sf_hot
     - 78.21 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm
     - ss_bcs_hot
     - 78.09 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm_fast
     - ff_wcs_cold
     - 75.89 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm_fast
     - fs_cold
     - 76.5 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm_fast
     - fs_hot
     - 77.73 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm_fast
     - sf_cold
     - 77.16 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm_fast
     - sf_hot
     - 78.36 deg
     - at least 45
     - met on the schematic
   * - pm_boost_p_cm_fast
     - ss_bcs_hot
     - 78.4 deg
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
     - 89.04 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb
     - fs_cold
     - 88.63 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb
     - fs_hot
     - 88.48 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb
     - sf_cold
     - 88.46 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb
     - sf_hot
     - 88.37 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb
     - ss_bcs_hot
     - 88.52 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb_fast
     - ff_wcs_cold
     - 91.48 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb_fast
     - fs_cold
     - 91.42 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb_fast
     - fs_hot
     - 91.16 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb_fast
     - sf_cold
     - 91.11 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb_fast
     - sf_hot
     - 90.87 deg
     - at least 45
     - met on the schematic
   * - pm_cmfb_fast
     - ss_bcs_hot
     - 91.57 deg
     - at least 45
     - met on the schematic
   * - pm_sampling
     - ff_wcs_cold
     - 80.22 deg
     - at least 50
     - met on the schematic
   * - pm_sampling
     - fs_cold
     - 77.64 deg
     - at least 50
     - met on the schematic
   * - pm_sampling
     - fs_hot
     - 77 deg
     - at least 50
     - met on the schematic
   * - pm_sampling
     - sf_cold
     - 76.28 deg
     - at least 50
     - met on the schematic
   * - pm_sampling
     - sf_hot
     - 75.71 deg
     - at least 50
     - met on the schematic
   * - pm_sampling
     - ss_bcs_hot
     - 74.42 deg
     - at least 50
     - met on the schematic
   * - pm_sampling_fast
     - ff_wcs_cold
     - 77.62 deg
     - at least 50
     - met on the schematic
   * - pm_sampling_fast
     - fs_cold
     - 74.39 deg
     - at least 50
     - met on the schematic
   * - pm_sampling_fast
     - fs_hot
     - 73.4 deg
     - at least 50
     - met on the schematic
   * - pm_sampling_fast
     - sf_cold
     - 72.72 deg
     - at least 50
     - met on the schematic
   * - pm_sampling_fast
     - sf_hot
     - 71.91 deg
     - at least 50
     - met on the schematic
   * - pm_sampling_fast
     - ss_bcs_hot
     - 70.73 deg
     - at least 50
     - met on the schematic
   * - settling
     - ff_wcs_cold
     - 9.7e-05 %
     - at most 0.025
     - met
   * - settling
     - fs_cold
     - 0.000273 %
     - at most 0.025
     - met
   * - settling
     - fs_hot
     - 0.000242 %
     - at most 0.025
     - met
   * - settling
     - sf_cold
     - 0.000183 %
     - at most 0.025
     - met
   * - settling
     - sf_hot
     - 0.000155 %
     - at most 0.025
     - met
   * - settling
     - ss_bcs_hot
     - 0.000144 %
     - at most 0.025
     - met
   * - settling_fast
     - ff_wcs_cold
     - 0.000183 %
     - at most 0.025
     - met
   * - settling_fast
     - fs_cold
     - 0.000674 %
     - at most 0.025
     - met
   * - settling_fast
     - fs_hot
     - 0.001186 %
     - at most 0.025
     - met
   * - settling_fast
     - sf_cold
     - 0.000427 %
     - at most 0.025
     - met
   * - settling_fast
     - sf_hot
     - 0.000864 %
     - at most 0.025
     - met
   * - settling_fast
     - ss_bcs_hot
     - 0.000736 %
     - at most 0.025
     - met
   * - settling_stretch
     - ff_wcs_cold
     - 0.000312 %
     - at most 0.01
     - met
   * - settling_stretch
     - fs_cold
     - 0.00067 %
     - at most 0.01
     - met
   * - settling_stretch
     - fs_hot
     - 0.003348 %
     - at most 0.01
     - met
   * - settling_stretch
     - sf_cold
     - 0.000466 %
     - at most 0.01
     - met
   * - settling_stretch
     - sf_hot
     - 0.002811 %
     - at most 0.01
     - met
   * - settling_stretch
     - ss_bcs_hot
     - 0.001809 %
     - at most 0.01
     - met
   * - startup
     - ff_wcs_cold
     - 0.00033 %
     - at most 0.025
     - met
   * - startup
     - fs_cold
     - 0.00035 %
     - at most 0.025
     - met
   * - startup
     - fs_hot
     - 0.00012 %
     - at most 0.025
     - met
   * - startup
     - sf_cold
     - 0.00011 %
     - at most 0.025
     - met
   * - startup
     - sf_hot
     - 0.00062 %
     - at most 0.025
     - met
   * - startup
     - ss_bcs_hot
     - 5e-05 %
     - at most 0.025
     - met
   * - startup_fast
     - ff_wcs_cold
     - 1e-05 %
     - at most 0.025
     - met
   * - startup_fast
     - fs_cold
     - 0.0005 %
     - at most 0.025
     - met
   * - startup_fast
     - fs_hot
     - 4e-05 %
     - at most 0.025
     - met
   * - startup_fast
     - sf_cold
     - 1e-05 %
     - at most 0.025
     - met
   * - startup_fast
     - sf_hot
     - 0.00016 %
     - at most 0.025
     - met
   * - startup_fast
     - ss_bcs_hot
     - 1e-05 %
     - at most 0.025
     - met
   * - supply_current
     - ff_wcs_cold
     - 1.0734 mA
     - at most 1.2
     - met
   * - supply_current
     - fs_cold
     - 1.0598 mA
     - at most 1.2
     - met
   * - supply_current
     - fs_hot
     - 1.0502 mA
     - at most 1.2
     - met
   * - supply_current
     - sf_cold
     - 1.0634 mA
     - at most 1.2
     - met
   * - supply_current
     - sf_hot
     - 1.0531 mA
     - at most 1.2
     - met
   * - supply_current
     - ss_bcs_hot
     - 1.0461 mA
     - at most 1.2
     - met
   * - supply_fast
     - ff_wcs_cold
     - 1.9867 mA
     - at most 2.4
     - met
   * - supply_fast
     - fs_cold
     - 1.9599 mA
     - at most 2.4
     - met
   * - supply_fast
     - fs_hot
     - 1.9393 mA
     - at most 2.4
     - met
   * - supply_fast
     - sf_cold
     - 1.9674 mA
     - at most 2.4
     - met
   * - supply_fast
     - sf_hot
     - 1.9452 mA
     - at most 2.4
     - met
   * - supply_fast
     - ss_bcs_hot
     - 1.9299 mA
     - at most 2.4
     - met
   * - thd
     - ff_cold
     - -87.84 dBc
     - at most -70
     - met
   * - thd
     - ff_hot
     - -92.77 dBc
     - at most -70
     - met
   * - thd
     - fs_cold
     - -100.34 dBc
     - at most -70
     - met
   * - thd
     - fs_hot
     - -99.86 dBc
     - at most -70
     - met
   * - thd
     - sf_cold
     - -95.99 dBc
     - at most -70
     - met
   * - thd
     - sf_hot
     - -97.11 dBc
     - at most -70
     - met
   * - thd_fast
     - ff_cold
     - -88.53 dBc
     - at most -70
     - met
   * - thd_fast
     - ff_hot
     - -91.79 dBc
     - at most -70
     - met
   * - thd_fast
     - fs_cold
     - -97.85 dBc
     - at most -70
     - met
   * - thd_fast
     - fs_hot
     - -97.84 dBc
     - at most -70
     - met
   * - thd_fast
     - sf_cold
     - -94.51 dBc
     - at most -70
     - met
   * - thd_fast
     - sf_hot
     - -95.64 dBc
     - at most -70
     - met
   * - thd_fast_mismatch
     - ff_cold sample 4
     - -87.29 dBc
     - at most -70
     - met
   * - thd_fast_mismatch
     - ff_hot sample 5
     - -90.9 dBc
     - at most -70
     - met
   * - thd_mismatch
     - ff_cold sample 4
     - -86.78 dBc
     - at most -70
     - met
   * - thd_mismatch
     - ff_hot sample 5
     - -91.8 dBc
     - at most -70
     - met
