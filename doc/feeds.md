# Interior supply feeds

From `make feeds`, extracted netlists of the output stage and bias block and schematics of the other blocks, with lfeed at 0.05e-9,0.1e-9,0.2e-9 H.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Small-signal gain, 6 to 12 GHz, high range | at least 15 | 15.341 | dB | ss_hot lfeed=5e-11 | 15.341 | 20.231 | met |
| Stability mu above 1, 0.1 to 30 GHz, differential input, high range | at least 1 | 1.0223 |  | ss_cold lfeed=5e-11 | 1.0223 | 1.0677 | met |
| Stability mu above 1, 0.1 to 30 GHz, common-mode input, high range | at least 1 | 1.0225 |  | ss_cold lfeed=5e-11 | 1.0225 | 1.0677 | met |
| Input reflection to 100 ohms differential, 6 to 12 GHz | at most -8 | -10.339 | dB | ff_cold lfeed=5e-11 | -12.166 | -10.339 | met (stretch) |
| Lower 3 dB edge of the small-signal gain | at most 5 | 9.461 | GHz | ff_cold lfeed=5e-11 | 9.081 | 9.461 | missed (stretch) |
| Upper 3 dB edge of the small-signal gain | at least 13 | 12.307 | GHz | ss_hot lfeed=5e-11 | 12.307 | 13.63 | missed (stretch) |
| Ring-down after current kicks into the centre taps, collectors and cascode bases, high range | at most -6 | -34 | dB | ss_hot lfeed=5e-11 | -44.5 | -34 | met |
