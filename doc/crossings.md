# Corner crossings

This file is written by `bench/crossings.py` (`make crossings`); do not edit it.
It was written on 2026-12-23 09:25 UTC. Every bench but csa_pulse simulates the CSA as
extracted from its layout (`make layout`) with the other blocks as schematic
netlists with estimated wire loads; csa_pulse probes devices by their
schematic names and runs on the schematic netlists (--schematic).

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
| ss_cold_rc_low | reference_ripple | 0.017127 | uA | at most 0.5 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/startup.ss_cold_rc_low` |
| ss_cold_rc_low | startup | 10.849 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/startup.ss_cold_rc_low` |
| ss_cold_rc_low | vref_v | 1.329 |  | 1 to 1.2 | missed (plan) | `signoff sim build/crossings/crossings.toml startup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/startup.ss_cold_rc_low` |
| ff_hot_1v7 | reference_ripple | 0.01586 | uA | at most 0.5 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/startup.ff_hot_1v7` |
| ff_hot_1v7 | startup | 8.7034 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/startup.ff_hot_1v7` |
| ff_hot_1v7 | vref_v | 1.185 |  | 1 to 1.2 | met (plan) | `signoff sim build/crossings/crossings.toml startup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/startup.ff_hot_1v7` |
| ff_cold_rc_high | reference_ripple | 0.011555 | uA | at most 0.5 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/startup.ff_cold_rc_high` |
| ff_cold_rc_high | startup | 8.231 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/startup.ff_cold_rc_high` |
| ff_cold_rc_high | vref_v | 1.266 |  | 1 to 1.2 | missed (plan) | `signoff sim build/crossings/crossings.toml startup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/startup.ff_cold_rc_high` |
| tt | reference_ripple | 0.014063 | uA | at most 0.5 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner tt --samples 0 -j 1 --out build/crossings/startup.tt` |
| tt | startup | 9.8559 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner tt --samples 0 -j 1 --out build/crossings/startup.tt` |
| tt | vref_v | 1.255 |  | 1 to 1.2 | missed (plan) | `signoff sim build/crossings/crossings.toml startup --corner tt --samples 0 -j 1 --out build/crossings/startup.tt` |
| ss_cold | reference_ripple | 0.01008 | uA | at most 0.5 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_cold --samples 0 -j 1 --out build/crossings/startup.ss_cold` |
| ss_cold | startup | 7.9116 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_cold --samples 0 -j 1 --out build/crossings/startup.ss_cold` |
| ss_cold | vref_v | 1.291 |  | 1 to 1.2 | missed (plan) | `signoff sim build/crossings/crossings.toml startup --corner ss_cold --samples 0 -j 1 --out build/crossings/startup.ss_cold` |
| ss_hot | reference_ripple | 0.013747 | uA | at most 0.5 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_hot --samples 0 -j 1 --out build/crossings/startup.ss_hot` |
| ss_hot | startup | 11.357 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_hot --samples 0 -j 1 --out build/crossings/startup.ss_hot` |
| ss_hot | vref_v | 1.247 |  | 1 to 1.2 | missed (plan) | `signoff sim build/crossings/crossings.toml startup --corner ss_hot --samples 0 -j 1 --out build/crossings/startup.ss_hot` |
| ff_hot | reference_ripple | 0.018703 | uA | at most 0.5 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_hot --samples 0 -j 1 --out build/crossings/startup.ff_hot` |
| ff_hot | startup | 11.119 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_hot --samples 0 -j 1 --out build/crossings/startup.ff_hot` |
| ff_hot | vref_v | 1.217 |  | 1 to 1.2 | missed (plan) | `signoff sim build/crossings/crossings.toml startup --corner ff_hot --samples 0 -j 1 --out build/crossings/startup.ff_hot` |

## OTA: ota

