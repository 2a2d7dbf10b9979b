| Row | Figure | Value | Unit | Limit | Run |
|---|---|---|---|---|---|
| f0_trim | ac.f0_error_pct | -1.091 | % | at least -5, at most 5 | `signoff sim ... ac --corner tt`, schematic |
| trim_code | ac.trim_code | 7 |  | at least 0, at most 15 (stretch) | `signoff sim ... ac --corner tt`, schematic |
| trim_span | ac.span_ratio | 1.916 |  | at least 1.5 | `signoff sim ... ac --corner tt`, schematic |
| ripple_ap1 | ac.ripple_ap1_db | -0.1205 | dB | at least -0.5, at most 0.5 | `signoff sim ... ac --corner tt`, schematic |
| ripple_ap2 | ac.ripple_ap2_db | -0.2025 | dB | at least -0.5, at most 0.5 | `signoff sim ... ac --corner tt`, schematic |
| split | ac.split_dev_deg | -0.3489 | deg | at least -3, at most 3 | `signoff sim ... ac --corner tt`, schematic |
| mismatch | match.mismatch_db | -0.0564 | dB | at least -0.3, at most 0.3 | `signoff sim ... match --corner tt`, schematic |
| mismatch | match.mismatch_db | 0.06521 | dB | at least -0.3, at most 0.3 | `signoff sim ... match --corner tt`, schematic |
| active_power | power.active_mw | 1.673 | mW | at most 2.2 | `signoff sim ... power --corner tt`, schematic |
| pd_current | pd.idle_ua | 0.001682 | uA | at least 0, at most 1 | `signoff sim ... pd --corner tt`, schematic |
| wake | wake.settle_us | 2.386 | us | at least 0, at most 3 | `signoff sim ... wake --corner tt`, schematic |
| ready_after_settle | wake.ready_margin_us | 0.2107 | us | at least 0 | `signoff sim ... wake --corner tt`, schematic |
| function_tt | tran.phase_ap2_deg | -90.32 | deg | at least -95, at most -85 | `signoff sim ... tran --corner tt`, schematic |
| function_split | tran.split_dev_deg | -1.125 | deg | at least -3, at most 3 | `signoff sim ... tran --corner tt`, schematic |
| function_gain | tran.gain_dev_db | -0.8638 | dB | at least -1, at most 1 | `signoff sim ... tran --corner tt`, schematic |
| thd_ap1 | tran.thd_ap1_db | -38.39 | dB | at most -40 (stretch) | `signoff sim ... tran --corner tt`, schematic |
| thd_ap2 | tran.thd_ap2_db | -31.54 | dB | at most -40 (stretch) | `signoff sim ... tran --corner tt`, schematic |
| noise_ap1 | noise.ap1_pa_rthz | 90.42 | pA/rtHz | at most 8 (stretch) | `signoff sim ... noise --corner tt`, schematic |
| noise_ap2 | noise.ap2_pa_rthz | 89.22 | pA/rtHz | at most 8 (stretch) | `signoff sim ... noise --corner tt`, schematic |
| stability_cf1 | stab.pm_cf1_deg | 64.67 | deg | at least 45 | `signoff sim ... stab --corner tt`, schematic |
| stability_cf2 | stab.pm_cf2_deg | 72.86 | deg | at least 45 | `signoff sim ... stab --corner tt`, schematic |
| startup | startup.settle_us | 1.635 | us | at least 0, at most 5 | `signoff sim ... startup --corner tt`, schematic |
| model_f0 | model.f0_agree_pct | not measured | % | at least -2, at most 2 | no bench yet |
| model_yield | model.mismatch_yield_pct | not measured | % | at least 99.73 (stretch) | no bench yet |
| seq_bench | seq.failures | not measured |  | at most 0 | no bench yet |
| seq_reset | seq.unknown_outputs | not measured |  | at most 0 | no bench yet |
| seq_setup | flow.setup_slack_ns | not measured | ns | at least 0 | no bench yet |
| seq_hold | flow.hold_slack_ns | not measured | ns | at least 0 | no bench yet |
| seq_route | flow.route_violations | not measured |  | at most 0 | no bench yet |
