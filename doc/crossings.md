# Crossings

Written by `make crossings` (`ramvsum/crossings.py`), which runs each block bench, `states` and `stability`
once with `signoff sim` at the crossings that the specification's ranges allow beyond the locked corners, on
commit 5ddd894 with uncommitted changes: the block benches on the schematic leaves, the whole-circuit benches on the extracted
core. Figures are as the benches printed them; the row lines are signoff's.

| crossing | devices, supply, temperature, passives |
|---|---|
| ff_hot_lowrc | ff devices, 1.71 V, 85 C, res low, cap low |
| ff_hot_highrc | ff devices, 1.71 V, 85 C, res high, cap high |
| ss_cold_lowrc | ss devices, 1.71 V, -40 C, res low, cap low |

## frontend

| figure | ff_hot_lowrc | ff_hot_highrc | ss_cold_lowrc |
|---|---|---|---|
| iq_angle_deg | 90.002 | 90.001 | 90.002 |
| iq_angle_move_deg | 1.7108 | 2.6406 | 1.2186 |
| gate_ratio_db | -1.0384 | 3.6241 | -1.5627 |
| gate_i_db | -2.5221 | -5.0857 | -2.2204 |
| gate_q_db | -3.5605 | -1.4615 | -3.7831 |
| s11_max_db | -14.365 | -14.121 | -15.411 |
| s21_i_db | 1.2738 | 0.56013 | 2.0463 |
| s21_q_db | 0.19764 | 4.1621 | 0.47458 |
| s21_mid_db | -4.8964 | -4.1753 | -4.9712 |
| s21_both_db | 2.8689 | 4.2675 | 3.8714 |
| iq_span_deg | 89.696 | 89.692 | 89.846 |
| isolation_i_db | 47.143 | 53.28 | 56.267 |
| isolation_q_db | 46.067 | 56.882 | 54.695 |
| vga_off_i_db | 49.417 | 58.02 | 58.299 |
| vga_off_q_db | 50.128 | 58.84 | 59.075 |
| cs_current_ma | 6.0767 | 6.3624 | 4.5819 |
| cs_margin_v | 0.42877 | 0.32618 | 0.39936 |
| steer_margin_v | 0.34332 | 0.14291 | 0.61109 |
| sum_min_v | 1.1015 | 0.83647 | 1.2608 |
| s21_24_db | 0.025811 | 1.9464 | 1.2584 |
| nf_24_db | 13.029 | 12.101 | 10.958 |

## output

| figure | ff_hot_lowrc | ff_hot_highrc | ss_cold_lowrc |
|---|---|---|---|
| sum_pp | 0.48052 | 0.51067 | 0.48303 |
| out_pp | 0.32779 | 0.33351 | 0.35903 |
| buffer_gain_db | -3.1831 | -3.3943 | -2.4223 |
| transimpedance_ohm | 32.003 | 36.45 | 33.217 |
| sum_impedance_ohm | 45.059 | 52.511 | 43.273 |
| summer_pole_db | -0.95652 | -2.0843 | -0.83504 |
| sum_v_w0 | 1.7096 | 1.7099 | 1.7099 |
| sum_v_w31 | 1.1013 | 0.83675 | 1.2605 |
| sum_move_v | 0.60831 | 0.87313 | 0.4494 |
| steer_sat_margin_v | 0.33286 | 0.13203 | 0.60279 |
| cs_sat_margin_v | 0.45553 | 0.37062 | 0.44453 |
| die_supply_z_ohm | 1.689 | 1.3059 | 1.6892 |
| sum_re_min_ohm | 5.3276 | 6.4692 | 4.7111 |
| out_re_min_ohm | 7.4852 | 7.9051 | 6.0796 |
| buffer_current_ma | 7.5172 | 6.7641 | 7.5722 |
| steered_current_ma | 6.0471 | 6.5401 | 4.7168 |
| sum_swing_v | 0.24026 | 0.25533 | 0.24152 |
| load_peak_ma | 3.2779 | 3.3351 | 3.5903 |
| buffer_compression_db | 0.13919 | 0.30629 | 0.15466 |
| supply_current_ma | 24.01 | 25.664 | 20.258 |
| supply_power_mw | 41.057 | 43.886 | 34.64 |

## dac5

