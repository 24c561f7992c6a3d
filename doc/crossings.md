# Corner crossings

This file is written by `bench/crossings.py` (`make crossings`); do not edit it.
It was written on 2026-12-22 22:02 UTC from runs of the schematic netlists with estimated wire loads.

Each block's shortest bench runs at the crossings that the specification's
ranges allow besides the four CI corners: slow and cold with the passives
low (ss_cold_rc_low: ss, 1.7 V, -20 C, res and cap low), fast and hot at the
low supply (ff_hot_1v7: ff, 1.7 V, 85 C, typical passives), and fast and
cold at the high supply with the passives high (ff_cold_rc_high: ff, 1.9 V,
-20 C, res and cap high). A row's limit and verdict are signoff's; a figure
without a row is held to the plan's target where it has one, marked (plan).
The configuration is build/crossings/crossings.toml, the sign-off
configuration with the three crossings added as corners.

## bias: startup

| corner | figure | value | unit | limit | status | command |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | startup | 11.069 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/startup.ss_cold_rc_low` |
| ss_cold_rc_low | vref_v | 1.205 |  | 1 to 1.2 | missed (plan) | `signoff sim build/crossings/crossings.toml startup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/startup.ss_cold_rc_low` |
| ff_hot_1v7 | startup | 10.642 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/startup.ff_hot_1v7` |
| ff_hot_1v7 | vref_v | 1.02 |  | 1 to 1.2 | met (plan) | `signoff sim build/crossings/crossings.toml startup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/startup.ff_hot_1v7` |
| ff_cold_rc_high | startup | 6.9133 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/startup.ff_cold_rc_high` |
| ff_cold_rc_high | vref_v | 1.145 |  | 1 to 1.2 | met (plan) | `signoff sim build/crossings/crossings.toml startup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/startup.ff_cold_rc_high` |
| tt | startup | 9.9224 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner tt --samples 0 -j 1 --out build/crossings/startup.tt` |
| tt | vref_v | 1.114 |  | 1 to 1.2 | met (plan) | `signoff sim build/crossings/crossings.toml startup --corner tt --samples 0 -j 1 --out build/crossings/startup.tt` |
| ss_cold | startup | 7.3036 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_cold --samples 0 -j 1 --out build/crossings/startup.ss_cold` |
| ss_cold | vref_v | 1.176 |  | 1 to 1.2 | met (plan) | `signoff sim build/crossings/crossings.toml startup --corner ss_cold --samples 0 -j 1 --out build/crossings/startup.ss_cold` |
| ss_hot | startup | 14.699 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_hot --samples 0 -j 1 --out build/crossings/startup.ss_hot` |
| ss_hot | vref_v | 1.08 |  | 1 to 1.2 | met (plan) | `signoff sim build/crossings/crossings.toml startup --corner ss_hot --samples 0 -j 1 --out build/crossings/startup.ss_hot` |
| ff_hot | startup | 14.116 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_hot --samples 0 -j 1 --out build/crossings/startup.ff_hot` |
| ff_hot | vref_v | 1.046 |  | 1 to 1.2 | met (plan) | `signoff sim build/crossings/crossings.toml startup --corner ff_hot --samples 0 -j 1 --out build/crossings/startup.ff_hot` |

## OTA: ota

| corner | figure | value | unit | limit | status | command |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | a0_db | 77.95 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | gbw_mhz | 11.42 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | pm_follower_deg | 110.6 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | pm_pad_deg | 70.19 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | a0_out_low_db | 71.29 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | a0_out_high_db | 37.56 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | noise_nv | 9.573 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ff_hot_1v7 | a0_db | 67 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | gbw_mhz | 7.799 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | pm_follower_deg | 106 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | pm_pad_deg | 66.31 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | a0_out_low_db | 55.84 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | a0_out_high_db | 51.64 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | noise_nv | 13.08 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_cold_rc_high | a0_db | 78.3 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | gbw_mhz | 9.239 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | pm_follower_deg | -84.14 |  | at least 60 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | pm_pad_deg | 84.43 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | a0_out_low_db | 70.59 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | a0_out_high_db | 62.32 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | noise_nv | 9.503 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| tt | a0_db | 76.94 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | gbw_mhz | 9.245 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | pm_follower_deg | 114.7 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | pm_pad_deg | 75.89 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | a0_out_low_db | 68.81 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | a0_out_high_db | 57.85 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | noise_nv | 11.15 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| ss_cold | a0_db | 77.95 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | gbw_mhz | 9.229 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | pm_follower_deg | -84.78 |  | at least 60 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | pm_pad_deg | 85.54 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | a0_out_low_db | 71.29 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | a0_out_high_db | 37.56 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | noise_nv | 9.604 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_hot | a0_db | 74.79 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | gbw_mhz | 9.11 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | pm_follower_deg | 102.8 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | pm_pad_deg | 65.33 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | a0_out_low_db | 65.96 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | a0_out_high_db | 37.83 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | noise_nv | 13.23 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ff_hot | a0_db | 67.52 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | gbw_mhz | 8.704 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | pm_follower_deg | 96.25 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | pm_pad_deg | 58.94 |  | at least 60 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | a0_out_low_db | 56.74 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | a0_out_high_db | 58.4 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | noise_nv | 13.14 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |

## CSA: csa_pulse

| corner | figure | value | unit | limit | status | command |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | csao_rest_v | 0.7552 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low` |
| ss_cold_rc_low | csa_mv_fc | 11.63 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low` |
| ss_cold_rc_low | rise_ns | 25.55 |  | at most 50 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low` |
| ss_cold_rc_low | margin_rest_mv | 102 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low` |
| ss_cold_rc_low | margin_50fc_mv | -33.75 |  | at least 0 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low` |
| ss_cold_rc_low | margin_strobe_mv | 101 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low` |
| ff_hot_1v7 | csao_rest_v | 1.086 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7` |
| ff_hot_1v7 | csa_mv_fc | 9.962 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7` |
| ff_hot_1v7 | rise_ns | 41.59 |  | at most 50 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7` |
| ff_hot_1v7 | margin_rest_mv | 110.2 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7` |
| ff_hot_1v7 | margin_50fc_mv | 110.2 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7` |
| ff_hot_1v7 | margin_strobe_mv | 30.5 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7` |
| ff_cold_rc_high | csao_rest_v |  |  |  | not measured | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high` |
| ff_cold_rc_high | csa_mv_fc |  |  |  | not measured | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high` |
| ff_cold_rc_high | rise_ns |  |  | at most 50 | not measured | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high` |
| ff_cold_rc_high | margin_rest_mv |  |  | at least 0 | not measured | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high` |
| ff_cold_rc_high | margin_50fc_mv |  |  | at least 0 | not measured | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high` |
| ff_cold_rc_high | margin_strobe_mv |  |  | at least 0 | not measured | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high` |
| tt | csao_rest_v | 1.007 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt` |
| tt | csa_mv_fc | 10.12 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt` |
| tt | rise_ns | 37 |  | at most 50 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt` |
| tt | margin_rest_mv | 151.2 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt` |
| tt | margin_50fc_mv | 151.1 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt` |
| tt | margin_strobe_mv | 144.5 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt` |
| ss_cold | csao_rest_v | 0.7588 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold` |
| ss_cold | csa_mv_fc | 8.697 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold` |
| ss_cold | rise_ns | 39.68 |  | at most 50 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold` |
| ss_cold | margin_rest_mv | 82.56 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold` |
| ss_cold | margin_50fc_mv | 82.52 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold` |
| ss_cold | margin_strobe_mv | 81.38 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold` |
| ss_hot | csao_rest_v | 0.9956 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot` |
| ss_hot | csa_mv_fc | 11.63 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot` |
| ss_hot | rise_ns | 32.63 |  | at most 50 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot` |
| ss_hot | margin_rest_mv | 92.08 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot` |
| ss_hot | margin_50fc_mv | 22.71 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot` |
| ss_hot | margin_strobe_mv | 58.94 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot` |
| ff_hot | csao_rest_v | 1.276 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot` |
| ff_hot | csa_mv_fc | 11.44 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot` |
| ff_hot | rise_ns | 33.52 |  | at most 50 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot` |
| ff_hot | margin_rest_mv | 61.98 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot` |
| ff_hot | margin_50fc_mv | 61.97 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot` |
| ff_hot | margin_strobe_mv | -5.89 |  | at least 0 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot` |

## channel: pulse

| corner | figure | value | unit | limit | status | command |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | gain | 10.741 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/pulse.ss_cold_rc_low` |
| ss_cold_rc_low | peaking | 0.81605 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/pulse.ss_cold_rc_low` |
| ss_cold_rc_low | undershoot_stretch | 3.3728 | % of peak | at most 3 | missed on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/pulse.ss_cold_rc_low` |
| ss_cold_rc_low | peak_factor | 0.1814 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/pulse.ss_cold_rc_low` |
| ff_hot_1v7 | gain | 9.6052 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/pulse.ff_hot_1v7` |
| ff_hot_1v7 | peaking | 1.1147 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/pulse.ff_hot_1v7` |
| ff_hot_1v7 | undershoot_stretch | 11.555 | % of peak | at most 3 | missed on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/pulse.ff_hot_1v7` |
| ff_hot_1v7 | peak_factor | 0.1913 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/pulse.ff_hot_1v7` |
| ff_cold_rc_high | gain | 8.2546 | mV/fC | 8.5 to 11.5 | missed on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/pulse.ff_cold_rc_high` |
| ff_cold_rc_high | peaking | 1.4082 | us | 0.75 to 1.3 | missed on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/pulse.ff_cold_rc_high` |
| ff_cold_rc_high | undershoot_stretch | 11.227 | % of peak | at most 3 | missed on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/pulse.ff_cold_rc_high` |
| ff_cold_rc_high | peak_factor | 0.1917 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/pulse.ff_cold_rc_high` |
| tt | gain | 9.5907 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner tt --samples 0 -j 1 --out build/crossings/pulse.tt` |
| tt | peaking | 1.08 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner tt --samples 0 -j 1 --out build/crossings/pulse.tt` |
| tt | undershoot_stretch | 10.346 | % of peak | at most 3 | missed on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner tt --samples 0 -j 1 --out build/crossings/pulse.tt` |
| tt | peak_factor | 0.1926 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner tt --samples 0 -j 1 --out build/crossings/pulse.tt` |
| ss_cold | gain | 8.3724 | mV/fC | 8.5 to 11.5 | missed on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/pulse.ss_cold` |
| ss_cold | peaking | 1.4029 | us | 0.75 to 1.3 | missed on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/pulse.ss_cold` |
| ss_cold | undershoot_stretch | 6.8808 | % of peak | at most 3 | missed on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/pulse.ss_cold` |
| ss_cold | peak_factor | 0.1959 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/pulse.ss_cold` |
| ss_hot | gain | 11.229 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/pulse.ss_hot` |
| ss_hot | peaking | 0.79922 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/pulse.ss_hot` |
| ss_hot | undershoot_stretch | 8.8343 | % of peak | at most 3 | missed on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/pulse.ss_hot` |
| ss_hot | peak_factor | 0.1885 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/pulse.ss_hot` |
| ff_hot | gain | 11.205 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/pulse.ff_hot` |
| ff_hot | peaking | 0.82019 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/pulse.ff_hot` |
| ff_hot | undershoot_stretch | 11.24 | % of peak | at most 3 | missed on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/pulse.ff_hot` |
| ff_hot | peak_factor | 0.1924 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/pulse.ff_hot` |

## channel: powerup

| corner | figure | value | unit | limit | status | command |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | powerup_out | 1.1211 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/powerup.ss_cold_rc_low` |
| ss_cold_rc_low | powerup_csao | 0.75735 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/powerup.ss_cold_rc_low` |
| ss_cold_rc_low | settle_fast_ms | 4.549 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/powerup.ss_cold_rc_low` |
| ss_cold_rc_low | settle_slow_ms | 4.259 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/powerup.ss_cold_rc_low` |
| ff_hot_1v7 | powerup_out | 1.0357 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/powerup.ff_hot_1v7` |
| ff_hot_1v7 | powerup_csao | 1.0951 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/powerup.ff_hot_1v7` |
| ff_hot_1v7 | settle_fast_ms | 5.857 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/powerup.ff_hot_1v7` |
| ff_hot_1v7 | settle_slow_ms | 5.337 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/powerup.ff_hot_1v7` |
| ff_cold_rc_high | powerup_out | 1.1288 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/powerup.ff_cold_rc_high` |
| ff_cold_rc_high | powerup_csao | 1.0581 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/powerup.ff_cold_rc_high` |
| ff_cold_rc_high | settle_fast_ms | 6.52 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/powerup.ff_cold_rc_high` |
| ff_cold_rc_high | settle_slow_ms | 5.949 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/powerup.ff_cold_rc_high` |
| tt | powerup_out | 1.0951 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner tt --samples 0 -j 1 --out build/crossings/powerup.tt` |
| tt | powerup_csao | 1.0151 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner tt --samples 0 -j 1 --out build/crossings/powerup.tt` |
| tt | settle_fast_ms | 5.732 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner tt --samples 0 -j 1 --out build/crossings/powerup.tt` |
| tt | settle_slow_ms | 5.246 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner tt --samples 0 -j 1 --out build/crossings/powerup.tt` |
| ss_cold | powerup_out | 1.1015 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold --samples 0 -j 1 --out build/crossings/powerup.ss_cold` |
| ss_cold | powerup_csao | 0.7725 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold --samples 0 -j 1 --out build/crossings/powerup.ss_cold` |
| ss_cold | settle_fast_ms | 6.614 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold --samples 0 -j 1 --out build/crossings/powerup.ss_cold` |
| ss_cold | settle_slow_ms | 6.105 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold --samples 0 -j 1 --out build/crossings/powerup.ss_cold` |
| ss_hot | powerup_out | 1.0647 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_hot --samples 0 -j 1 --out build/crossings/powerup.ss_hot` |
| ss_hot | powerup_csao | 0.99798 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_hot --samples 0 -j 1 --out build/crossings/powerup.ss_hot` |
| ss_hot | settle_fast_ms | 4.792 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_hot --samples 0 -j 1 --out build/crossings/powerup.ss_hot` |
| ss_hot | settle_slow_ms | 4.393 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_hot --samples 0 -j 1 --out build/crossings/powerup.ss_hot` |
| ff_hot | powerup_out | 1.0944 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot --samples 0 -j 1 --out build/crossings/powerup.ff_hot` |
| ff_hot | powerup_csao | 1.2794 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot --samples 0 -j 1 --out build/crossings/powerup.ff_hot` |
| ff_hot | settle_fast_ms | 4.707 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot --samples 0 -j 1 --out build/crossings/powerup.ff_hot` |
| ff_hot | settle_slow_ms | 4.242 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot --samples 0 -j 1 --out build/crossings/powerup.ff_hot` |

## Missed

Every figure below missed its row or the plan's target, or was not measured.
A run that measured nothing gives signoff's reason. Each case stays listed
in signoff/pending until its block is mended.

- csa_pulse at ff_hot: margin_strobe_mv
- csa_pulse at ss_cold_rc_low: margin_50fc_mv
- ota at ff_cold_rc_high: pm_follower_deg
- ota at ff_hot: a0_db
- ota at ff_hot: pm_pad_deg
- ota at ff_hot_1v7: a0_db
- ota at ss_cold: pm_follower_deg
- pulse at ff_cold_rc_high: gain
- pulse at ff_cold_rc_high: peaking
- pulse at ss_cold: gain
- pulse at ss_cold: peaking
- startup at ss_cold_rc_low: vref_v
- csa_pulse at ff_cold_rc_high: nothing measured (the post of bench csa_pulse exited with 1: post.py csa_pulse: CSAO rests at 3.786 V, outside 0.5 to 1.5 V: a false operating point)
