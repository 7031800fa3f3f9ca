# Crossings

Written by `make crossings` (`ramvsum/crossings.py`), which runs each block bench, `states` and `stability`
once with `signoff sim` at the crossings that the specification's ranges allow beyond the locked corners, on
commit b9c7303: the block benches on the schematic leaves, the whole-circuit benches on the extracted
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
| iq_angle_move_deg | 1.8659 | 4.7265 | 1.2973 |
| gate_ratio_db | -1.0384 | 3.6241 | -1.5627 |
| gate_i_db | -2.5324 | -5.0979 | -2.2273 |
| gate_q_db | -3.5708 | -1.4738 | -3.79 |
| s11_max_db | -14.365 | -14.116 | -15.413 |
| s21_i_db | 1.4296 | 0.79833 | 2.2476 |
| s21_q_db | 0.35246 | 4.3997 | 0.6758 |
| s21_mid_db | -4.6298 | -3.7615 | -4.692 |
| s21_both_db | 2.8834 | 3.0487 | 4.0336 |
| iq_span_deg | 89.681 | 89.659 | 89.838 |
| isolation_i_db | 46.734 | 52.915 | 55.882 |
| isolation_q_db | 45.657 | 56.516 | 54.31 |
| vga_off_i_db | 49.012 | 57.667 | 57.917 |
| vga_off_q_db | 49.723 | 58.487 | 58.694 |
| cs_current_ma | 6.3422 | 6.7486 | 4.7809 |
| cs_margin_v | 0.49678 | 0.41603 | 0.46155 |
| steer_margin_v | 0.25342 | 0.021592 | 0.53001 |
| sum_min_v | 1.0801 | 0.79916 | 1.2433 |
| s21_24_db | 0.042301 | 1.8456 | 1.3401 |
| nf_24_db | 12.996 | 12.074 | 10.916 |

## output

| figure | ff_hot_lowrc | ff_hot_highrc | ss_cold_lowrc |
|---|---|---|---|
| sum_pp | 0.47211 | 0.45088 | 0.4829 |
| out_pp | 0.3221 | 0.29499 | 0.35832 |
| buffer_gain_db | -3.1973 | -3.5034 | -2.4313 |
| transimpedance_ohm | 32.003 | 31.104 | 33.217 |
| sum_impedance_ohm | 45.059 | 46.561 | 43.273 |
| summer_pole_db | -0.9561 | -2.0842 | -0.83501 |
| sum_v_w0 | 1.7096 | 1.7099 | 1.7099 |
| sum_v_w31 | 1.0799 | 0.79934 | 1.243 |
| sum_move_v | 0.62966 | 0.91054 | 0.46687 |
| steer_sat_margin_v | 0.24261 | 0.010062 | 0.52143 |
| cs_sat_margin_v | 0.51838 | 0.44257 | 0.50402 |
| die_supply_z_ohm | 1.6904 | 1.3062 | 1.6909 |
| sum_re_min_ohm | 5.3215 | 6.2104 | 4.7069 |
| out_re_min_ohm | 7.4857 | 7.9045 | 6.0798 |
| buffer_current_ma | 7.4377 | 6.5623 | 7.5063 |
| steered_current_ma | 6.2595 | 6.8204 | 4.9001 |
| sum_swing_v | 0.23605 | 0.22544 | 0.24145 |
| load_peak_ma | 3.221 | 2.9499 | 3.5832 |
| buffer_compression_db | 0.12382 | 0.18157 | 0.16047 |
| supply_current_ma | 24.522 | 26.394 | 20.645 |
| supply_power_mw | 41.932 | 45.133 | 35.303 |

## dac5