| figure | ff_hot_lowrc | ff_hot_highrc | ss_cold_lowrc |
|---|---|---|---|
| s21_w31_db | 8.4364 | 10.503 | 8.9318 |
| s21_w0_db | -41.246 | -47.986 | -49.66 |
| isolation_db | 49.683 | 58.489 | 58.591 |
| steer_w31_pct | 98.352 | 99.725 | 99.679 |
| steer_w0_pct | 0.04265 | 0.0015989 | 0.0013692 |
| dac_supply_ua | 370.37 | 369.93 | 365.15 |
| spsn_w0_v | -0.49255 | -0.65421 | -0.45527 |
| spsn_w31_v | 0.32892 | 0.43771 | 0.30233 |
| cm_min_v | 1.3806 | 1.2717 | 1.4055 |
| cs_headroom_v | 0.3965 | 0.29273 | 0.36763 |
| steer_sat_margin_v | 0.63125 | 0.55264 | 0.82796 |
| s21_nonmonotonic_steps | 0 | 0 | 0 |
| phase_step_deg | -45.915 | -47.449 | -45.998 |
| settle_up_ns | 56.313 | 60.991 | 57.813 |
| settle_down_ns | 8.1776 | 9.2124 | 6.8428 |
| settle_ns | 56.313 | 60.991 | 57.813 |
| carrier_drift_deg | 0.3261 | 0.19271 | 0.41274 |
| settle_up_warm_ns | 13.881 | 23.886 | 12.942 |
| settle_down_warm_ns | 7.7189 | 10.928 | 7.0711 |
| settle_warm_ns | 13.881 | 23.886 | 12.942 |
| late_drift_up_deg | -0.027436 | 0.028256 | -0.016942 |
| late_drift_down_deg | 0.023966 | 0.024473 | 0.018176 |

## bias

| figure | ff_hot_lowrc | ff_hot_highrc | ss_cold_lowrc |
|---|---|---|---|
| vga_i_ma | 6.0767 | 6.3624 | 4.5819 |
| vga_q_ma | 6.0767 | 6.3624 | 4.5819 |
| buffer_ma | 9.0276 | 9.35 | 8.7425 |
| iunit_i_ua | 10.144 | 10.144 | 9.7632 |
| iunit_q_ua | 10.144 | 10.144 | 9.7632 |
| bias_supply_ua | 269.8 | 280.5 | 229.93 |
| vbg_v | 0.81369 | 0.82583 | 0.89412 |
| vbuf_v | 0.86906 | 0.87608 | 0.96865 |
| sum_v | 1.5265 | 1.4969 | 1.5875 |
| vga_tail_v | 0.56114 | 0.46458 | 0.48974 |
| buffer_src_v | 0.88839 | 0.85847 | 0.78299 |
| vbg_z_ohm | 19.039 | 15.087 | 19.038 |

## states

| figure | ff_hot_lowrc | ff_hot_highrc | ss_cold_lowrc |
|---|---|---|---|
| phase_rms_deg | 0.6714 | 0.6799 | 0.7835 |
| amp_rms_db | 0.1123 | 0.1153 | 0.1227 |
| gain_min_db | -1.1975 | -1.421 | -0.1626 |
| s11_max_db | -20.43 | -19.37 | -22.882 |
| nf_db | 13.927 | 14.107 | 12.028 |
| iq_span_deg | 89.991 | 90.255 | 90.257 |
| mid_offset_deg | 0.23 | -1.115 | -0.241 |
| iso_i_db | 37.47 | 38.01 | 37.3 |
| iso_q_db | 37.47 | 42.54 | 36.83 |
| iso_min_db | 37.47 | 38.01 | 36.83 |
| model_err_deg | 0.123 | 0.1921 | 0.1236 |
| model_table_err_deg | 0.1282 | 0.2109 | 0.1164 |
| model_table_model_phase_rms_deg | 0.5188 | 0.6472 | 0.6934 |
| model_table_model_amp_rms_db | 0.0724 | 0.0923 | 0.093 |
| model_table_model_gain_min_db | -0.4638 | -1.2198 | -0.3678 |
| model_table_circuit_phase_rms_deg | 0.5492 | 0.6132 | 0.7079 |
| model_table_circuit_amp_rms_db | 0.0766 | 0.1014 | 0.0971 |
| model_table_circuit_gain_min_db | -0.4562 | -1.1743 | -0.3824 |
| mos_devices | 55 | 55 | 55 |
| core_wiring_ff | 7932.6 | 7932.6 | 7932.6 |

