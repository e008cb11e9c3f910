# Own rows at every corner

From `make own-corners`, schematic netlists. CI runs each of these rows at its binding corner only. Rows that the specification states at one corner (pdc_hi at tt) are shown here at every corner as well.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Psat at 9 GHz, +5 dBm drive, high range | at least 14 | 15.741 | dBm | ss_cold | 15.741 | 19.209 | met on the schematic |
| PAE at 9 GHz, +5 dBm drive, high range | at least 15 | 23.741 | % | ss_cold | 23.741 | 34.946 | met on the schematic |
| Peak collector-emitter voltage of every output HBT, +5 dBm drive, high range | at most 3.5 | 3.3385 | V | ff_cold | 2.6458 | 3.3385 | met on the schematic |
| DC power at the +5 dBm drive, high range | at most 200 | 229.47 | mW | ff_cold | 144.68 | 229.47 | missed on the schematic |
| Driver mean collector current at the +5 dBm drive over its quiescent current, high range | at most 1.5 | 0.9814 |  | tt | 0.969 | 0.9814 | met on the schematic |
| Collector common mode over differential at 9 GHz, driven, high range | at most 0.05 | 0.0059 |  | ff_cold | 0.0047 | 0.0059 | met on the schematic |
| Largest excursion of the vco and vcd one-cycle mean under the +5 dBm drive, high range | at most 20 | 13.385 | mV | ff_cold | 8.4093 | 13.385 | met on the schematic |
| Peak collector-base voltage of every output HBT (the kit's vbc_max), +5 dBm drive, high range | at most 5.1 | 2.6004 | V | ff_cold | 1.8732 | 2.6004 | met on the schematic |
| Driver stack headroom, the saturation edge at the bench temperature less the largest forward base-collector voltage of tail, pair and cascode, settled | at least 0.1 | 0.1137 | V | ss_hot | 0.1137 | 0.2201 | met on the schematic |
| Output power at 6 GHz, +5 dBm drive, high range | at least 14 | 14.881 | dBm | ss_cold f0=6000000000.0 | 14.881 | 16.556 | met on the schematic |
| Output power at 12 GHz, +5 dBm drive, high range | at least 14 | 14.029 | dBm | ss_cold f0=12000000000.0 | 14.029 | 18.72 | met on the schematic |
| Peak collector-emitter voltage of every output HBT at 6 GHz, +5 dBm drive, high range | at most 3.5 | 2.7819 | V | ff_cold f0=6000000000.0 | 2.2931 | 2.7819 | met on the schematic |
| Peak collector-emitter voltage of every output HBT at 12 GHz, +5 dBm drive, high range | at most 3.5 | 3.2872 | V | ff_cold f0=12000000000.0 | 2.4101 | 3.2872 | met on the schematic |
| Peak collector-emitter voltage of every output HBT with no supply feed inductance, +5 dBm drive, high range | at most 3.5 | 3.3645 | V | ff_cold lfeed=0 | 2.6941 | 3.3645 | met on the schematic |
| Peak collector-emitter voltage of every output HBT with 0.5 nH of supply feed, +5 dBm drive, high range | at most 3.5 | 3.3521 | V | ff_cold lfeed=5e-10 | 2.6405 | 3.3521 | met on the schematic |
| High range over low range output power at the +5 dBm drive | at least 4 | 5.7314 | dB | ss_hot | 5.7314 | 6.0913 | met on the schematic |
| Low-range DC power over high-range DC power at the +5 dBm drive | at most 0.6 | 0.5648 |  | ss_hot | 0.5443 | 0.5648 | met on the schematic |
| Output power after enable by iref with the drive present, 9 GHz, high range | at least 14 |  | dBm |  |  |  | not measured |
| Peak collector-emitter voltage of every output HBT through enable by iref with the drive present | at most 3.5 |  | V |  |  |  | not measured |
