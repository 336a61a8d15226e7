| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 12 | 13.391 | dB | ss_hot | 13.391 | 14.827 | met |
| S21 at 2.44 GHz | at least 12 | 14.609 | dB | tt sample 2 | 14.609 | 14.878 | met |
| core current sigma over mean, 16 mismatch samples | at most 0.04 | 0.017369 |  | tt, sigma/mean of 16 samples | 0.017369 | 0.017369 | met |
| NF over 2.40 to 2.48 GHz, from .noise | at least 0, at most 4 | 2.3954 | dB | ss_hot | 1.8388 | 2.3954 | met |
| \|delta\|, greatest over 0.1 to 10 GHz | at least 0, at most 1 |  |  |  |  |  | not measured |
