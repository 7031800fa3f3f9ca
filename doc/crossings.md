# Crossings

Written by `make crossings` (`ramvsum/crossings.py`), which runs each block bench and `states` once with
`signoff sim` at the crossings that the specification's ranges allow beyond the locked corners, on the
schematic of commit 2ccae15. Figures are as the benches printed them; the row lines are signoff's.

| crossing | devices, supply, temperature, passives |
|---|---|
| ff_hot_lowrc | ff devices, 1.71 V, 85 C, res low, cap low |
| ff_hot_highrc | ff devices, 1.71 V, 85 C, res high, cap high |
| ss_cold_lowrc | ss devices, 1.71 V, -40 C, res low, cap low |

## frontend

| figure | ff_hot_lowrc | ff_hot_highrc | ss_cold_lowrc |
|---|---|---|---|
| iq_angle_deg | 90.001 | 90.001 | 90.002 |
| iq_angle_move_deg | 1.7014 | 4.1279 | 1.1964 |
| gate_ratio_db | -1.0384 | 3.6241 | -1.5627 |
| gate_i_db | -4.1091 | -6.4473 | -3.8101 |
| gate_q_db | -5.1475 | -2.8231 | -5.3728 |
| s11_max_db | -15.216 | -13.621 | -16.114 |
| s21_i_db | -0.072862 | -0.33092 | 0.73458 |
| s21_q_db | -1.1603 | 3.2624 | -0.84657 |
| s21_mid_db | -6.1591 | -4.9093 | -6.2287 |
| s21_both_db | 1.3827 | 1.9098 | 2.5216 |
| iq_span_deg | 89.736 | 89.769 | 89.879 |
| isolation_i_db | 46.739 | 52.907 | 55.888 |
| isolation_q_db | 45.652 | 56.501 | 54.306 |
| vga_off_i_db | 48.924 | 57.475 | 57.836 |
| vga_off_q_db | 49.856 | 58.571 | 58.831 |
| cs_current_ma | 6.3422 | 6.7486 | 4.7809 |
| cs_margin_v | 0.49678 | 0.41603 | 0.46155 |
| steer_margin_v | 0.25342 | 0.021592 | 0.53001 |
| sum_min_v | 1.0801 | 0.79916 | 1.2433 |
| s21_24_db | -1.4841 | 0.68498 | -0.1915 |
| nf_24_db | 13.93 | 12.8 | 11.779 |

## output

| figure | ff_hot_lowrc | ff_hot_highrc | ss_cold_lowrc |
|---|---|---|---|
| sum_pp | 0.47602 | 0.46144 | 0.48666 |
| out_pp | 0.32278 | 0.29987 | 0.35896 |
| buffer_gain_db | -3.2299 | -3.5496 | -2.4508 |
| transimpedance_ohm | 32.075 | 31.69 | 33.289 |
| sum_impedance_ohm | 45.305 | 47.69 | 43.45 |
| summer_pole_db | -0.90875 | -1.8393 | -0.79951 |
| sum_v_w0 | 1.7096 | 1.7099 | 1.7099 |
| sum_v_w31 | 1.0799 | 0.79934 | 1.243 |
| sum_move_v | 0.62966 | 0.91054 | 0.46687 |
| steer_sat_margin_v | 0.24261 | 0.010062 | 0.52143 |
| cs_sat_margin_v | 0.51838 | 0.44257 | 0.50402 |
| die_supply_z_ohm | 1.6914 | 1.3064 | 1.692 |
| sum_re_min_ohm | 2.3474 | 4.0733 | 1.8727 |
| out_re_min_ohm | 5.0569 | 4.5914 | 3.8228 |
| buffer_current_ma | 7.4377 | 6.5623 | 7.5063 |
| steered_current_ma | 6.2595 | 6.8204 | 4.9001 |
| sum_swing_v | 0.23801 | 0.23072 | 0.24333 |
| load_peak_ma | 3.2278 | 2.9987 | 3.5896 |
| buffer_compression_db | 0.1444 | 0.19401 | 0.19276 |
| supply_current_ma | 24.522 | 26.394 | 20.645 |
| supply_power_mw | 41.932 | 45.133 | 35.303 |

## dac5

