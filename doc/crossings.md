# Corner crossings

This file is written by `bench/crossings.py` (`make crossings`); do not edit it.
It was written on 2026-12-23 22:38 UTC (make crossings on commit 6aa61da). Every bench but csa_pulse simulates the CSA as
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
| ss_cold_rc_low | reference_ripple |  | uA | at most 0.5 | not measured | `signoff sim build/crossings/crossings.toml startup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/startup.ss_cold_rc_low` |
| ss_cold_rc_low | reference_csa | 4.2226 | uA | 2.97 to 3.39 | missed on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/startup.ss_cold_rc_low` |
| ss_cold_rc_low | reference_track | 2.6021 | uA | 1.9 to 3.29 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/startup.ss_cold_rc_low` |
| ss_cold_rc_low | startup | 10.858 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/startup.ss_cold_rc_low` |
| ss_cold_rc_low | vref_v | 1.329 |  | 1 to 1.2 | missed (plan) | `signoff sim build/crossings/crossings.toml startup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/startup.ss_cold_rc_low` |
| ff_hot_1v7 | reference_ripple |  | uA | at most 0.5 | not measured | `signoff sim build/crossings/crossings.toml startup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/startup.ff_hot_1v7` |
| ff_hot_1v7 | reference_csa | 2.4696 | uA | 2.97 to 3.39 | missed on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/startup.ff_hot_1v7` |
| ff_hot_1v7 | reference_track | 2.7133 | uA | 1.9 to 3.29 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/startup.ff_hot_1v7` |
| ff_hot_1v7 | startup | 8.7034 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/startup.ff_hot_1v7` |
| ff_hot_1v7 | vref_v | 1.185 |  | 1 to 1.2 | met (plan) | `signoff sim build/crossings/crossings.toml startup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/startup.ff_hot_1v7` |
| ff_cold_rc_high | reference_ripple |  | uA | at most 0.5 | not measured | `signoff sim build/crossings/crossings.toml startup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/startup.ff_cold_rc_high` |
| ff_cold_rc_high | reference_csa | 2.7591 | uA | 2.97 to 3.39 | missed on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/startup.ff_cold_rc_high` |
| ff_cold_rc_high | reference_track | 1.9438 | uA | 1.9 to 3.29 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/startup.ff_cold_rc_high` |
| ff_cold_rc_high | startup | 8.2655 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/startup.ff_cold_rc_high` |
| ff_cold_rc_high | vref_v | 1.266 |  | 1 to 1.2 | missed (plan) | `signoff sim build/crossings/crossings.toml startup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/startup.ff_cold_rc_high` |
| tt | reference_ripple | 0.0063485 | uA | at most 0.5 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner tt --samples 0 -j 1 --out build/crossings/startup.tt` |
| tt | reference_csa | 3.0422 | uA | 2.97 to 3.39 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner tt --samples 0 -j 1 --out build/crossings/startup.tt` |
| tt | reference_track | 2.4625 | uA | 1.9 to 3.29 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner tt --samples 0 -j 1 --out build/crossings/startup.tt` |
| tt | startup | 9.8769 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner tt --samples 0 -j 1 --out build/crossings/startup.tt` |
| tt | vref_v | 1.255 |  | 1 to 1.2 | missed (plan) | `signoff sim build/crossings/crossings.toml startup --corner tt --samples 0 -j 1 --out build/crossings/startup.tt` |
| ss_cold | reference_ripple | 0.0088874 | uA | at most 0.5 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_cold --samples 0 -j 1 --out build/crossings/startup.ss_cold` |
| ss_cold | reference_csa | 3.0825 | uA | 2.97 to 3.39 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_cold --samples 0 -j 1 --out build/crossings/startup.ss_cold` |
| ss_cold | reference_track | 1.9085 | uA | 1.9 to 3.29 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_cold --samples 0 -j 1 --out build/crossings/startup.ss_cold` |
| ss_cold | startup | 7.9483 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_cold --samples 0 -j 1 --out build/crossings/startup.ss_cold` |
| ss_cold | vref_v | 1.291 |  | 1 to 1.2 | missed (plan) | `signoff sim build/crossings/crossings.toml startup --corner ss_cold --samples 0 -j 1 --out build/crossings/startup.ss_cold` |
| ss_hot | reference_ripple | 0.013776 | uA | at most 0.5 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_hot --samples 0 -j 1 --out build/crossings/startup.ss_hot` |
| ss_hot | reference_csa | 3.3893 | uA | 2.97 to 3.39 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_hot --samples 0 -j 1 --out build/crossings/startup.ss_hot` |
| ss_hot | reference_track | 3.258 | uA | 1.9 to 3.29 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_hot --samples 0 -j 1 --out build/crossings/startup.ss_hot` |
| ss_hot | startup | 11.357 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ss_hot --samples 0 -j 1 --out build/crossings/startup.ss_hot` |
| ss_hot | vref_v | 1.247 |  | 1 to 1.2 | missed (plan) | `signoff sim build/crossings/crossings.toml startup --corner ss_hot --samples 0 -j 1 --out build/crossings/startup.ss_hot` |
| ff_hot | reference_ripple | 0.0056564 | uA | at most 0.5 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_hot --samples 0 -j 1 --out build/crossings/startup.ff_hot` |
| ff_hot | reference_csa | 2.9741 | uA | 2.97 to 3.39 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_hot --samples 0 -j 1 --out build/crossings/startup.ff_hot` |
| ff_hot | reference_track | 3.2839 | uA | 1.9 to 3.29 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_hot --samples 0 -j 1 --out build/crossings/startup.ff_hot` |
| ff_hot | startup | 11.119 | uA | 5 to 20 | met on the schematic | `signoff sim build/crossings/crossings.toml startup --corner ff_hot --samples 0 -j 1 --out build/crossings/startup.ff_hot` |
| ff_hot | vref_v | 1.217 |  | 1 to 1.2 | missed (plan) | `signoff sim build/crossings/crossings.toml startup --corner ff_hot --samples 0 -j 1 --out build/crossings/startup.ff_hot` |