| figure | ff_hot_lowrc | ff_hot_highrc | ss_cold_lowrc |
|---|---|---|---|
| s21_w31_db | 8.5994 | 10.752 | 9.1392 |
| s21_w0_db | -40.675 | -47.376 | -49.069 |
| isolation_db | 49.275 | 58.128 | 58.209 |
| steer_w31_pct | 98.161 | 99.668 | 99.627 |
| steer_w0_pct | 0.04534 | 0.0016815 | 0.0015159 |
| dac_supply_ua | 370.7 | 370.4 | 365.45 |
| spsn_w0_v | -0.49306 | -0.65534 | -0.45568 |
| spsn_w31_v | 0.32887 | 0.43769 | 0.30218 |
| cm_min_v | 1.4627 | 1.3809 | 1.4814 |
| cs_headroom_v | 0.46437 | 0.38223 | 0.42983 |
| steer_sat_margin_v | 0.54947 | 0.43766 | 0.75475 |
| s21_nonmonotonic_steps | 0 | 0 | 0 |
| phase_step_deg | -45.927 | -48.646 | -46.064 |
| settle_up_ns | 55.678 | 57.956 | 57.178 |
| settle_down_ns | 8.5907 | 9.2428 | 6.8646 |
| settle_ns | 55.678 | 57.956 | 57.178 |

## bias

| figure | ff_hot_lowrc | ff_hot_highrc | ss_cold_lowrc |
|---|---|---|---|
| vga_i_ma | 6.3423 | 6.7486 | 4.7809 |
| vga_q_ma | 6.3423 | 6.7486 | 4.7809 |
| buffer_ma | 8.9989 | 9.2999 | 8.7222 |
| iunit_i_ua | 10.144 | 10.144 | 9.7632 |
| iunit_q_ua | 10.144 | 10.144 | 9.7632 |
| bias_supply_ua | 269.8 | 280.5 | 229.93 |
| vbg_v | 0.81369 | 0.82583 | 0.89412 |
| vbuf_v | 0.86906 | 0.87608 | 0.96865 |
| sum_v | 1.5182 | 1.4829 | 1.5817 |
| vga_tail_v | 0.62897 | 0.55418 | 0.55188 |
| buffer_src_v | 0.88118 | 0.84633 | 0.77758 |
| vbg_z_ohm | 19.039 | 15.087 | 19.038 |

## states

| figure | ff_hot_lowrc | ff_hot_highrc | ss_cold_lowrc |
|---|---|---|---|
| phase_rms_deg | 0.5816 | 0.5681 | 0.895 |
| amp_rms_db | 0.0983 | 0.1183 | 0.1118 |
| gain_min_db | -1.0388 | -1.3118 | -0.2149 |
| s11_max_db | -20.429 | -19.371 | -22.874 |
| nf_db | 13.889 | 14.007 | 11.979 |
| iq_span_deg | 89.968 | 90.21 | 90.241 |
| mid_offset_deg | 0.372 | -0.945 | -0.164 |
| iso_i_db | 37.52 | 38.21 | 37.46 |
| iso_q_db | 37.52 | 42.73 | 37 |
| iso_min_db | 37.52 | 38.21 | 37 |
| mos_devices | 55 | 55 | 55 |
| core_wiring_ff | 7932.6 | 7932.6 | 7932.6 |

## stability

| figure | ff_hot_lowrc | ff_hot_highrc | ss_cold_lowrc |
|---|---|---|---|
| sum_re_min_ohm | 2.6454 | 2.9197 | 1.6112 |
| out_re_min_ohm | 7.2734 | 6.9607 | 5.6646 |
| sum_move_v | 0.64338 | 0.92896 | 0.47706 |

## Rows

