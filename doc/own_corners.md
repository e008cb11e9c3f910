# Own rows at every corner

From `make own-corners`, schematic netlists. CI runs each of these rows at its binding corner only. Rows that the specification states at one corner (pdc_hi at tt) are shown here at every corner as well.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Psat at 9 GHz, +5 dBm drive, high range | at least 14 | 15.743 | dBm | ss_cold | 15.743 | 19.203 | met on the schematic |
| PAE at 9 GHz, +5 dBm drive, high range | at least 15 | 23.739 | % | ss_cold | 23.739 | 34.914 | met on the schematic |
| Peak collector-emitter voltage of every output HBT, +5 dBm drive, high range | at most 3.5 | 3.3339 | V | ff_cold | 2.6424 | 3.3339 | met on the schematic |
| DC power at the +5 dBm drive, high range | at most 200 | 229.34 | mW | ff_cold | 144.73 | 229.34 | missed on the schematic |
| Driver mean collector current at the +5 dBm drive over its quiescent current, high range | at most 1.5 | 0.9814 |  | tt | 0.969 | 0.9814 | met on the schematic |
| Collector common mode over differential at 9 GHz, driven, high range | at most 0.05 | 0.0059 |  | ff_cold | 0.0047 | 0.0059 | met on the schematic |
| Largest excursion of the vco and vcd one-cycle mean under the +5 dBm drive, high range | at most 20 | 13.378 | mV | ff_cold | 8.4256 | 13.378 | met on the schematic |
| Peak collector-base voltage of every output HBT (the kit's vbc_max), +5 dBm drive, high range | at most 5.1 | 2.5983 | V | ff_cold | 1.8698 | 2.5983 | met on the schematic |
| Driver stack headroom, the saturation edge at the bench temperature less the largest forward base-collector voltage of tail, pair and cascode, settled | at least 0.1 | 0.1129 | V | ss_hot | 0.1129 | 0.221 | met on the schematic |
| Output power at 6 GHz, +5 dBm drive, high range | at least 14 | 14.874 | dBm | ss_cold f0=6000000000.0 | 14.874 | 16.553 | met on the schematic |
| Output power at 12 GHz, +5 dBm drive, high range | at least 14 | 14.009 | dBm | ss_cold f0=12000000000.0 | 14.009 | 18.713 | met on the schematic |
| Peak collector-emitter voltage of every output HBT at 6 GHz, +5 dBm drive, high range | at most 3.5 | 2.7826 | V | ff_cold f0=6000000000.0 | 2.2929 | 2.7826 | met on the schematic |
| Peak collector-emitter voltage of every output HBT at 12 GHz, +5 dBm drive, high range | at most 3.5 | 3.285 | V | ff_cold f0=12000000000.0 | 2.4092 | 3.285 | met on the schematic |
| Peak collector-emitter voltage of every output HBT with no supply feed inductance, +5 dBm drive, high range | at most 3.5 | 3.3617 | V | ff_cold lfeed=0 | 2.6898 | 3.3617 | met on the schematic |
| Peak collector-emitter voltage of every output HBT with 0.5 nH of supply feed, +5 dBm drive, high range | at most 3.5 | 3.3509 | V | ff_cold lfeed=5e-10 | 2.6375 | 3.3509 | met on the schematic |
| High range over low range output power at the +5 dBm drive | at least 4 | 5.7396 | dB | ss_hot | 5.7396 | 6.0926 | met on the schematic |
| Low-range DC power over high-range DC power at the +5 dBm drive | at most 0.6 | 0.5642 |  | ss_hot | 0.5443 | 0.5642 | met on the schematic |
| Output power after enable by iref with the drive present, 9 GHz, high range | at least 14 |  | dBm |  |  |  | not measured |
| Peak collector-emitter voltage of every output HBT through enable by iref with the drive present | at most 3.5 |  | V |  |  |  | not measured |
