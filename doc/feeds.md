# Interior supply feeds

From `make feeds`, schematic netlists, with lfeed at 0.05e-9,0.1e-9,0.2e-9 H.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Small-signal gain, 6 to 12 GHz, high range | at least 15 | 16.355 | dB | ss_hot lfeed=5e-11 | 16.355 | 20.329 | met on the schematic |
| Stability mu above 1, 0.1 to 30 GHz, differential input, high range | at least 1 | 1.0669 |  | tt lfeed=5e-11 | 1.0669 | 1.0669 | met on the schematic |
| Stability mu above 1, 0.1 to 30 GHz, common-mode input, high range | at least 1 | 1.0669 |  | tt lfeed=5e-11 | 1.0669 | 1.0669 | met on the schematic |
| Input reflection to 100 ohms differential, 6 to 12 GHz | at most -8 | -10.341 | dB | ff_cold lfeed=5e-11 | -12.171 | -10.341 | met on the schematic (stretch) |
| Lower 3 dB edge of the small-signal gain | at most 5 | 7.491 | GHz | ss_cold lfeed=5e-11 | 5.541 | 7.491 | missed on the schematic (stretch) |
| Upper 3 dB edge of the small-signal gain | at least 13 | 12.159 | GHz | ss_hot lfeed=5e-11 | 12.159 | 13.93 | missed on the schematic (stretch) |
| Ring-down after current kicks into the centre taps, collectors and cascode bases, high range | at most -6 | -45.49 | dB | ff_cold lfeed=5e-11 | -46.82 | -45.49 | met on the schematic |