## stability

| figure | ff_hot_lowrc | ff_hot_highrc | ss_cold_lowrc |
|---|---|---|---|
| sum_re_min_ohm | 2.6982 | 3.9409 | 1.7075 |
| out_re_min_ohm | 7.3021 | 7.4298 | 5.6783 |
| sum_move_v | 0.62136 | 0.8918 | 0.45901 |

## Rows

- row phase_rms, met on the schematic: 0.6714 deg (at most 3) at ff_hot_lowrc
- row amp_rms, met on the schematic: 0.1123 dB (at most 0.5) at ff_hot_lowrc
- row gain, met on the schematic: -1.1975 dB (at least -8) at ff_hot_lowrc
- row s11, met on the schematic: -20.4297 dB (at most -8) at ff_hot_lowrc
- row nf, met on the schematic: 13.9273 dB (at most 16) at ff_hot_lowrc
- row phase_rms_stretch, met on the schematic: 0.6714 deg (at most 1.5) at ff_hot_lowrc
- row amp_rms_stretch, met on the schematic: 0.1123 dB (at most 0.2) at ff_hot_lowrc
- row model_agreement, met on the schematic: 0.123 deg (at most 1.5) at ff_hot_lowrc
- row iq_span, met on the schematic: 89.991 deg (at least 89) at ff_hot_lowrc
- row word0_isolation, met on the schematic: 37.47 dB (at least 33) at ff_hot_lowrc
- row stability, met on the schematic: 7.30208 ohm (at least 0) at ff_hot_lowrc
- row stability_sum, met on the schematic: 2.69819 ohm (at least 0) at ff_hot_lowrc
- row phase_rms, met on the schematic: 0.6799 deg (at most 3) at ff_hot_highrc
- row amp_rms, met on the schematic: 0.1153 dB (at most 0.5) at ff_hot_highrc
- row gain, met on the schematic: -1.421 dB (at least -8) at ff_hot_highrc
- row s11, met on the schematic: -19.3699 dB (at most -8) at ff_hot_highrc
- row nf, met on the schematic: 14.1075 dB (at most 16) at ff_hot_highrc
- row phase_rms_stretch, met on the schematic: 0.6799 deg (at most 1.5) at ff_hot_highrc
- row amp_rms_stretch, met on the schematic: 0.1153 dB (at most 0.2) at ff_hot_highrc
- row model_agreement, met on the schematic: 0.1921 deg (at most 1.5) at ff_hot_highrc
- row iq_span, met on the schematic: 90.255 deg (at least 89) at ff_hot_highrc
- row word0_isolation, met on the schematic: 38.01 dB (at least 33) at ff_hot_highrc
- row stability, met on the schematic: 7.42983 ohm (at least 0) at ff_hot_highrc
- row stability_sum, met on the schematic: 3.94092 ohm (at least 0) at ff_hot_highrc
- row phase_rms, met on the schematic: 0.7835 deg (at most 3) at ss_cold_lowrc
- row amp_rms, met on the schematic: 0.1227 dB (at most 0.5) at ss_cold_lowrc
- row gain, met on the schematic: -0.1626 dB (at least -8) at ss_cold_lowrc
- row s11, met on the schematic: -22.8822 dB (at most -8) at ss_cold_lowrc
- row nf, met on the schematic: 12.0285 dB (at most 16) at ss_cold_lowrc
- row phase_rms_stretch, met on the schematic: 0.7835 deg (at most 1.5) at ss_cold_lowrc
- row amp_rms_stretch, met on the schematic: 0.1227 dB (at most 0.2) at ss_cold_lowrc
- row model_agreement, met on the schematic: 0.1236 deg (at most 1.5) at ss_cold_lowrc
- row iq_span, met on the schematic: 90.257 deg (at least 89) at ss_cold_lowrc
- row word0_isolation, met on the schematic: 36.83 dB (at least 33) at ss_cold_lowrc
- row stability, met on the schematic: 5.67828 ohm (at least 0) at ss_cold_lowrc
- row stability_sum, met on the schematic: 1.70746 ohm (at least 0) at ss_cold_lowrc