| corner | figure | value | unit | limit | status | command |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | a0_db | 62.76 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | a0_low_db | 75.29 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | ugf_follower_mhz | 7.378 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | pm_follower_deg | 61.06 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | pm_pad_deg | 82.32 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | a0_out_low_db | 87.79 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | a0_pad_db | 35.8 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | noise_nv | 17.36 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ff_hot_1v7 | a0_db | 66.18 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | a0_low_db | 67.86 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | ugf_follower_mhz | 4.921 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | pm_follower_deg | 60.86 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | pm_pad_deg | 76.08 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | a0_out_low_db | 82.19 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | a0_pad_db | 73.62 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | noise_nv | 19.04 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_cold_rc_high | a0_db | 74.29 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | a0_low_db | 74.68 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | ugf_follower_mhz | 5.08 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | pm_follower_deg | 68.6 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | pm_pad_deg | 85.93 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | a0_out_low_db | 86.7 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | a0_pad_db | 84.42 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | noise_nv | 14.76 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| tt | a0_db | 72.86 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | a0_low_db | 74.16 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | ugf_follower_mhz | 5.697 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | pm_follower_deg | 62.85 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | pm_pad_deg | 78.78 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | a0_out_low_db | 86.78 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | a0_pad_db | 80.81 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | noise_nv | 16.72 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| ss_cold | a0_db | 69.65 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | a0_low_db | 75.13 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | ugf_follower_mhz | 4.919 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | pm_follower_deg | 69.25 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | pm_pad_deg | 85.58 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | a0_out_low_db | 87.18 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | a0_pad_db | 57.31 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | noise_nv | 15.09 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_hot | a0_db | 68.2 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | a0_low_db | 73.34 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | ugf_follower_mhz | 6.402 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | pm_follower_deg | 57.48 |  | at least 60 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | pm_pad_deg | 72.13 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | a0_out_low_db | 86.4 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | a0_pad_db | 61.17 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | noise_nv | 19.29 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ff_hot | a0_db | 68.14 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | a0_low_db | 68.16 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | ugf_follower_mhz | 6.489 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | pm_follower_deg | 57.36 |  | at least 60 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | pm_pad_deg | 72.03 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | a0_out_low_db | 83.02 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | a0_pad_db | 80.59 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | noise_nv | 19.01 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |

## CSA: csa_pulse

| corner | figure | value | unit | limit | status | command |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | csao_rest_v | 0.7578 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low --schematic` |
| ss_cold_rc_low | csa_mv_fc | 12.76 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low --schematic` |
| ss_cold_rc_low | rise_ns | 40.52 |  | at most 50 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low --schematic` |
| ss_cold_rc_low | margin_rest_mv | 100.5 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low --schematic` |
| ss_cold_rc_low | margin_50fc_mv | -131.9 |  | at least 0 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low --schematic` |
| ss_cold_rc_low | margin_strobe_mv | 99.4 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low --schematic` |
| ff_hot_1v7 | csao_rest_v | 1.089 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7 --schematic` |
| ff_hot_1v7 | csa_mv_fc | 11.14 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7 --schematic` |
| ff_hot_1v7 | rise_ns | 69.23 |  | at most 50 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7 --schematic` |
| ff_hot_1v7 | margin_rest_mv | 113 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7 --schematic` |
| ff_hot_1v7 | margin_50fc_mv | 78.43 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7 --schematic` |
| ff_hot_1v7 | margin_strobe_mv | 0.7558 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7 --schematic` |
| ff_cold_rc_high | csao_rest_v | 1.036 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high --schematic` |
| ff_cold_rc_high | csa_mv_fc | 9.387 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high --schematic` |
| ff_cold_rc_high | rise_ns | 52.11 |  | at most 50 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high --schematic` |
| ff_cold_rc_high | margin_rest_mv | 152.8 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high --schematic` |
| ff_cold_rc_high | margin_50fc_mv | 152.5 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high --schematic` |
| ff_cold_rc_high | margin_strobe_mv | 128.1 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high --schematic` |
| tt | csao_rest_v | 1.007 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt --schematic` |
| tt | csa_mv_fc | 10.93 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt --schematic` |
| tt | rise_ns | 52.71 |  | at most 50 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt --schematic` |
| tt | margin_rest_mv | 149.8 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt --schematic` |
| tt | margin_50fc_mv | 149.4 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt --schematic` |
| tt | margin_strobe_mv | 128.7 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt --schematic` |
| ss_cold | csao_rest_v | 0.7588 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold --schematic` |
| ss_cold | csa_mv_fc | 9.41 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold --schematic` |
| ss_cold | rise_ns | 52.87 |  | at most 50 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold --schematic` |
| ss_cold | margin_rest_mv | 99.19 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold --schematic` |
| ss_cold | margin_50fc_mv | 98.94 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold --schematic` |
| ss_cold | margin_strobe_mv | 97.92 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold --schematic` |
| ss_hot | csao_rest_v | 1.002 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot --schematic` |
| ss_hot | csa_mv_fc | 13.1 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot --schematic` |
| ss_hot | rise_ns | 54.76 |  | at most 50 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot --schematic` |
| ss_hot | margin_rest_mv | 153.5 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot --schematic` |
| ss_hot | margin_50fc_mv | 39.51 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot --schematic` |
| ss_hot | margin_strobe_mv | 88.86 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot --schematic` |
| ff_hot | csao_rest_v | 1.28 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot --schematic` |
| ff_hot | csa_mv_fc | 12.93 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot --schematic` |
| ff_hot | rise_ns | 59.67 |  | at most 50 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot --schematic` |
| ff_hot | margin_rest_mv | 80.12 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot --schematic` |
| ff_hot | margin_50fc_mv | 55.91 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot --schematic` |
| ff_hot | margin_strobe_mv | -11.45 |  | at least 0 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot --schematic` |