## OTA: ota

| corner | figure | value | unit | limit | status | command |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | a0_db | 52.61 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | a0_low_db | 56.53 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | ugf_follower_mhz | 9.746 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | pm_follower_deg | 77.84 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | pm_pad_deg | 73.38 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | a0_out_low_db | 67.91 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | a0_pad_db | 58.75 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ss_cold_rc_low | noise_nv | 15.69 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ota.ss_cold_rc_low` |
| ff_hot_1v7 | a0_db | 53.5 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | a0_low_db | 54.24 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | ugf_follower_mhz | 6.213 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | pm_follower_deg | 75.97 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | pm_pad_deg | 73.87 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | a0_out_low_db | 66.43 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | a0_pad_db | 63.35 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_hot_1v7 | noise_nv | 19.39 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/ota.ff_hot_1v7` |
| ff_cold_rc_high | a0_db | 56.58 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | a0_low_db | 57.53 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | ugf_follower_mhz | 7.021 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | pm_follower_deg | 88.93 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | pm_pad_deg | 80.75 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | a0_out_low_db | 68.63 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | a0_pad_db | 67 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| ff_cold_rc_high | noise_nv | 14.59 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/ota.ff_cold_rc_high` |
| tt | a0_db | 55.62 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | a0_low_db | 56.76 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | ugf_follower_mhz | 7.301 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | pm_follower_deg | 79.75 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | pm_pad_deg | 75.25 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | a0_out_low_db | 68.16 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | a0_pad_db | 65.5 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| tt | noise_nv | 16.92 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner tt --samples 0 -j 1 --out build/crossings/ota.tt` |
| ss_cold | a0_db | 54.2 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | a0_low_db | 56.97 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | ugf_follower_mhz | 6.619 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | pm_follower_deg | 87.49 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | pm_pad_deg | 80.32 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | a0_out_low_db | 68.04 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | a0_pad_db | 62.12 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_cold | noise_nv | 14.93 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/ota.ss_cold` |
| ss_hot | a0_db | 53.89 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | a0_low_db | 55.99 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | ugf_follower_mhz | 7.95 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | pm_follower_deg | 71.71 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | pm_pad_deg | 70.12 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | a0_out_low_db | 67.56 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | a0_pad_db | 61.67 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ss_hot | noise_nv | 19.78 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ss_hot --samples 0 -j 1 --out build/crossings/ota.ss_hot` |
| ff_hot | a0_db | 54.5 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | a0_low_db | 54.54 |  | at least 70 | missed (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | ugf_follower_mhz | 8.076 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | pm_follower_deg | 72.24 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | pm_pad_deg | 70.5 |  | at least 60 | met (plan) | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | a0_out_low_db | 66.97 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | a0_pad_db | 66.1 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |
| ff_hot | noise_nv | 19.5 |  |  | no target | `signoff sim build/crossings/crossings.toml ota --corner ff_hot --samples 0 -j 1 --out build/crossings/ota.ff_hot` |

## CSA: csa_pulse

| corner | figure | value | unit | limit | status | command |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | csao_rest_v | 0.7587 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low --schematic` |
| ss_cold_rc_low | csa_mv_fc | 12.51 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low --schematic` |
| ss_cold_rc_low | rise_ns | 42.28 |  | at most 50 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low --schematic` |
| ss_cold_rc_low | margin_rest_mv | 117 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low --schematic` |
| ss_cold_rc_low | margin_50fc_mv | -96.91 |  | at least 0 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low --schematic` |
| ss_cold_rc_low | margin_strobe_mv | 115.8 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold_rc_low --schematic` |
| ff_hot_1v7 | csao_rest_v | 1.08 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7 --schematic` |
| ff_hot_1v7 | csa_mv_fc | 10.9 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7 --schematic` |
| ff_hot_1v7 | rise_ns | 66.06 |  | at most 50 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7 --schematic` |
| ff_hot_1v7 | margin_rest_mv | 78.68 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7 --schematic` |
| ff_hot_1v7 | margin_50fc_mv | 78.32 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7 --schematic` |
| ff_hot_1v7 | margin_strobe_mv | 15.75 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot_1v7 --schematic` |
| ff_cold_rc_high | csao_rest_v | 1.036 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high --schematic` |
| ff_cold_rc_high | csa_mv_fc | 9.333 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high --schematic` |
| ff_cold_rc_high | rise_ns | 52.82 |  | at most 50 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high --schematic` |
| ff_cold_rc_high | margin_rest_mv | 155.9 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high --schematic` |
| ff_cold_rc_high | margin_50fc_mv | 155.7 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high --schematic` |
| ff_cold_rc_high | margin_strobe_mv | 142.1 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/csa_pulse.ff_cold_rc_high --schematic` |
| tt | csao_rest_v | 1.005 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt --schematic` |
| tt | csa_mv_fc | 10.8 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt --schematic` |
| tt | rise_ns | 51.85 |  | at most 50 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt --schematic` |
| tt | margin_rest_mv | 117.2 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt --schematic` |
| tt | margin_50fc_mv | 116.9 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt --schematic` |
| tt | margin_strobe_mv | 115.7 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner tt --samples 0 -j 1 --out build/crossings/csa_pulse.tt --schematic` |
| ss_cold | csao_rest_v | 0.7604 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold --schematic` |
| ss_cold | csa_mv_fc | 9.355 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold --schematic` |
| ss_cold | rise_ns | 55.12 |  | at most 50 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold --schematic` |
| ss_cold | margin_rest_mv | 125.5 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold --schematic` |
| ss_cold | margin_50fc_mv | 117.5 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold --schematic` |
| ss_cold | margin_strobe_mv | 124.2 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/csa_pulse.ss_cold --schematic` |
| ss_hot | csao_rest_v | 0.9954 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot --schematic` |
| ss_hot | csa_mv_fc | 12.68 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot --schematic` |
| ss_hot | rise_ns | 53.43 |  | at most 50 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot --schematic` |
| ss_hot | margin_rest_mv | 74.43 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot --schematic` |
| ss_hot | margin_50fc_mv | 73.96 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot --schematic` |
| ss_hot | margin_strobe_mv | 73.19 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ss_hot --schematic` |
| ff_hot | csao_rest_v | 1.272 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot --schematic` |
| ff_hot | csa_mv_fc | 12.6 |  |  | no target | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot --schematic` |
| ff_hot | rise_ns | 53.41 |  | at most 50 | missed (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot --schematic` |
| ff_hot | margin_rest_mv | 90.55 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot --schematic` |
| ff_hot | margin_50fc_mv | 90.07 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot --schematic` |
| ff_hot | margin_strobe_mv | 4.27 |  | at least 0 | met (plan) | `signoff sim build/crossings/crossings.toml csa_pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/csa_pulse.ff_hot --schematic` |

## channel: pulse

| corner | figure | value | unit | limit | status | command |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | gain | 11.322 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/pulse.ss_cold_rc_low` |
| ss_cold_rc_low | peaking | 0.73932 | us | 0.75 to 1.3 | missed on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/pulse.ss_cold_rc_low` |
| ss_cold_rc_low | undershoot_stretch | 0.14907 | % of peak | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/pulse.ss_cold_rc_low` |
| ss_cold_rc_low | peak_factor | 0.185 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/pulse.ss_cold_rc_low` |
| ff_hot_1v7 | gain | 9.6696 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/pulse.ff_hot_1v7` |
| ff_hot_1v7 | peaking | 1.0636 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/pulse.ff_hot_1v7` |
| ff_hot_1v7 | undershoot_stretch | 0.76204 | % of peak | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/pulse.ff_hot_1v7` |
| ff_hot_1v7 | peak_factor | 0.1894 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/pulse.ff_hot_1v7` |
| ff_cold_rc_high | gain | 8.623 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/pulse.ff_cold_rc_high` |
| ff_cold_rc_high | peaking | 1.24 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/pulse.ff_cold_rc_high` |
| ff_cold_rc_high | undershoot_stretch | 0 | % of peak | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/pulse.ff_cold_rc_high` |
| ff_cold_rc_high | peak_factor | 0.1902 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/pulse.ff_cold_rc_high` |
| tt | gain | 9.7809 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner tt --samples 0 -j 1 --out build/crossings/pulse.tt` |
| tt | peaking | 1.003 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner tt --samples 0 -j 1 --out build/crossings/pulse.tt` |
| tt | undershoot_stretch | 0.23836 | % of peak | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner tt --samples 0 -j 1 --out build/crossings/pulse.tt` |
| tt | peak_factor | 0.1871 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner tt --samples 0 -j 1 --out build/crossings/pulse.tt` |
| ss_cold | gain | 8.7026 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/pulse.ss_cold` |
| ss_cold | peaking | 1.228 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/pulse.ss_cold` |
| ss_cold | undershoot_stretch | 0 | % of peak | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/pulse.ss_cold` |
| ss_cold | peak_factor | 0.1924 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ss_cold --samples 0 -j 1 --out build/crossings/pulse.ss_cold` |
| ss_hot | gain | 11.289 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/pulse.ss_hot` |
| ss_hot | peaking | 0.79485 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/pulse.ss_hot` |
| ss_hot | undershoot_stretch | 0.75862 | % of peak | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/pulse.ss_hot` |
| ss_hot | peak_factor | 0.1834 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ss_hot --samples 0 -j 1 --out build/crossings/pulse.ss_hot` |
| ff_hot | gain | 11.132 | mV/fC | 8.5 to 11.5 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/pulse.ff_hot` |
| ff_hot | peaking | 0.80479 | us | 0.75 to 1.3 | met on the schematic | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/pulse.ff_hot` |
| ff_hot | undershoot_stretch | 1.0386 | % of peak | at most 3 | met on the schematic (stretch) | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/pulse.ff_hot` |
| ff_hot | peak_factor | 0.1819 |  |  | no target | `signoff sim build/crossings/crossings.toml pulse --corner ff_hot --samples 0 -j 1 --out build/crossings/pulse.ff_hot` |

## channel: headroom

| corner | figure | value | unit | limit | status | command |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | headroom | -62.342 | mV | at least 50 | missed on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/headroom.ss_cold_rc_low` |
| ss_cold_rc_low | headroom_weak | 140.44 | mV | at least 100 | met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/headroom.ss_cold_rc_low` |
| ss_cold_rc_low | margin_mv | -62.34 |  | at least 50 | missed (plan) | `signoff sim build/crossings/crossings.toml headroom --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/headroom.ss_cold_rc_low` |
| ss_cold_rc_low | weak_vds_mv | 140.4 |  | at least 100 | met (plan) | `signoff sim build/crossings/crossings.toml headroom --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/headroom.ss_cold_rc_low` |
| ff_hot_1v7 | headroom | 93.133 | mV | at least 50 | met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/headroom.ff_hot_1v7` |
| ff_hot_1v7 | headroom_weak | 148.93 | mV | at least 100 | met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/headroom.ff_hot_1v7` |
| ff_hot_1v7 | margin_mv | 93.13 |  | at least 50 | met (plan) | `signoff sim build/crossings/crossings.toml headroom --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/headroom.ff_hot_1v7` |
| ff_hot_1v7 | weak_vds_mv | 148.9 |  | at least 100 | met (plan) | `signoff sim build/crossings/crossings.toml headroom --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/headroom.ff_hot_1v7` |
| ff_cold_rc_high | headroom | 190.74 | mV | at least 50 | met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/headroom.ff_cold_rc_high` |
| ff_cold_rc_high | headroom_weak | 206.74 | mV | at least 100 | met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/headroom.ff_cold_rc_high` |
| ff_cold_rc_high | margin_mv | 190.7 |  | at least 50 | met (plan) | `signoff sim build/crossings/crossings.toml headroom --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/headroom.ff_cold_rc_high` |
| ff_cold_rc_high | weak_vds_mv | 206.7 |  | at least 100 | met (plan) | `signoff sim build/crossings/crossings.toml headroom --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/headroom.ff_cold_rc_high` |
| tt | headroom | 163.17 | mV | at least 50 | met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner tt --samples 0 -j 1 --out build/crossings/headroom.tt` |
| tt | headroom_weak | 176.95 | mV | at least 100 | met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner tt --samples 0 -j 1 --out build/crossings/headroom.tt` |
| tt | margin_mv | 163.2 |  | at least 50 | met (plan) | `signoff sim build/crossings/crossings.toml headroom --corner tt --samples 0 -j 1 --out build/crossings/headroom.tt` |
| tt | weak_vds_mv | 176.9 |  | at least 100 | met (plan) | `signoff sim build/crossings/crossings.toml headroom --corner tt --samples 0 -j 1 --out build/crossings/headroom.tt` |
| ss_cold | headroom | 135.1 | mV | at least 50 | met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ss_cold --samples 0 -j 1 --out build/crossings/headroom.ss_cold` |
| ss_cold | headroom_weak | 175.11 | mV | at least 100 | met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ss_cold --samples 0 -j 1 --out build/crossings/headroom.ss_cold` |
| ss_cold | margin_mv | 135.1 |  | at least 50 | met (plan) | `signoff sim build/crossings/crossings.toml headroom --corner ss_cold --samples 0 -j 1 --out build/crossings/headroom.ss_cold` |
| ss_cold | weak_vds_mv | 175.1 |  | at least 100 | met (plan) | `signoff sim build/crossings/crossings.toml headroom --corner ss_cold --samples 0 -j 1 --out build/crossings/headroom.ss_cold` |
| ss_hot | headroom | 72.748 | mV | at least 50 | met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ss_hot --samples 0 -j 1 --out build/crossings/headroom.ss_hot` |
| ss_hot | headroom_weak | 145.75 | mV | at least 100 | met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ss_hot --samples 0 -j 1 --out build/crossings/headroom.ss_hot` |
| ss_hot | margin_mv | 72.75 |  | at least 50 | met (plan) | `signoff sim build/crossings/crossings.toml headroom --corner ss_hot --samples 0 -j 1 --out build/crossings/headroom.ss_hot` |
| ss_hot | weak_vds_mv | 145.7 |  | at least 100 | met (plan) | `signoff sim build/crossings/crossings.toml headroom --corner ss_hot --samples 0 -j 1 --out build/crossings/headroom.ss_hot` |
| ff_hot | headroom | 108.7 | mV | at least 50 | met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ff_hot --samples 0 -j 1 --out build/crossings/headroom.ff_hot` |
| ff_hot | headroom_weak | 163.48 | mV | at least 100 | met on the schematic | `signoff sim build/crossings/crossings.toml headroom --corner ff_hot --samples 0 -j 1 --out build/crossings/headroom.ff_hot` |
| ff_hot | margin_mv | 108.7 |  | at least 50 | met (plan) | `signoff sim build/crossings/crossings.toml headroom --corner ff_hot --samples 0 -j 1 --out build/crossings/headroom.ff_hot` |
| ff_hot | weak_vds_mv | 163.5 |  | at least 100 | met (plan) | `signoff sim build/crossings/crossings.toml headroom --corner ff_hot --samples 0 -j 1 --out build/crossings/headroom.ff_hot` |

## channel: powerup

| corner | figure | value | unit | limit | status | command |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | powerup_out | 1.204 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/powerup.ss_cold_rc_low` |
| ss_cold_rc_low | powerup_csao | 0.75836 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/powerup.ss_cold_rc_low` |
| ss_cold_rc_low | powerup_ripple | 1.135e-05 | mV | at most 5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/powerup.ss_cold_rc_low` |
| ss_cold_rc_low | settle_fast_ms | 0.6803 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/powerup.ss_cold_rc_low` |
| ss_cold_rc_low | settle_slow_ms | 0.474 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/powerup.ss_cold_rc_low` |
| ff_hot_1v7 | powerup_out | 1.1606 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/powerup.ff_hot_1v7` |
| ff_hot_1v7 | powerup_csao | 1.0794 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/powerup.ff_hot_1v7` |
| ff_hot_1v7 | powerup_ripple | 6.3e-06 | mV | at most 5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/powerup.ff_hot_1v7` |
| ff_hot_1v7 | settle_fast_ms | 0.7842 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/powerup.ff_hot_1v7` |
| ff_hot_1v7 | settle_slow_ms | 0.4103 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot_1v7 --samples 0 -j 1 --out build/crossings/powerup.ff_hot_1v7` |
| ff_cold_rc_high | powerup_out | 1.2158 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/powerup.ff_cold_rc_high` |
| ff_cold_rc_high | powerup_csao | 1.0359 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/powerup.ff_cold_rc_high` |
| ff_cold_rc_high | powerup_ripple | 9.1e-06 | mV | at most 5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/powerup.ff_cold_rc_high` |
| ff_cold_rc_high | settle_fast_ms | 0.9123 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/powerup.ff_cold_rc_high` |
| ff_cold_rc_high | settle_slow_ms | 0.5855 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_cold_rc_high --samples 0 -j 1 --out build/crossings/powerup.ff_cold_rc_high` |
| tt | powerup_out | 1.1992 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner tt --samples 0 -j 1 --out build/crossings/powerup.tt` |
| tt | powerup_csao | 1.0046 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner tt --samples 0 -j 1 --out build/crossings/powerup.tt` |
| tt | powerup_ripple | 8.2e-06 | mV | at most 5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner tt --samples 0 -j 1 --out build/crossings/powerup.tt` |
| tt | settle_fast_ms | 0.7929 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner tt --samples 0 -j 1 --out build/crossings/powerup.tt` |
| tt | settle_slow_ms | 0.3989 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner tt --samples 0 -j 1 --out build/crossings/powerup.tt` |
| ss_cold | powerup_out | 1.1743 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold --samples 0 -j 1 --out build/crossings/powerup.ss_cold` |
| ss_cold | powerup_csao | 0.76018 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold --samples 0 -j 1 --out build/crossings/powerup.ss_cold` |
| ss_cold | powerup_ripple | 1.173e-05 | mV | at most 5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold --samples 0 -j 1 --out build/crossings/powerup.ss_cold` |
| ss_cold | settle_fast_ms | 0.9122 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold --samples 0 -j 1 --out build/crossings/powerup.ss_cold` |
| ss_cold | settle_slow_ms | 0.6958 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_cold --samples 0 -j 1 --out build/crossings/powerup.ss_cold` |
| ss_hot | powerup_out | 1.1902 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_hot --samples 0 -j 1 --out build/crossings/powerup.ss_hot` |
| ss_hot | powerup_csao | 0.99503 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_hot --samples 0 -j 1 --out build/crossings/powerup.ss_hot` |
| ss_hot | powerup_ripple | 1.146e-05 | mV | at most 5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ss_hot --samples 0 -j 1 --out build/crossings/powerup.ss_hot` |
| ss_hot | settle_fast_ms | 0.6728 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_hot --samples 0 -j 1 --out build/crossings/powerup.ss_hot` |
| ss_hot | settle_slow_ms | 0.3118 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ss_hot --samples 0 -j 1 --out build/crossings/powerup.ss_hot` |
| ff_hot | powerup_out | 1.2271 | V | 0.6 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot --samples 0 -j 1 --out build/crossings/powerup.ff_hot` |
| ff_hot | powerup_csao | 1.2713 | V | 0.5 to 1.5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot --samples 0 -j 1 --out build/crossings/powerup.ff_hot` |
| ff_hot | powerup_ripple | 1.9e-06 | mV | at most 5 | met on the schematic | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot --samples 0 -j 1 --out build/crossings/powerup.ff_hot` |
| ff_hot | settle_fast_ms | 0.6771 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot --samples 0 -j 1 --out build/crossings/powerup.ff_hot` |
| ff_hot | settle_slow_ms | 0.3018 |  |  | no target | `signoff sim build/crossings/crossings.toml powerup --corner ff_hot --samples 0 -j 1 --out build/crossings/powerup.ff_hot` |

## Missed

Every figure below missed its row or the plan's target, or was not measured.
A run that measured nothing gives signoff's reason. Each case stays listed
in signoff/pending until its block is mended.

- csa_pulse at ff_cold_rc_high: rise_ns
- csa_pulse at ff_hot: rise_ns
- csa_pulse at ff_hot_1v7: rise_ns
- csa_pulse at ss_cold: rise_ns
- csa_pulse at ss_cold_rc_low: margin_50fc_mv
- csa_pulse at ss_hot: rise_ns
- csa_pulse at tt: rise_ns
- headroom at ss_cold_rc_low: headroom
- headroom at ss_cold_rc_low: margin_mv
- ota at ff_cold_rc_high: a0_db
- ota at ff_cold_rc_high: a0_low_db
- ota at ff_hot: a0_db
- ota at ff_hot: a0_low_db
- ota at ff_hot_1v7: a0_db
- ota at ff_hot_1v7: a0_low_db
- ota at ss_cold: a0_db
- ota at ss_cold: a0_low_db
- ota at ss_cold_rc_low: a0_db
- ota at ss_cold_rc_low: a0_low_db
- ota at ss_hot: a0_db
- ota at ss_hot: a0_low_db
- ota at tt: a0_db
- ota at tt: a0_low_db
- pulse at ss_cold_rc_low: peaking
- startup at ff_cold_rc_high: reference_csa
- startup at ff_cold_rc_high: reference_ripple
- startup at ff_cold_rc_high: vref_v
- startup at ff_hot: vref_v
- startup at ff_hot_1v7: reference_csa
- startup at ff_hot_1v7: reference_ripple
- startup at ss_cold: vref_v
- startup at ss_cold_rc_low: reference_csa
- startup at ss_cold_rc_low: reference_ripple
- startup at ss_cold_rc_low: vref_v
- startup at ss_hot: vref_v
- startup at tt: vref_v
