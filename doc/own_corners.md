# Own rows at every corner

From `make own-corners`, extracted netlists of the output stage and bias block and schematics of the other blocks. CI runs each of these rows at its binding corner only. Rows that the specification states at one corner (pdc_hi at tt) are shown here at every corner as well.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Psat at 9 GHz, +5 dBm drive, high range | at least 14 | 16.267 | dBm | ss_cold | 16.267 | 19.215 | met |
| PAE at 9 GHz, +5 dBm drive, high range | at least 15 | 26.555 | % | ss_cold | 26.555 | 34.329 | met |
| Peak collector-emitter voltage of every output HBT, +5 dBm drive, high range | at most 3.5 | 2.8911 | V | ff_cold | 2.3405 | 2.8911 | met |
| DC power at 9 GHz, +5 dBm drive, high range | at most 200 | 233.89 | mW | ff_cold | 147.5 | 233.89 | missed |
| Driver mean collector current at the +5 dBm drive over its quiescent current, high range | at most 1.5 | 0.9807 |  | tt | 0.9678 | 0.9807 | met |
| Collector common mode over differential at 9 GHz, driven, high range | at most 0.05 | 0.0058 |  | ff_cold | 0.0047 | 0.0058 | met |
| Largest excursion of the vco and vcd one-cycle mean under the +5 dBm drive, high range | at most 20 | 17.895 | mV | ff_cold | 8.7604 | 17.895 | met |
| Peak collector-base voltage of every output HBT (the kit's vbc_max), +5 dBm drive, high range | at most 5.1 | 2.3214 | V | ff_cold | 1.5662 | 2.3214 | met |
| Driver stack headroom, the saturation edge at the bench temperature less the largest forward base-collector voltage of tail, pair and cascode, settled | at least 0.1 | 0.119 | V | ss_hot | 0.119 | 0.2153 | met |
| Output power at 6 GHz, +5 dBm drive, high range | at least 14 | 15.681 | dBm | ff_cold f0=6000000000.0 tstop=3.5e-08 | 15.681 | 17.885 | met |
| Output power at 12 GHz, +5 dBm drive, high range | at least 14 | 15.886 | dBm | ss_cold f0=12000000000.0 | 15.886 | 18.641 | met |
| Peak collector-emitter voltage of every output HBT at 6 GHz, +5 dBm drive, high range | at most 3.5 | 3.0722 | V | ff_cold f0=6000000000.0 tstop=3.5e-08 | 2.4558 | 3.0722 | met |
| Peak collector-emitter voltage of every output HBT at 12 GHz, +5 dBm drive, high range | at most 3.5 | 2.8057 | V | ff_cold f0=12000000000.0 | 2.3781 | 2.8057 | met |
| Output power at 7.5 GHz, +5 dBm drive, high range | at least 14 | 14.406 | dBm | ss_cold f0=7500000000.0 | 14.406 | 19.495 | met |
| Peak collector-emitter voltage of every output HBT at 6.5 GHz, +5 dBm drive, high range | at most 3.5 | 3.1763 | V | ff_cold f0=6500000000.0 | 2.2613 | 3.1763 | met |
| Peak collector-emitter voltage of every output HBT with no supply feed inductance, +5 dBm drive, high range | at most 3.5 | 2.9164 | V | ff_cold lfeed=0 | 2.4061 | 2.9164 | met |
| Peak collector-emitter voltage of every output HBT with 0.5 nH of supply feed, +5 dBm drive, high range | at most 3.5 | 2.8862 | V | ff_cold lfeed=5e-10 | 2.3281 | 2.8862 | met |
| High range over low range output power at the +5 dBm drive | at least 4 | 5.8536 | dB | ff_cold | 5.8536 | 7.0535 | met |
| Low-range DC power over high-range DC power at the +5 dBm drive | at most 0.6 | 0.5198 |  | ss_hot | 0.5113 | 0.5198 | met |
| Output power after enable by iref with the drive present, 9 GHz, high range | at least 14 | 16.279 | dBm | ss_cold tstop=5e-08 | 16.279 | 19.217 | met |
| Peak collector-emitter voltage of every output HBT through enable by iref with the drive present | at most 3.5 |  | V |  |  |  | not measured |
| Peak collector-emitter voltage of every output HBT through enable by iref from an open pin with the drive present, 6 GHz, 85 C | at most 3.5 | 3.0613 | V | ff_cold f0=6000000000.0 rsink=1000000000.0 temp=85 tstop=4.5e-08 | 2.489 | 3.0613 | met |