## channel: pulse

| corner | figure | value | unit | limit | status | command |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | gain | 11.277 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/pulse.ss_cold_rc_low` |
| ss_cold_rc_low | peaking | 0.73761 | us | 0.75 to 1.3 | missed on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/pulse.ss_cold_rc_low` |
| ss_cold_rc_low | undershoot_stretch | 0.10093 | % of peak | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/pulse.ss_cold_rc_low` |
| ss_cold_rc_low | peak_factor | 0.1921 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/pulse.ss_cold_rc_low` |
| ff_hot_1v7 | gain | 9.5886 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/pulse.ff_hot_1v7` |
| ff_hot_1v7 | peaking | 1.0648 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/pulse.ff_hot_1v7` |
| ff_hot_1v7 | undershoot_stretch | 0.93858 | % of peak | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/pulse.ff_hot_1v7` |
| ff_hot_1v7 | peak_factor | 0.1949 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/pulse.ff_hot_1v7` |
| ff_cold_rc_high | gain | 8.5572 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/pulse.ff_cold_rc_high` |
| ff_cold_rc_high | peaking | 1.2444 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/pulse.ff_cold_rc_high` |
| ff_cold_rc_high | undershoot_stretch | 0 | % of peak | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/pulse.ff_cold_rc_high` |
| ff_cold_rc_high | peak_factor | 0.1985 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/pulse.ff_cold_rc_high` |
| tt | gain | 9.7317 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner tt --samples 0 -j 1 --out build/crossings/pulse.tt` |
| tt | peaking | 0.99794 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner tt --samples 0 -j 1 --out build/crossings/pulse.tt` |
| tt | undershoot_stretch | 0.2309 | % of peak | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner tt --samples 0 -j 1 --out build/crossings/pulse.tt` |
| tt | peak_factor | 0.1937 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner tt --samples 0 -j 1 --out build/crossings/pulse.tt` |
| ss_cold | gain | 8.6659 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/pulse.ss_cold` |
| ss_cold | peaking | 1.234 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/pulse.ss_cold` |
| ss_cold | undershoot_stretch | 0 | % of peak | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/pulse.ss_cold` |
| ss_cold | peak_factor | 0.2011 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/pulse.ss_cold` |
| ss_hot | gain | 11.264 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/pulse.ss_hot` |
| ss_hot | peaking | 0.78734 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/pulse.ss_hot` |
| ss_hot | undershoot_stretch | 0.89298 | % of peak | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/pulse.ss_hot` |
| ss_hot | peak_factor | 0.1866 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/pulse.ss_hot` |
| ff_hot | gain | 11.078 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/pulse.ff_hot` |
| ff_hot | peaking | 0.7949 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/pulse.ff_hot` |
| ff_hot | undershoot_stretch | 1.1872 | % of peak | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/pulse.ff_hot` |
| ff_hot | peak_factor | 0.1859 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/pulse.ff_hot` |

## channel: powerup

