# Records

Records too long for CI are make targets, and their results are kept here.

## Burst SNR against input level

`make records` runs the model bench at the five corners with `signoff sim signoff/speedbalun.toml model` (the core extracted) into build/records, which saves the model's parameters, and passes a wake-up burst through the model at 13 input levels with `python3 -m model snr`. The burst is a 10 MHz IF keyed on and off at 2 Mb/s: a 512-bit 1010 preamble and a 3584-bit address from a fixed seed, 2.048 ms in all. The input noise is drawn from a seeded generator at the model's input density (noise seed 1), and the SNR is the on-bit signal power over the noise power at the output, both taken in a 4 MHz band centred on the IF.

The table below was made by `make records` at commit 24e11f0 on 2026-12-25, and again, with the same figures, within `make curves` at commit b7c3007. Every level and corner ran.

| input peak (uV) | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| 10 | -8.8 | -9.3 | -9.3 | -9.8 | -9.5 |
| 18 | -3.8 | -4.3 | -4.3 | -4.8 | -4.5 |
| 32 | 1.2 | 0.7 | 0.7 | 0.2 | 0.5 |
| 56 | 6.2 | 5.7 | 5.7 | 5.2 | 5.5 |
| 100 | 11.2 | 10.7 | 10.7 | 10.2 | 10.5 |
| 178 | 16.2 | 15.7 | 15.7 | 15.2 | 15.5 |
| 316 | 21.2 | 20.7 | 20.7 | 20.2 | 20.5 |
| 562 | 26.2 | 25.7 | 25.7 | 25.2 | 25.5 |
| 1000 | 31.2 | 30.7 | 30.7 | 30.2 | 30.5 |
| 1778 | 36.2 | 35.7 | 35.7 | 35.2 | 35.5 |
| 3162 | 41.2 | 40.7 | 40.7 | 40.2 | 40.5 |
| 5623 | 46.2 | 45.7 | 45.7 | 45.2 | 45.5 |
| 10000 | 51.2 | 50.7 | 50.7 | 50.2 | 50.5 |

The model is linear, so the SNR rises by exactly 20 dB a decade, and it follows the input noise of each corner (9.3 nV/rtHz at tt, 10.5 at fs_hot). An input of about 30 uV peak gives 0 dB in a 4 MHz band. The model holds no large-signal limit. At the largest level here the differential output is about 45 mVpp, far below the 0.5 Vpp of the THD row, where the transistors give about -19 dBc.
