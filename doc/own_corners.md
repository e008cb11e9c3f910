# Own rows at every corner

From `make own-corners`, extracted netlists of the output stage and bias block and schematics of the other blocks. CI runs each of these rows at its binding corner only. Rows that the specification states at one corner (pdc_hi at tt) are shown here at every corner as well.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Psat at 9 GHz, +5 dBm drive, high range | at least 14 | 15.79 | dBm | ss_cold | 15.79 | 19.566 | met |
| PAE at 9 GHz, +5 dBm drive, high range | at least 15 | 24.232 | % | ss_cold | 24.232 | 38.047 | met |
| Peak collector-emitter voltage of every output HBT, +5 dBm drive, high range | at most 3.5 | 3.21 | V | ff_cold | 2.5401 | 3.21 | met |
| DC power at the +5 dBm drive, high range | at most 200 | 229.53 | mW | ff_cold | 143.48 | 229.53 | missed |
| Driver mean collector current at the +5 dBm drive over its quiescent current, high range | at most 1.5 | 0.9849 |  | tt | 0.9744 | 0.9849 | met |
| Collector common mode over differential at 9 GHz, driven, high range | at most 0.05 | 0.0061 |  | ff_cold | 0.0047 | 0.0061 | met |
| Largest excursion of the vco and vcd one-cycle mean under the +5 dBm drive, high range | at most 20 | 13.396 | mV | ff_cold | 8.2995 | 13.396 | met |
| Peak collector-base voltage of every output HBT (the kit's vbc_max), +5 dBm drive, high range | at most 5.1 | 2.4919 | V | ff_cold | 1.7607 | 2.4919 | met |
| Driver stack headroom, the saturation edge at the bench temperature less the largest forward base-collector voltage of tail, pair and cascode, settled | at least 0.1 | 0.1128 | V | ss_hot | 0.1128 | 0.2211 | met |
| Output power at 6 GHz, +5 dBm drive, high range | at least 14 | 15.225 | dBm | ff_cold f0=6000000000.0 | 15.225 | 17.12 | met |
| Output power at 12 GHz, +5 dBm drive, high range | at least 14 | 14.802 | dBm | ss_cold f0=12000000000.0 | 14.802 | 19.166 | met |
| Peak collector-emitter voltage of every output HBT at 6 GHz, +5 dBm drive, high range | at most 3.5 | 3.0696 | V | ff_cold f0=6000000000.0 | 2.435 | 3.0696 | met |
| Peak collector-emitter voltage of every output HBT at 12 GHz, +5 dBm drive, high range | at most 3.5 | 3.1561 | V | ff_cold f0=12000000000.0 | 2.4275 | 3.1561 | met |
| Peak collector-emitter voltage of every output HBT with no supply feed inductance, +5 dBm drive, high range | at most 3.5 | 3.1985 | V | ff_cold lfeed=0 | 2.5839 | 3.1985 | met |
| Peak collector-emitter voltage of every output HBT with 0.5 nH of supply feed, +5 dBm drive, high range | at most 3.5 | 3.2159 | V | ff_cold lfeed=5e-10 | 2.5357 | 3.2159 | met |
| High range over low range output power at the +5 dBm drive | at least 4 | 6.6699 | dB | ss_hot | 6.6699 | 7.0388 | met |
| Low-range DC power over high-range DC power at the +5 dBm drive | at most 0.6 | 0.5306 |  | ss_hot | 0.5012 | 0.5306 | met |
| Output power after enable by iref with the drive present, 9 GHz, high range | at least 14 |  | dBm |  |  |  | not measured |
| Peak collector-emitter voltage of every output HBT through enable by iref with the drive present | at most 3.5 |  | V |  |  |  | not measured |
