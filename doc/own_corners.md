# Own rows at every corner

From `make own-corners`, extracted netlists of the output stage and bias block and schematics of the other blocks. CI runs each of these rows at its binding corner only. Rows that the specification states at one corner (pdc_hi at tt) are shown here at every corner as well.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Psat at 9 GHz, +5 dBm drive, high range | at least 14 | 16.274 | dBm | ss_cold | 16.274 | 19.086 | met |
| PAE at 9 GHz, +5 dBm drive, high range | at least 15 | 26.395 | % | ss_cold | 26.395 | 33.128 | met |
| Peak collector-emitter voltage of every output HBT, +5 dBm drive, high range | at most 3.5 | 2.8014 | V | ff_cold | 2.3076 | 2.8014 | met |
| DC power at 9 GHz, +5 dBm drive, high range | at most 200 | 235.01 | mW | ff_cold | 148.68 | 235.01 | missed |
| Driver mean collector current at the +5 dBm drive over its quiescent current, high range | at most 1.5 | 0.9806 |  | tt | 0.9678 | 0.9806 | met |
| Collector common mode over differential at 9 GHz, driven, high range | at most 0.05 | 0.0057 |  | ff_cold | 0.0046 | 0.0057 | met |
| Largest excursion of the vco and vcd one-cycle mean under the +5 dBm drive, high range | at most 20 | 16.454 | mV | ss_hot | 8.7842 | 16.454 | met |
| Peak collector-base voltage of every output HBT (the kit's vbc_max), +5 dBm drive, high range | at most 5.1 | 2.2258 | V | ff_cold | 1.5253 | 2.2258 | met |
| Driver stack headroom, the saturation edge at the bench temperature less the largest forward base-collector voltage of tail, pair and cascode, settled | at least 0.1 | 0.1192 | V | ss_hot | 0.1192 | 0.2155 | met |
| Output power at 6 GHz, +5 dBm drive, high range | at least 14 | 16.024 | dBm | ff_cold f0=6000000000.0 tstop=3.5e-08 | 16.024 | 19.008 | met |
| Output power at 12 GHz, +5 dBm drive, high range | at least 14 | 15.984 | dBm | ss_cold f0=12000000000.0 | 15.984 | 18.549 | met |
| Peak collector-emitter voltage of every output HBT at 6 GHz, +5 dBm drive, high range | at most 3.5 | 3.0597 | V | ff_cold f0=6000000000.0 tstop=3.5e-08 | 2.4144 | 3.0597 | met |
| Peak collector-emitter voltage of every output HBT at 12 GHz, +5 dBm drive, high range | at most 3.5 | 2.7422 | V | ff_cold f0=12000000000.0 | 2.2828 | 2.7422 | met |
| Output power at 7.5 GHz, +5 dBm drive, high range | at least 14 | 14.405 | dBm | ss_cold f0=7500000000.0 | 14.405 | 19.383 | met |
| Peak collector-emitter voltage of every output HBT at 6.5 GHz, +5 dBm drive, high range | at most 3.5 | 3.1057 | V | ff_cold f0=6500000000.0 | 2.2283 | 3.1057 | met |
| Peak collector-emitter voltage of every output HBT at 6.25 GHz, 85 C, 0.5 nH of supply feed, +5 dBm drive, high range | at most 3.5 | 3.3705 | V | ff_cold f0=6250000000.0 lfeed=5e-10 temp=85 | 2.3413 | 3.3705 | met |
| Peak collector-emitter voltage of every output HBT with no supply feed inductance, +5 dBm drive, high range | at most 3.5 | 2.8309 | V | ff_cold lfeed=0 | 2.3713 | 2.8309 | met |
| Peak collector-emitter voltage of every output HBT with 0.5 nH of supply feed, +5 dBm drive, high range | at most 3.5 | 2.8053 | V | ff_cold lfeed=5e-10 | 2.2972 | 2.8053 | met |
| High range over low range output power at the +5 dBm drive | at least 4 | 5.6946 | dB | ff_cold | 5.6946 | 7.0392 | met |
| Low-range DC power over high-range DC power at the +5 dBm drive | at most 0.6 | 0.5233 |  | ff_cold | 0.5146 | 0.5233 | met |
| Output power after enable by iref with the drive present, 9 GHz, high range | at least 14 | 16.287 | dBm | ss_cold tstop=5e-08 | 16.287 | 19.089 | met |
| Peak collector-emitter voltage of every output HBT through enable by iref with the drive present | at most 3.5 |  | V |  |  |  | not measured |
| Peak collector-emitter voltage of every output HBT through enable by iref from an open pin with the drive present, 6 GHz, 85 C | at most 3.5 | 3.026 | V | ff_cold f0=6000000000.0 rsink=1000000000.0 temp=85 tstop=5e-08 | 2.4637 | 3.026 | met |