| figure | ff_hot_lowrc | ff_hot_highrc | ss_cold_lowrc |
|---|---|---|---|
| s21_w31_db | 8.3468 | 10.631 | 8.8882 |
| s21_w0_db | -40.913 | -47.465 | -49.309 |
| isolation_db | 49.26 | 58.096 | 58.197 |
| steer_w31_pct | 98.161 | 99.668 | 99.627 |
| steer_w0_pct | 0.04534 | 0.0016815 | 0.0015159 |
| dac_supply_ua | 370.7 | 370.4 | 365.45 |
| spsn_w0_v | -0.49306 | -0.65534 | -0.45568 |
| spsn_w31_v | 0.32887 | 0.43769 | 0.30218 |
| cm_min_v | 1.4627 | 1.3809 | 1.4814 |
| cs_headroom_v | 0.46437 | 0.38223 | 0.42983 |
| steer_sat_margin_v | 0.54947 | 0.43766 | 0.75475 |
| s21_nonmonotonic_steps | 0 | 0 | 0 |
| phase_step_deg | -46.042 | -48.739 | -46.134 |
| settle_up_ns | 56.421 | 59.721 | 57.647 |
| settle_down_ns | 8.182 | 10.125 | 7.0428 |
| settle_ns | 56.421 | 59.721 | 57.647 |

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
| phase_rms_deg | 0.6979 | 0.6768 | 0.7657 |
| amp_rms_db | 0.1047 | 0.1523 | 0.0819 |
| gain_min_db | -1.8126 | -1.4946 | -0.4183 |
| s11_max_db | -16.206 | -14.359 | -17.221 |
| nf_db | 14.42 | 14.23 | 12.271 |
| iq_span_deg | 90.113 | 90.107 | 90.386 |
| mid_offset_deg | 0.675 | -0.525 | -0.033 |
| iso_i_db | 37.42 | 38.56 | 37.56 |
| iso_q_db | 36.9 | 42.67 | 36.58 |
| iso_min_db | 36.9 | 38.56 | 36.58 |

## Rows

- row phase_rms, met on the schematic: 0.6979 deg (at most 3) at ff_hot_lowrc
- row amp_rms, met on the schematic: 0.1047 dB (at most 0.5) at ff_hot_lowrc
- row gain, met on the schematic: -1.8126 dB (at least -8) at ff_hot_lowrc
- row s11, met on the schematic: -16.2065 dB (at most -8) at ff_hot_lowrc
- row nf, met on the schematic: 14.4203 dB (at most 16) at ff_hot_lowrc
- row phase_rms_stretch, met on the schematic: 0.6979 deg (at most 1.5) at ff_hot_lowrc
- row amp_rms_stretch, met on the schematic: 0.1047 dB (at most 0.2) at ff_hot_lowrc
- row model_agreement, not measured: 1 of 1 runs gave no value: at ff_hot_lowrc, no line 'model_err_deg = number' was printed (only: phase_rms_deg, amp_rms_db, gain_min_db, s11_max_db, nf_db, iq_span_deg, mid_offset_deg, iso_i_db and 2 more); see build/crossings/ff_hot_lowrc/spec/states/ff_hot_lowrc/command.log
- row iq_span, met on the schematic: 90.113 deg (at least 89) at ff_hot_lowrc
- row word0_isolation, met on the schematic: 36.9 dB (at least 33) at ff_hot_lowrc
- row phase_rms, met on the schematic: 0.6768 deg (at most 3) at ff_hot_highrc
- row amp_rms, met on the schematic: 0.1523 dB (at most 0.5) at ff_hot_highrc
- row gain, met on the schematic: -1.4946 dB (at least -8) at ff_hot_highrc
- row s11, met on the schematic: -14.3591 dB (at most -8) at ff_hot_highrc
- row nf, met on the schematic: 14.2301 dB (at most 16) at ff_hot_highrc
- row phase_rms_stretch, met on the schematic: 0.6768 deg (at most 1.5) at ff_hot_highrc
- row amp_rms_stretch, met on the schematic: 0.1523 dB (at most 0.2) at ff_hot_highrc
- row model_agreement, not measured: 1 of 1 runs gave no value: at ff_hot_highrc, no line 'model_err_deg = number' was printed (only: phase_rms_deg, amp_rms_db, gain_min_db, s11_max_db, nf_db, iq_span_deg, mid_offset_deg, iso_i_db and 2 more); see build/crossings/ff_hot_highrc/spec/states/ff_hot_highrc/command.log
- row iq_span, met on the schematic: 90.107 deg (at least 89) at ff_hot_highrc
- row word0_isolation, met on the schematic: 38.56 dB (at least 33) at ff_hot_highrc
- row phase_rms, met on the schematic: 0.7657 deg (at most 3) at ss_cold_lowrc
- row amp_rms, met on the schematic: 0.0819 dB (at most 0.5) at ss_cold_lowrc
- row gain, met on the schematic: -0.4183 dB (at least -8) at ss_cold_lowrc
- row s11, met on the schematic: -17.221 dB (at most -8) at ss_cold_lowrc
- row nf, met on the schematic: 12.2713 dB (at most 16) at ss_cold_lowrc
- row phase_rms_stretch, met on the schematic: 0.7657 deg (at most 1.5) at ss_cold_lowrc
- row amp_rms_stretch, met on the schematic: 0.0819 dB (at most 0.2) at ss_cold_lowrc
- row model_agreement, not measured: 1 of 1 runs gave no value: at ss_cold_lowrc, no line 'model_err_deg = number' was printed (only: phase_rms_deg, amp_rms_db, gain_min_db, s11_max_db, nf_db, iq_span_deg, mid_offset_deg, iso_i_db and 2 more); see build/crossings/ss_cold_lowrc/spec/states/ss_cold_lowrc/command.log
- row iq_span, met on the schematic: 90.386 deg (at least 89) at ss_cold_lowrc
- row word0_isolation, met on the schematic: 36.58 dB (at least 33) at ss_cold_lowrc