- row phase_rms, met on the schematic: 0.5816 deg (at most 3) at ff_hot_lowrc
- row amp_rms, met on the schematic: 0.0983 dB (at most 0.5) at ff_hot_lowrc
- row gain, met on the schematic: -1.0388 dB (at least -8) at ff_hot_lowrc
- row s11, met on the schematic: -20.4292 dB (at most -8) at ff_hot_lowrc
- row nf, met on the schematic: 13.8888 dB (at most 16) at ff_hot_lowrc
- row phase_rms_stretch, met on the schematic: 0.5816 deg (at most 1.5) at ff_hot_lowrc
- row amp_rms_stretch, met on the schematic: 0.0983 dB (at most 0.2) at ff_hot_lowrc
- row model_agreement, not measured: 1 of 1 runs gave no value: at ff_hot_lowrc, no line 'model_err_deg = number' was printed (only: phase_rms_deg, amp_rms_db, gain_min_db, s11_max_db, nf_db, iq_span_deg, mid_offset_deg, iso_i_db and 4 more); see build/crossings/ff_hot_lowrc/ramvsum/spec/states/ff_hot_lowrc/command.log
- row iq_span, met on the schematic: 89.968 deg (at least 89) at ff_hot_lowrc
- row word0_isolation, met on the schematic: 37.52 dB (at least 33) at ff_hot_lowrc
- row stability, met on the schematic: 7.27339 ohm (at least 0) at ff_hot_lowrc
- row stability_sum, met on the schematic: 2.64542 ohm (at least 0) at ff_hot_lowrc
- row phase_rms, met on the schematic: 0.5681 deg (at most 3) at ff_hot_highrc
- row amp_rms, met on the schematic: 0.1183 dB (at most 0.5) at ff_hot_highrc
- row gain, met on the schematic: -1.3118 dB (at least -8) at ff_hot_highrc
- row s11, met on the schematic: -19.3707 dB (at most -8) at ff_hot_highrc
- row nf, met on the schematic: 14.0073 dB (at most 16) at ff_hot_highrc
- row phase_rms_stretch, met on the schematic: 0.5681 deg (at most 1.5) at ff_hot_highrc
- row amp_rms_stretch, met on the schematic: 0.1183 dB (at most 0.2) at ff_hot_highrc
- row model_agreement, not measured: 1 of 1 runs gave no value: at ff_hot_highrc, no line 'model_err_deg = number' was printed (only: phase_rms_deg, amp_rms_db, gain_min_db, s11_max_db, nf_db, iq_span_deg, mid_offset_deg, iso_i_db and 4 more); see build/crossings/ff_hot_highrc/ramvsum/spec/states/ff_hot_highrc/command.log
- row iq_span, met on the schematic: 90.21 deg (at least 89) at ff_hot_highrc
- row word0_isolation, met on the schematic: 38.21 dB (at least 33) at ff_hot_highrc
- row stability, met on the schematic: 6.96065 ohm (at least 0) at ff_hot_highrc
- row stability_sum, met on the schematic: 2.91974 ohm (at least 0) at ff_hot_highrc
- row phase_rms, met on the schematic: 0.895 deg (at most 3) at ss_cold_lowrc
- row amp_rms, met on the schematic: 0.1118 dB (at most 0.5) at ss_cold_lowrc
- row gain, met on the schematic: -0.2149 dB (at least -8) at ss_cold_lowrc
- row s11, met on the schematic: -22.8744 dB (at most -8) at ss_cold_lowrc
- row nf, met on the schematic: 11.9791 dB (at most 16) at ss_cold_lowrc
- row phase_rms_stretch, met on the schematic: 0.895 deg (at most 1.5) at ss_cold_lowrc
- row amp_rms_stretch, met on the schematic: 0.1118 dB (at most 0.2) at ss_cold_lowrc
- row model_agreement, not measured: 1 of 1 runs gave no value: at ss_cold_lowrc, no line 'model_err_deg = number' was printed (only: phase_rms_deg, amp_rms_db, gain_min_db, s11_max_db, nf_db, iq_span_deg, mid_offset_deg, iso_i_db and 4 more); see build/crossings/ss_cold_lowrc/ramvsum/spec/states/ss_cold_lowrc/command.log
- row iq_span, met on the schematic: 90.241 deg (at least 89) at ss_cold_lowrc
- row word0_isolation, met on the schematic: 37 dB (at least 33) at ss_cold_lowrc
- row stability, met on the schematic: 5.66462 ohm (at least 0) at ss_cold_lowrc
- row stability_sum, met on the schematic: 1.61116 ohm (at least 0) at ss_cold_lowrc