| corner | figure | value | unit | limit | status | command |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | powerup_out | 1.2133 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/powerup.ss_cold_rc_low` |
| ss_cold_rc_low | powerup_csao | 0.76012 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/powerup.ss_cold_rc_low` |
| ss_cold_rc_low | settle_fast_ms | 4.443 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/powerup.ss_cold_rc_low` |
| ss_cold_rc_low | settle_slow_ms | 4.108 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/powerup.ss_cold_rc_low` |
| ff_hot_1v7 | powerup_out | 1.1682 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/powerup.ff_hot_1v7` |
| ff_hot_1v7 | powerup_csao | 1.0975 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/powerup.ff_hot_1v7` |
| ff_hot_1v7 | settle_fast_ms | 5.714 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/powerup.ff_hot_1v7` |
| ff_hot_1v7 | settle_slow_ms | 5.169 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/powerup.ff_hot_1v7` |
| ff_cold_rc_high | powerup_out | 1.2225 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/powerup.ff_cold_rc_high` |
| ff_cold_rc_high | powerup_csao | 1.0494 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/powerup.ff_cold_rc_high` |
| ff_cold_rc_high | settle_fast_ms | 6.017 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/powerup.ff_cold_rc_high` |
| ff_cold_rc_high | settle_slow_ms | 5.444 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/powerup.ff_cold_rc_high` |
| tt | powerup_out | 1.2062 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner tt --samples 0 -j 1 --out build/crossings/powerup.tt` |
| tt | powerup_csao | 1.0153 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner tt --samples 0 -j 1 --out build/crossings/powerup.tt` |
| tt | settle_fast_ms | 5.532 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner tt --samples 0 -j 1 --out build/crossings/powerup.tt` |
| tt | settle_slow_ms | 5.008 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner tt --samples 0 -j 1 --out build/crossings/powerup.tt` |
| ss_cold | powerup_out | 1.1854 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold --samples 0 -j 1 --out build/crossings/powerup.ss_cold` |
| ss_cold | powerup_csao | 0.77143 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold --samples 0 -j 1 --out build/crossings/powerup.ss_cold` |
| ss_cold | settle_fast_ms | 6.277 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold --samples 0 -j 1 --out build/crossings/powerup.ss_cold` |
| ss_cold | settle_slow_ms | 5.748 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold --samples 0 -j 1 --out build/crossings/powerup.ss_cold` |
| ss_hot | powerup_out | 1.1984 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_hot --samples 0 -j 1 --out build/crossings/powerup.ss_hot` |
| ss_hot | powerup_csao | 1.0058 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_hot --samples 0 -j 1 --out build/crossings/powerup.ss_hot` |
| ss_hot | settle_fast_ms | 4.788 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_hot --samples 0 -j 1 --out build/crossings/powerup.ss_hot` |
| ss_hot | settle_slow_ms | 4.339 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_hot --samples 0 -j 1 --out build/crossings/powerup.ss_hot` |
| ff_hot | powerup_out | 1.2317 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot --samples 0 -j 1 --out build/crossings/powerup.ff_hot` |
| ff_hot | powerup_csao | 1.2834 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot --samples 0 -j 1 --out build/crossings/powerup.ff_hot` |
| ff_hot | settle_fast_ms | 4.671 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot --samples 0 -j 1 --out build/crossings/powerup.ff_hot` |
| ff_hot | settle_slow_ms | 4.176 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot --samples 0 -j 1 --out build/crossings/powerup.ff_hot` |

## Missed

Every figure below missed its row or the plan's target, or was not measured.
A run that measured nothing gives signoff's reason. Each case stays listed
in signoff/pending until its block is mended.

- csa_pulse at ff_cold_rc_high: rise_ns
- csa_pulse at ff_hot: margin_strobe_mv
- csa_pulse at ff_hot: rise_ns
- csa_pulse at ff_hot_1v7: rise_ns
- csa_pulse at ss_cold: rise_ns
- csa_pulse at ss_cold_rc_low: margin_50fc_mv
- csa_pulse at ss_hot: rise_ns
- csa_pulse at tt: rise_ns
- ota at ff_hot: a0_db
- ota at ff_hot: a0_low_db
- ota at ff_hot: pm_follower_deg
- ota at ff_hot_1v7: a0_db
- ota at ff_hot_1v7: a0_low_db
- ota at ss_cold: a0_db
- ota at ss_cold_rc_low: a0_db
- ota at ss_hot: a0_db
- ota at ss_hot: pm_follower_deg
- pulse at ss_cold_rc_low: peaking
- startup at ff_cold_rc_high: vref_v
- startup at ff_hot: vref_v
- startup at ss_cold: vref_v
- startup at ss_cold_rc_low: vref_v
- startup at ss_hot: vref_v
- startup at tt: vref_v
