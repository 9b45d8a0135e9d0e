# Records

Records too long for CI are make targets, and their results are kept here.

## Burst SNR against input level

`make records` runs the model bench at the five corners with `signoff sim signoff/speedbalun.toml model` (the core extracted) into build/records, which saves the model's parameters, and passes a wake-up burst through the model at 13 input levels with `python3 -m model snr`. The burst is a 10 MHz IF keyed on and off at 2 Mb/s: a 512-bit 1010 preamble and a 3584-bit address from a fixed seed, 2.048 ms in all. The input noise is drawn from a seeded generator at the model's input density (noise seed 1), and the SNR is the on-bit signal power over the noise power at the output, both taken in a 4 MHz band centred on the IF.

The table below was made by `make records`, within `make curves`, at commit c311f19 on 2026-12-25 (the design of commit 4cedc0e). Every level and corner ran.

| input peak (uV) | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|
| 10 | -10.1 | -10.1 | -9.8 | -10.3 | -10.2 |
| 18 | -5.1 | -5.1 | -4.8 | -5.3 | -5.2 |
| 32 | -0.1 | -0.1 | 0.2 | -0.3 | -0.2 |
| 56 | 4.9 | 4.9 | 5.2 | 4.7 | 4.8 |
| 100 | 9.9 | 9.9 | 10.2 | 9.7 | 9.8 |
| 178 | 14.9 | 14.9 | 15.2 | 14.7 | 14.8 |
| 316 | 19.9 | 19.9 | 20.2 | 19.7 | 19.8 |
| 562 | 24.9 | 24.9 | 25.2 | 24.7 | 24.8 |
| 1000 | 29.9 | 29.9 | 30.2 | 29.7 | 29.8 |
| 1778 | 34.9 | 34.9 | 35.2 | 34.7 | 34.8 |
| 3162 | 39.9 | 39.9 | 40.2 | 39.7 | 39.8 |
| 5623 | 44.9 | 44.9 | 45.2 | 44.7 | 44.8 |
| 10000 | 49.9 | 49.9 | 50.2 | 49.7 | 49.8 |

The model is linear, so the SNR rises by exactly 20 dB a decade, and it follows the input noise of each corner (10.5 to 11.1 nV/rtHz). An input of about 32 uV peak gives 0 dB in a 4 MHz band. The model holds no large-signal limit. At the largest level here the differential output is about 45 mVpp, far below the 0.5 Vpp of the THD row, where the transistors give about -19 dBc.
