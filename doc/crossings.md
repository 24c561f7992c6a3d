# Corner crossings

This file is written by `bench/crossings.py` (`make crossings`); do not edit it.
It was written on 2026-12-23 00:09 UTC. Every bench but csa_pulse simulates the CSA as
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
| ss_cold_rc_low | startup | 10.819 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/startup.ss_cold_rc_low` |
| ss_cold_rc_low | vref_v | 1.195 |  | 1 to 1.2 | met (plan) | `signoff sim build/crossings/crossings.toml startup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/startup.ss_cold_rc_low` |
| ff_hot_1v7 | startup | 8.7034 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/startup.ff_hot_1v7` |
| ff_hot_1v7 | vref_v | 1.018 |  | 1 to 1.2 | met (plan) | `signoff sim build/crossings/crossings.toml startup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/startup.ff_hot_1v7` |
| ff_cold_rc_high | startup | 8.2718 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/startup.ff_cold_rc_high` |
| ff_cold_rc_high | vref_v | 1.149 |  | 1 to 1.2 | met (plan) | `signoff sim build/crossings/crossings.toml startup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/startup.ff_cold_rc_high` |
| tt | startup | 9.8626 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner tt --samples 0 -j 1 --out build/crossings/startup.tt` |
| tt | vref_v | 1.11 |  | 1 to 1.2 | met (plan) | `signoff sim build/crossings/crossings.toml startup --corner tt --samples 0 -j 1 --out build/crossings/startup.tt` |
| ss_cold | startup | 7.8918 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_cold --samples 0 -j 1 --out build/crossings/startup.ss_cold` |
| ss_cold | vref_v | 1.173 |  | 1 to 1.2 | met (plan) | `signoff sim build/crossings/crossings.toml startup --corner ss_cold --samples 0 -j 1 --out build/crossings/startup.ss_cold` |
| ss_hot | startup | 11.357 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_hot --samples 0 -j 1 --out build/crossings/startup.ss_hot` |
| ss_hot | vref_v | 1.064 |  | 1 to 1.2 | met (plan) | `signoff sim build/crossings/crossings.toml startup --corner ss_hot --samples 0 -j 1 --out build/crossings/startup.ss_hot` |
| ff_hot | startup | 11.119 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_hot --samples 0 -j 1 --out build/crossings/startup.ff_hot` |
| ff_hot | vref_v | 1.037 |  | 1 to 1.2 | met (plan) | `signoff sim build/crossings/crossings.toml startup --corner ff_hot --samples 0 -j 1 --out build/crossings/startup.ff_hot` |

## OTA: ota

| corner | figure | value | unit | limit | status | command |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | a0_db | 79.24 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | a0_low_db | 81.19 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | ugf_follower_mhz | 18.77 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | pm_follower_deg | 103.8 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | pm_pad_deg | 79.24 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | a0_out_low_db | 81.62 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | a0_pad_db | 79.65 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | noise_nv | 14.29 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ff_hot_1v7 | a0_db | 72.2 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | a0_low_db | 72.65 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | ugf_follower_mhz | 10.68 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | pm_follower_deg | 106.5 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | pm_pad_deg | 82.56 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | a0_out_low_db | 73.04 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | a0_pad_db | 72.6 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | noise_nv | 17.83 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_cold_rc_high | a0_db | 80.62 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | a0_low_db | 80.75 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | ugf_follower_mhz | 16.34 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | pm_follower_deg | 110.9 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | pm_pad_deg | 90.08 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | a0_out_low_db | 81.13 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | a0_pad_db | 81 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | noise_nv | 14.02 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| tt | a0_db | 79.83 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | a0_low_db | 80.12 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | ugf_follower_mhz | 15.02 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | pm_follower_deg | 107.8 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | pm_pad_deg | 84.35 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | a0_out_low_db | 80.52 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | a0_pad_db | 80.24 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | noise_nv | 15.65 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| ss_cold | a0_db | 79.95 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | a0_low_db | 81.1 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | ugf_follower_mhz | 15.68 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | pm_follower_deg | 109.6 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | pm_pad_deg | 91.53 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | a0_out_low_db | 81.52 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | a0_pad_db | 80.35 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | noise_nv | 14.32 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_hot | a0_db | 78.3 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | a0_low_db | 79.16 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | ugf_follower_mhz | 14.24 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | pm_follower_deg | 103.2 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | pm_pad_deg | 77.69 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | a0_out_low_db | 79.58 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | a0_pad_db | 78.72 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | noise_nv | 17.77 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ff_hot | a0_db | 73.15 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | a0_low_db | 73.36 |  | at least 70 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | ugf_follower_mhz | 13.78 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | pm_follower_deg | 103.8 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | pm_pad_deg | 76.68 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | a0_out_low_db | 73.76 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | a0_pad_db | 73.56 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | noise_nv | 17.56 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |

## CSA: csa_pulse

| corner | figure | value | unit | limit | status | command |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | csao_rest_v | 0.7521 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low --schematic` |
| ss_cold_rc_low | csa_mv_fc | 12.07 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low --schematic` |
| ss_cold_rc_low | rise_ns | 29.15 |  | at most 50 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low --schematic` |
| ss_cold_rc_low | margin_rest_mv | 93.08 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low --schematic` |
| ss_cold_rc_low | margin_50fc_mv | -84.6 |  | at least 0 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low --schematic` |
| ss_cold_rc_low | margin_strobe_mv | 92.13 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low --schematic` |
| ff_hot_1v7 | csao_rest_v | 1.103 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7 --schematic` |
| ff_hot_1v7 | csa_mv_fc | 10.4 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7 --schematic` |
| ff_hot_1v7 | rise_ns | 55.19 |  | at most 50 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7 --schematic` |
| ff_hot_1v7 | margin_rest_mv | 134.7 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7 --schematic` |
| ff_hot_1v7 | margin_50fc_mv | 133.5 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7 --schematic` |
| ff_hot_1v7 | margin_strobe_mv | 37.11 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7 --schematic` |
| ff_cold_rc_high | csao_rest_v | 1.034 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high --schematic` |
| ff_cold_rc_high | csa_mv_fc | 9.072 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high --schematic` |
| ff_cold_rc_high | rise_ns | 38.51 |  | at most 50 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high --schematic` |
| ff_cold_rc_high | margin_rest_mv | 152.1 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high --schematic` |
| ff_cold_rc_high | margin_50fc_mv | 152.1 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high --schematic` |
| ff_cold_rc_high | margin_strobe_mv | 150.9 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high --schematic` |
| tt | csao_rest_v | 1.008 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt --schematic` |
| tt | csa_mv_fc | 10.4 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt --schematic` |
| tt | rise_ns | 41.48 |  | at most 50 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt --schematic` |
| tt | margin_rest_mv | 152.8 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt --schematic` |
| tt | margin_50fc_mv | 152.8 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt --schematic` |
| tt | margin_strobe_mv | 151.8 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt --schematic` |
| ss_cold | csao_rest_v | 0.7525 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold --schematic` |
| ss_cold | csa_mv_fc | 9.089 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold --schematic` |
| ss_cold | rise_ns | 38.45 |  | at most 50 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold --schematic` |
| ss_cold | margin_rest_mv | 92.21 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold --schematic` |
| ss_cold | margin_50fc_mv | 92.18 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold --schematic` |
| ss_cold | margin_strobe_mv | 91.06 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold --schematic` |
| ss_hot | csao_rest_v | 1.009 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot --schematic` |
| ss_hot | csa_mv_fc | 12.05 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot --schematic` |
| ss_hot | rise_ns | 43.79 |  | at most 50 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot --schematic` |
| ss_hot | margin_rest_mv | 163.7 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot --schematic` |
| ss_hot | margin_50fc_mv | 133.7 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot --schematic` |
| ss_hot | margin_strobe_mv | 104.1 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot --schematic` |
| ff_hot | csao_rest_v | 1.294 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot --schematic` |
| ff_hot | csa_mv_fc | 12 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot --schematic` |
| ff_hot | rise_ns | 44.22 |  | at most 50 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot --schematic` |
| ff_hot | margin_rest_mv | 120.8 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot --schematic` |
| ff_hot | margin_50fc_mv | 120.8 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot --schematic` |
| ff_hot | margin_strobe_mv | 17.3 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot --schematic` |

## channel: pulse

| corner | figure | value | unit | limit | status | command |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | gain | 11.374 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/pulse.ss_cold_rc_low` |
| ss_cold_rc_low | peaking | 0.73505 | us | 0.75 to 1.3 | missed on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/pulse.ss_cold_rc_low` |
| ss_cold_rc_low | undershoot_stretch | 9.1503 | % of peak | at most 3 | missed on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/pulse.ss_cold_rc_low` |
| ss_cold_rc_low | peak_factor | 0.1927 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/pulse.ss_cold_rc_low` |
| ff_hot_1v7 | gain | 9.7788 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/pulse.ff_hot_1v7` |
| ff_hot_1v7 | peaking | 1.071 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/pulse.ff_hot_1v7` |
| ff_hot_1v7 | undershoot_stretch | 9.815 | % of peak | at most 3 | missed on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/pulse.ff_hot_1v7` |
| ff_hot_1v7 | peak_factor | 0.1937 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/pulse.ff_hot_1v7` |
| ff_cold_rc_high | gain | 8.6565 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/pulse.ff_cold_rc_high` |
| ff_cold_rc_high | peaking | 1.2348 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/pulse.ff_cold_rc_high` |
| ff_cold_rc_high | undershoot_stretch | 7.1471 | % of peak | at most 3 | missed on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/pulse.ff_cold_rc_high` |
| ff_cold_rc_high | peak_factor | 0.1929 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/pulse.ff_cold_rc_high` |
| tt | gain | 9.8477 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner tt --samples 0 -j 1 --out build/crossings/pulse.tt` |
| tt | peaking | 0.99702 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner tt --samples 0 -j 1 --out build/crossings/pulse.tt` |
| tt | undershoot_stretch | 8.6939 | % of peak | at most 3 | missed on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner tt --samples 0 -j 1 --out build/crossings/pulse.tt` |
| tt | peak_factor | 0.1922 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner tt --samples 0 -j 1 --out build/crossings/pulse.tt` |
| ss_cold | gain | 8.6258 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/pulse.ss_cold` |
| ss_cold | peaking | 1.2332 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/pulse.ss_cold` |
| ss_cold | undershoot_stretch | 8.2882 | % of peak | at most 3 | missed on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/pulse.ss_cold` |
| ss_cold | peak_factor | 0.1922 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/pulse.ss_cold` |
| ss_hot | gain | 11.366 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/pulse.ss_hot` |
| ss_hot | peaking | 0.7891 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/pulse.ss_hot` |
| ss_hot | undershoot_stretch | 10.273 | % of peak | at most 3 | missed on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/pulse.ss_hot` |
| ss_hot | peak_factor | 0.1914 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/pulse.ss_hot` |
| ff_hot | gain | 11.359 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/pulse.ff_hot` |
| ff_hot | peaking | 0.79975 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/pulse.ff_hot` |
| ff_hot | undershoot_stretch | 9.4394 | % of peak | at most 3 | missed on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/pulse.ff_hot` |
| ff_hot | peak_factor | 0.1919 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/pulse.ff_hot` |

## channel: powerup

| corner | figure | value | unit | limit | status | command |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | powerup_out | 1.1161 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/powerup.ss_cold_rc_low` |
| ss_cold_rc_low | powerup_csao | 0.75468 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/powerup.ss_cold_rc_low` |
| ss_cold_rc_low | settle_fast_ms | 4.717 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/powerup.ss_cold_rc_low` |
| ss_cold_rc_low | settle_slow_ms | 4.331 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/powerup.ss_cold_rc_low` |
| ff_hot_1v7 | powerup_out | 1.0368 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/powerup.ff_hot_1v7` |
| ff_hot_1v7 | powerup_csao | 1.1136 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/powerup.ff_hot_1v7` |
| ff_hot_1v7 | settle_fast_ms | 6.25 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/powerup.ff_hot_1v7` |
| ff_hot_1v7 | settle_slow_ms | 5.63 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/powerup.ff_hot_1v7` |
| ff_cold_rc_high | powerup_out | 1.1317 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/powerup.ff_cold_rc_high` |
| ff_cold_rc_high | powerup_csao | 1.0491 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/powerup.ff_cold_rc_high` |
| ff_cold_rc_high | settle_fast_ms | 6.403 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/powerup.ff_cold_rc_high` |
| ff_cold_rc_high | settle_slow_ms | 5.777 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/powerup.ff_cold_rc_high` |
| tt | powerup_out | 1.0938 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner tt --samples 0 -j 1 --out build/crossings/powerup.tt` |
| tt | powerup_csao | 1.0178 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner tt --samples 0 -j 1 --out build/crossings/powerup.tt` |
| tt | settle_fast_ms | 5.94 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner tt --samples 0 -j 1 --out build/crossings/powerup.tt` |
| tt | settle_slow_ms | 5.368 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner tt --samples 0 -j 1 --out build/crossings/powerup.tt` |
| ss_cold | powerup_out | 1.101 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold --samples 0 -j 1 --out build/crossings/powerup.ss_cold` |
| ss_cold | powerup_csao | 0.76676 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold --samples 0 -j 1 --out build/crossings/powerup.ss_cold` |
| ss_cold | settle_fast_ms | 6.586 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold --samples 0 -j 1 --out build/crossings/powerup.ss_cold` |
| ss_cold | settle_slow_ms | 6.008 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold --samples 0 -j 1 --out build/crossings/powerup.ss_cold` |
| ss_hot | powerup_out | 1.0556 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_hot --samples 0 -j 1 --out build/crossings/powerup.ss_hot` |
| ss_hot | powerup_csao | 1.0135 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_hot --samples 0 -j 1 --out build/crossings/powerup.ss_hot` |
| ss_hot | settle_fast_ms | 5.215 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_hot --samples 0 -j 1 --out build/crossings/powerup.ss_hot` |
| ss_hot | settle_slow_ms | 4.709 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_hot --samples 0 -j 1 --out build/crossings/powerup.ss_hot` |
| ff_hot | powerup_out | 1.086 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot --samples 0 -j 1 --out build/crossings/powerup.ff_hot` |
| ff_hot | powerup_csao | 1.2978 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot --samples 0 -j 1 --out build/crossings/powerup.ff_hot` |
| ff_hot | settle_fast_ms | 5.146 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot --samples 0 -j 1 --out build/crossings/powerup.ff_hot` |
| ff_hot | settle_slow_ms | 4.583 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot --samples 0 -j 1 --out build/crossings/powerup.ff_hot` |

## Missed

Every figure below missed its row or the plan's target, or was not measured.
A run that measured nothing gives signoff's reason. Each case stays listed
in signoff/pending until its block is mended.

- csa_pulse at ff_hot_1v7: rise_ns
- csa_pulse at ss_cold_rc_low: margin_50fc_mv
- pulse at ss_cold_rc_low: peaking
