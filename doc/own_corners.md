# Own rows at every corner

From `make own-corners`, schematic netlists. CI runs each of these rows at its binding corner only.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Psat at 9 GHz, +5 dBm drive, high range | at least 14 | 15.735 | dBm | ss_cold | 15.735 | 19.211 | met on the schematic |
| PAE at 9 GHz, +5 dBm drive, high range | at least 15 | 23.711 | % | ss_cold | 23.711 | 34.949 | met on the schematic |
| Peak collector-emitter voltage of every output HBT, +5 dBm drive, high range | at most 3.5 | 3.3379 | V | ff_cold | 2.6434 | 3.3379 | met on the schematic |
| DC power at the +5 dBm drive, high range | at most 200 | 229.54 | mW | ff_cold | 144.63 | 229.54 | missed on the schematic |
| Driver mean collector current at the +5 dBm drive over its quiescent current, high range | at most 1.5 | 0.9815 |  | tt | 0.9692 | 0.9815 | met on the schematic |
| Collector common mode over differential at 9 GHz, driven, high range | at most 0.05 | 0.0059 |  | ff_cold | 0.0047 | 0.0059 | met on the schematic |
| Largest excursion of the vco and vcd one-cycle mean under the +5 dBm drive, high range | at most 20 | 13.385 | mV | ff_cold | 8.3991 | 13.385 | met on the schematic |
| Peak collector-base voltage of every output HBT (the kit's vbc_max), +5 dBm drive, high range | at most 5.1 | 2.6001 | V | ff_cold | 1.8704 | 2.6001 | met on the schematic |
| Driver stack headroom, the saturation edge at the bench temperature less the largest forward base-collector voltage of tail, pair and cascode, settled | at least 0.1 | 0.0651 | V | ss_hot | 0.0651 | 0.1765 | missed on the schematic |
| Output power at 6 GHz, +5 dBm drive, high range | at least 14 | 14.883 | dBm | ss_cold f0=6000000000.0 | 14.883 | 16.561 | met on the schematic |
| Output power at 12 GHz, +5 dBm drive, high range | at least 14 | 14.026 | dBm | ss_cold f0=12000000000.0 | 14.026 | 18.721 | met on the schematic |
| Peak collector-emitter voltage of every output HBT at 6 GHz, +5 dBm drive, high range | at most 3.5 | 2.7827 | V | ff_cold f0=6000000000.0 | 2.2932 | 2.7827 | met on the schematic |
| Peak collector-emitter voltage of every output HBT at 12 GHz, +5 dBm drive, high range | at most 3.5 | 3.2872 | V | ff_cold f0=12000000000.0 | 2.409 | 3.2872 | met on the schematic |
| Peak collector-emitter voltage of every output HBT with no supply feed inductance, +5 dBm drive, high range | at most 3.5 | 3.3645 | V | ff_cold lfeed=0 | 2.6917 | 3.3645 | met on the schematic |
| Peak collector-emitter voltage of every output HBT with 0.5 nH of supply feed, +5 dBm drive, high range | at most 3.5 | 3.3506 | V | ff_cold lfeed=5e-10 | 2.6383 | 3.3506 | met on the schematic |
| High range over low range output power at the +5 dBm drive | at least 4 | 4.6409 | dB | ff_cold | 4.6409 | 5.0366 | met on the schematic |
| Low-range DC power over high-range DC power at the +5 dBm drive | at most 0.6 | 0.6191 |  | ss_hot | 0.6059 | 0.6191 | missed on the schematic |
| Output power after enable by iref with the drive present, 9 GHz, high range | at least 14 |  | dBm |  |  |  | not measured |
| Peak collector-emitter voltage of every output HBT through enable by iref with the drive present | at most 3.5 |  | V |  |  |  | not measured |
