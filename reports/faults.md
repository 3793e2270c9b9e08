This report is written by `bench/fault_effects.py`.

# Effects of the planted faults

`.venv/bin/python bench/fault_effects.py` ran at commit cc86919 on 2026-12-19. It wrote the CI sample's nets at every corner from the committed fixtures, applied each fault's patch with `patch -p1` to a copy of the package and measured that copy, and an unpatched one, each in a process of its own. The models are the chosen order of orders.toml, the stress order and, for the Arnoldi fault, the least number of blocks at s0 = 0 (of up to 12) whose faulty E fails the definite test. Every cell gives the faulty model, then the clean one of the same expansion points and blocks. κ(V) is the 2-norm condition number of the basis. E and G give the smallest over the largest eigenvalue, of the symmetric part where marked * (not symmetric to 1e-10). Moments counts the leading sink transfer moments about s = 0 that match the full net's to 1e-8, and the delay error is the worst over the sinks for a 5 ps ramp at the Liberty thresholds, both with the kit pin capacitances at the sinks. A reduced model's poles come from the general eigenproblem of its G and E. A figure that could not be computed refers to a note with the reason.

## One-sided projection

| Net | Corner | Model | q | κ(V) | E | G | Moments | Worst delay error (%) | Passivity | Worst Hermitian ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| dlclkp2_fan4_60um | tt_025C_1v80 | chosen 0/s x2 | 10 / 10 | 1 / 1 | 0.00271* / 0.474 | 1 / 0.0026 | 0 of 6 / 6 of 6 | 906 (s1_CLK) / 4.31e-10 (s1_CLK) | fails driver, sweep, symmetry / passes | -297 at 6.23e+10 rad/s / 3.25e-10 at 1.94e+17 rad/s |
| dlclkp2_fan4_60um | tt_025C_1v80 | stress 0/s x6 | 30 / 30 | 1 / 1 | -0.0305* / 0.381 | 1 / 0.000538 | 0 of 14 / 14 of 14 | 906 (s1_CLK) / 8.13e-11 (s1_CLK) | fails definite, driver, sweep, symmetry / passes | -297 at 6.23e+10 rad/s / 6.94e-12 at 1.38e+18 rad/s |
| dlclkp2_fan2_20um | tt_025C_1v80 | chosen 0/s x2 | 6 / 6 | 1 / 1 | 0.00447* / 0.434 | 1 / 0.00657 | 0 of 6 / 4 of 6 | 2.35e+03 (s1_GATE) / 9.68e-11 (s1_GATE) | fails driver, sweep, symmetry / passes | -2.1e+03 at 3.05e+11 rad/s / 7.29e-11 at 4.72e+17 rad/s |
| dlclkp2_fan2_20um | tt_025C_1v80 | stress 0/s x6 | 11 / 11 | 1 / 1 | -0.0236* / 0.418 | 1 / 0.00299 | 0 of 14 / 14 of 14 | 2.35e+03 (s1_GATE) / 8.97e-11 (s1_GATE) | fails definite, driver, sweep, symmetry / passes | -2.1e+03 at 3.06e+11 rad/s / 1.02e-11 at 1.28e+18 rad/s |
| sdlclkp4_fan8_240um | tt_025C_1v80 | chosen 0/s x2 | 18 / 18 | 1 / 1 | -0.00462* / 0.303 | 1 / 0.00075 | 0 of 6 / 6 of 6 | 5.28e+03 (s8_CLK) / 1.41e-05 (s4_GATE) | fails definite, driver, sweep, symmetry / passes | -32.6 at 3.28e+13 rad/s / 1.01e-09 at 7.89e+16 rad/s |
| sdlclkp4_fan8_240um | tt_025C_1v80 | stress 0/s x6 | 53 / 53 | 1 / 1 | -0.0174* / 0.241 | 1 / 0.000206 | 0 of 14 / 14 of 14 | 5.28e+03 (s8_CLK) / 3.42e-11 (s2_CLK) | fails definite, driver, sweep, symmetry / passes | -32.7 at 3.18e+13 rad/s / 1.61e-10 at 2.25e+17 rad/s |
| dlclkp2_loop_fan4_300um | tt_025C_1v80 | chosen 0/s x2 | 10 / 10 | 1 / 1 | -0.127* / 0.0714 | 1 / 0.0034 | 0 of 6 / 4 of 6 | note 1 / 0.000403 (s2_CLK) | fails definite, driver, sweep, symmetry / passes | -43.3 at 5.86e+13 rad/s / 1.45e-09 at 3.07e+16 rad/s |
| dlclkp2_loop_fan4_300um | tt_025C_1v80 | stress 0/s x6 | 30 / 30 | 1 / 1 | -0.291* / 0.0256 | 1 / 0.000419 | 0 of 14 / 14 of 14 | 192 (s1_CLK) / 4.19e-11 (s4_CLK) | fails definite, driver, sweep, symmetry / passes | -42.7 at 5.39e+13 rad/s / 1.8e-10 at 1.93e+17 rad/s |
| dlclkp2_fan2_1500um | tt_025C_1v80 | chosen 0/s x2 | 5 / 5 | 1 / 1 | 1.82e-05* / 0.12 | 1 / 0.000154 | 0 of 6 / 4 of 6 | 95.9 (s2_CLK) / 0.0246 (s2_CLK) | fails driver, sweep, symmetry / passes | -6.28 at 1.97e+12 rad/s / 8.53e-13 at 6.94e+16 rad/s |
| dlclkp2_fan2_1500um | tt_025C_1v80 | stress 0/s x6 | 13 / 13 | 1 / 1 | -0.00885* / 0.105 | 1 / 0.000154 | 0 of 14 / 14 of 14 | 96.1 (s2_CLK) / 3.6e-11 (s1_CLK) | fails definite, driver, sweep, symmetry / passes | -4.92 at 1.99e+12 rad/s / 2.01e-10 at 6.95e+16 rad/s |
| sdlclkp4_fan2_2800um | tt_025C_1v80 | chosen 0/s x3 | 7 / 7 | 1 / 1 | 4.46e-06* / 0.119 | 1 / 4.59e-05 | 0 of 8 / 7 of 8 | 97.9 (s2_CLK) / 2.25e-05 (s2_CLK) | fails driver, sweep, symmetry / passes | -5.76 at 2.71e+12 rad/s / 1.34e-12 at 6.94e+16 rad/s |
| sdlclkp4_fan2_2800um | tt_025C_1v80 | stress 0/s x6 | 13 / 13 | 1 / 1 | -0.00396* / 0.109 | 1 / 4.59e-05 | 0 of 14 / 14 of 14 | 97.9 (s2_CLK) / 7e-11 (s2_CLK) | fails definite, driver, sweep, symmetry / passes | -3.22 at 1.16e+12 rad/s / 5.34e-11 at 6.94e+16 rad/s |
| dlclkp2_fan4_60um | ss_100C_1v60 | chosen 0/s x2 | 10 / 10 | 1 / 1 | 0.000666* / 0.352 | 1 / 0.00219 | 0 of 6 / 6 of 6 | 505 (s1_CLK) / 1.84e-09 (s1_CLK) | fails driver, sweep, symmetry / passes | -135 at 3.39e+10 rad/s / 9.59e-10 at 1.24e+17 rad/s |
| dlclkp2_fan4_60um | ss_100C_1v60 | stress 0/s x6 | 30 / 30 | 1 / 1 | -0.0427* / 0.281 | 1 / 0.000418 | 0 of 14 / 14 of 14 | 505 (s1_CLK) / 5.73e-11 (s2_CLK) | fails definite, driver, sweep, symmetry / passes | -135 at 3.39e+10 rad/s / 1.62e-11 at 9.67e+17 rad/s |
| dlclkp2_fan2_20um | ss_100C_1v60 | chosen 0/s x2 | 6 / 6 | 1 / 1 | -0.000961* / 0.319 | 1 / 0.0042 | 0 of 6 / 5 of 6 | 1.08e+03 (s1_GATE) / 1.01e-10 (s2_CLK) | fails definite, driver, sweep, symmetry / passes | -615 at 1.29e+11 rad/s / 1.73e-10 at 3.11e+17 rad/s |
| dlclkp2_fan2_20um | ss_100C_1v60 | stress 0/s x6 | 11 / 11 | 1 / 1 | -0.0405* / 0.309 | 1 / 0.00188 | 0 of 14 / 14 of 14 | 1.08e+03 (s1_GATE) / 8.55e-11 (s2_CLK) | fails definite, driver, sweep, symmetry / passes | -615 at 1.29e+11 rad/s / 2.2e-11 at 8.79e+17 rad/s |
| sdlclkp4_fan8_240um | ss_100C_1v60 | chosen 0/s x2 | 18 / 18 | 1 / 1 | -0.01* / 0.204 | 1 / 0.000784 | 0 of 6 / 6 of 6 | 5.59e+03 (s8_CLK) / 1.71e-05 (s3_CLK) | fails definite, driver, sweep, symmetry / passes | -9.54 at 8.47e+12 rad/s / 7.37e-09 at 3.48e+16 rad/s |
| sdlclkp4_fan8_240um | ss_100C_1v60 | stress 0/s x6 | 53 / 53 | 1 / 1 | -0.0246* / 0.176 | 1 / 0.000198 | 0 of 14 / 14 of 14 | 5.59e+03 (s8_CLK) / 1.2e-11 (s6_CLK) | fails definite, driver, sweep, symmetry / passes | -9.54 at 8.08e+12 rad/s / 4.07e-10 at 1.57e+17 rad/s |
| dlclkp2_loop_fan4_300um | ss_100C_1v60 | chosen 0/s x2 | 10 / 10 | 1 / 1 | -0.114* / 0.0618 | 1 / 0.00358 | 0 of 6 / 4 of 6 | 151 (s1_CLK) / 0.00024 (s1_CLK) | fails definite, driver, sweep, symmetry / passes | -15.5 at 2.27e+09 rad/s / 1.93e-08 at 1.15e+16 rad/s |
| dlclkp2_loop_fan4_300um | ss_100C_1v60 | stress 0/s x6 | 30 / 30 | 1 / 1 | -0.296* / 0.0255 | 1 / 0.000372 | 0 of 14 / 14 of 14 | note 2 / 2.65e-11 (s3_GATE) | fails definite, driver, sweep, symmetry / passes | -15.5 at 2.27e+09 rad/s / 4.54e-10 at 1.23e+17 rad/s |
| dlclkp2_fan2_1500um | ss_100C_1v60 | chosen 0/s x2 | 5 / 5 | 1 / 1 | 3.73e-05* / 0.0999 | 1 / 0.000337 | 0 of 6 / 4 of 6 | 96.5 (s2_CLK) / 0.0256 (s2_CLK) | fails driver, sweep, symmetry / passes | -3.04 at 1.11e+12 rad/s / 8.29e-12 at 2.55e+16 rad/s |
| dlclkp2_fan2_1500um | ss_100C_1v60 | stress 0/s x6 | 13 / 13 | 1 / 1 | -0.0109* / 0.0812 | 1 / 0.000337 | 0 of 14 / 14 of 14 | 96.8 (s2_CLK) / 4.4e-11 (s2_CLK) | fails definite, driver, sweep, symmetry / passes | -2.53 at 5.63e+11 rad/s / 2.53e-09 at 2.55e+16 rad/s |
| sdlclkp4_fan2_2800um | ss_100C_1v60 | chosen 0/s x2 | 5 / 5 | 1 / 1 | 1.09e-05* / 0.103 | 1 / 0.000101 | 0 of 6 / 4 of 6 | 98 (s2_CLK) / 0.0296 (s1_CLK) | fails driver, sweep, symmetry / passes | -2.54 at 3.9e+11 rad/s / 1.21e-12 at 2.55e+16 rad/s |
| sdlclkp4_fan2_2800um | ss_100C_1v60 | stress 0/s x6 | 13 / 13 | 1 / 1 | -0.00503* / 0.0863 | 1 / 0.000101 | 0 of 14 / 14 of 14 | 98.3 (s2_CLK) / 5.89e-11 (s1_CLK) | fails definite, driver, sweep, symmetry / passes | -1.81 at 3.91e+11 rad/s / 7.05e-10 at 2.55e+16 rad/s |
| dlclkp2_fan4_60um | ff_n40C_1v95 | chosen 0/s x2 | 10 / 10 | 1 / 1 | 0.00267* / 0.514 | 1 / 0.00264 | 0 of 6 / 6 of 6 | 1.26e+03 (s1_CLK) / 1.69e-10 (s2_CLK) | fails driver, sweep, symmetry / passes | -485 at 9.26e+10 rad/s / 1.37e-10 at 2.91e+17 rad/s |
| dlclkp2_fan4_60um | ff_n40C_1v95 | stress 0/s x6 | 30 / 30 | 1 / 1 | -0.024* / 0.42 | 1 / 0.000575 | 0 of 14 / 14 of 14 | 1.26e+03 (s1_CLK) / 1.77e-10 (s2_CLK) | fails definite, driver, sweep, symmetry / passes | -485 at 9.26e+10 rad/s / 3.61e-12 at 1.91e+18 rad/s |
| dlclkp2_fan2_20um | ff_n40C_1v95 | chosen 0/s x2 | 6 / 6 | 1 / 1 | 0.00624* / 0.489 | 1 / 0.00757 | 0 of 6 / 5 of 6 | 3.56e+03 (s1_GATE) / 7.67e-10 (s2_CLK) | fails driver, sweep, symmetry / passes | -4.05e+03 at 5.06e+11 rad/s / 3.71e-11 at 6.85e+17 rad/s |
| dlclkp2_fan2_20um | ff_n40C_1v95 | stress 0/s x6 | 11 / 11 | 1 / 1 | -0.0148* / 0.459 | 1 / 0.00348 | 0 of 14 / 14 of 14 | 3.56e+03 (s1_GATE) / 7.62e-10 (s2_CLK) | fails definite, driver, sweep, symmetry / passes | -4.05e+03 at 5.06e+11 rad/s / 5.67e-12 at 1.81e+18 rad/s |
| sdlclkp4_fan8_240um | ff_n40C_1v95 | chosen 0/s x2 | 18 / 18 | 1 / 1 | -0.00236* / 0.381 | 1 / 0.000708 | 0 of 6 / 6 of 6 | 4.65e+03 (s8_CLK) / 2.43e-07 (s6_CLK) | fails definite, driver, sweep, symmetry / passes | -66.7 at 6.86e+13 rad/s / 3.64e-10 at 1.29e+17 rad/s |
| sdlclkp4_fan8_240um | ff_n40C_1v95 | stress 0/s x6 | 53 / 53 | 1 / 1 | -0.0133* / 0.29 | 1 / 0.000201 | 0 of 14 / 14 of 14 | 4.65e+03 (s8_CLK) / 1.07e-10 (s8_CLK) | fails definite, driver, sweep, symmetry / passes | -66.9 at 6.43e+13 rad/s / 8.16e-11 at 3.23e+17 rad/s |
| dlclkp2_loop_fan4_300um | ff_n40C_1v95 | chosen 0/s x2 | 10 / 10 | 1 / 1 | -0.134* / 0.0775 | 1 / 0.00289 | 0 of 6 / 4 of 6 | 230 (s1_CLK) / 4.39e-06 (s1_CLK) | fails definite, driver, sweep, symmetry / passes | -99.5 at 9.93e+13 rad/s / 4.39e-10 at 5.31e+16 rad/s |
| dlclkp2_loop_fan4_300um | ff_n40C_1v95 | stress 0/s x6 | 30 / 30 | 1 / 1 | -0.29* / 0.0253 | 1 / 0.000414 | 0 of 14 / 14 of 14 | 230 (s1_CLK) / 1.09e-11 (s4_CLK) | fails definite, driver, sweep, symmetry / passes | -96.9 at 9.06e+13 rad/s / 8.44e-11 at 3.02e+17 rad/s |
| dlclkp2_fan2_1500um | ff_n40C_1v95 | chosen 0/s x2 | 5 / 5 | 1 / 1 | 1.23e-05* / 0.135 | 1 / 0.000107 | 0 of 6 / 4 of 6 | 95.3 (s2_CLK) / 0.0235 (s2_CLK) | fails driver, sweep, symmetry / passes | -9.81 at 2.83e+12 rad/s / 2.83e-13 at 1.28e+17 rad/s |
| dlclkp2_fan2_1500um | ff_n40C_1v95 | stress 0/s x6 | 13 / 13 | 1 / 1 | -0.00804* / 0.122 | 1 / 0.000107 | 0 of 14 / 14 of 14 | 95.4 (s2_CLK) / 2.46e-11 (s2_CLK) | fails definite, driver, sweep, symmetry / passes | -7.98 at 4.33e+12 rad/s / 5.67e-11 at 1.28e+17 rad/s |
| sdlclkp4_fan2_2800um | ff_n40C_1v95 | chosen 0/s x2 | 5 / 5 | 1 / 1 | 2.31e-06* / 0.137 | 1 / 3.17e-05 | 0 of 6 / 4 of 6 | 97.2 (s2_CLK) / 0.0281 (s2_CLK) | fails driver, sweep, symmetry / passes | -5.69 at 9.34e+11 rad/s / 4.64e-14 at 1.28e+17 rad/s |
| sdlclkp4_fan2_2800um | ff_n40C_1v95 | stress 0/s x6 | 13 / 13 | 1 / 1 | -0.00361* / 0.126 | 1 / 3.17e-05 | 0 of 14 / 14 of 14 | 97.4 (s2_CLK) / 1.57e-10 (s2_CLK) | fails definite, driver, sweep, symmetry / passes | -5 at 2.31e+12 rad/s / 1.56e-11 at 1.28e+17 rad/s |

1. ArithmeticError: dlclkp2_loop_fan4_300um_q10: pole at -7.402e+13-2.551e+12j 1/s is not real
2. ArithmeticError: dlclkp2_loop_fan4_300um_q30: pole at -1.926e+14-1.042e+12j 1/s is not real

## Arnoldi without orthogonalisation

| Net | Corner | Model | q | κ(V) | E | G | Moments | Worst delay error (%) | Passivity | Worst Hermitian ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| dlclkp2_fan4_60um | tt_025C_1v80 | chosen 0/s x2 | 10 / 10 | 1.59e+04 / 1 | 4.24e-09 / 0.474 | 8.54e-07 / 0.0026 | 6 of 6 / 6 of 6 | 3.1e-08 (s4_CLK) / 4.31e-10 (s1_CLK) | passes / passes | 3.25e-10 at 1.94e+17 rad/s / 3.25e-10 at 1.94e+17 rad/s |
| dlclkp2_fan4_60um | tt_025C_1v80 | stress 0/s x6 | 30 / 30 | 1.38e+18 / 1 | -3.13e-17 / 0.381 | -3.11e-17 / 0.000538 | note 1 / 14 of 14 | note 2 / 8.13e-11 (s1_CLK) | fails definite, evaluation / passes | note 3 / 6.94e-12 at 1.38e+18 rad/s |
| dlclkp2_fan4_60um | tt_025C_1v80 | least 0/s x3 | 15 / 15 | 8.95e+07 / 1 | 1.48e-16 / 0.433 | 9.52e-14 / 0.00109 | note 4 / 8 of 8 | 4.93e-06 (s2_CLK) / 8.23e-11 (s2_CLK) | fails definite, evaluation / passes | note 5 / 4.56e-11 at 5.37e+17 rad/s |
| dlclkp2_fan2_20um | tt_025C_1v80 | chosen 0/s x2 | 6 / 6 | 7.6e+03 / 1 | 1.57e-08 / 0.434 | 2.12e-06 / 0.00657 | 4 of 6 / 4 of 6 | 3.2e-09 (s2_CLK) / 9.68e-11 (s1_GATE) | passes / passes | 7.29e-11 at 4.72e+17 rad/s / 7.29e-11 at 4.72e+17 rad/s |
| dlclkp2_fan2_20um | tt_025C_1v80 | stress 0/s x6 | 18 / 11 | inf / 1 | -2.08e-17 / 0.418 | -2.45e-17 / 0.00299 | note 6 / 14 of 14 | note 7 / 8.97e-11 (s1_GATE) | fails definite, evaluation / passes | note 8 / 1.02e-11 at 1.28e+18 rad/s |
| dlclkp2_fan2_20um | tt_025C_1v80 | least 0/s x3 | 9 / 9 | 1.2e+07 / 1 | 5.14e-15 / 0.425 | 1.65e-12 / 0.00325 | note 9 / 8 of 8 | 4.48e-06 (s2_CLK) / 8.62e-11 (s1_GATE) | fails definite / passes | 1.21e-11 at 1.18e+18 rad/s / 1.22e-11 at 1.18e+18 rad/s |
| sdlclkp4_fan8_240um | tt_025C_1v80 | chosen 0/s x2 | 18 / 18 | 1.98e+05 / 1 | 2.1e-11 / 0.303 | 1.75e-08 / 0.00075 | 6 of 6 / 6 of 6 | 1.41e-05 (s4_GATE) / 1.41e-05 (s4_GATE) | fails definite / passes | 1.01e-09 at 7.89e+16 rad/s / 1.01e-09 at 7.89e+16 rad/s |
| sdlclkp4_fan8_240um | tt_025C_1v80 | stress 0/s x6 | 54 / 53 | 1.76e+18 / 1 | -1.26e-16 / 0.241 | -6.21e-17 / 0.000206 | note 10 / 14 of 14 | note 11 / 3.42e-11 (s2_CLK) | fails definite, evaluation / passes | note 12 / 1.61e-10 at 2.25e+17 rad/s |
| sdlclkp4_fan8_240um | tt_025C_1v80 | least 0/s x2 | 18 / 18 | 1.98e+05 / 1 | 2.1e-11 / 0.303 | 1.75e-08 / 0.00075 | 6 of 6 / 6 of 6 | 1.41e-05 (s4_GATE) / 1.41e-05 (s4_GATE) | fails definite / passes | 1.01e-09 at 7.89e+16 rad/s / 1.01e-09 at 7.89e+16 rad/s |
| dlclkp2_loop_fan4_300um | tt_025C_1v80 | chosen 0/s x2 | 10 / 10 | 1.37e+04 / 1 | 2.32e-09 / 0.0714 | 1.06e-06 / 0.0034 | 4 of 6 / 4 of 6 | 0.000403 (s2_CLK) / 0.000403 (s2_CLK) | passes / passes | 1.45e-09 at 3.07e+16 rad/s / 1.45e-09 at 3.07e+16 rad/s |
| dlclkp2_loop_fan4_300um | tt_025C_1v80 | stress 0/s x6 | 30 / 30 | 3.54e+17 / 1 | -3.53e-17 / 0.0256 | -2.99e-17 / 0.000419 | note 13 / 14 of 14 | note 14 / 4.19e-11 (s4_CLK) | fails definite, evaluation / passes | note 15 / 1.8e-10 at 1.93e+17 rad/s |
| dlclkp2_loop_fan4_300um | tt_025C_1v80 | least 0/s x3 | 15 / 15 | 4.46e+07 / 1 | 3.44e-16 / 0.0433 | 2.66e-13 / 0.00142 | note 16 / 8 of 8 | 1.31e-06 (s2_CLK) / 7.31e-07 (s2_CLK) | fails definite / passes | 2.47e-09 at 4.92e+16 rad/s / 2.26e-09 at 5.14e+16 rad/s |
| dlclkp2_fan2_1500um | tt_025C_1v80 | chosen 0/s x2 | 6 / 5 | 2.18e+16 / 1 | 1.55e-18 / 0.12 | 5.25e-18 / 0.000154 | note 17 / 4 of 6 | note 18 / 0.0246 (s2_CLK) | fails definite, evaluation / passes | note 19 / 8.53e-13 at 6.94e+16 rad/s |
| dlclkp2_fan2_1500um | tt_025C_1v80 | stress 0/s x6 | 18 / 13 | 6.58e+16 / 1 | -3.4e-17 / 0.105 | -1.92e-17 / 0.000154 | note 20 / 14 of 14 | note 21 / 3.6e-11 (s1_CLK) | fails definite, evaluation / passes | note 22 / 2.01e-10 at 6.95e+16 rad/s |
| dlclkp2_fan2_1500um | tt_025C_1v80 | least 0/s x2 | 6 / 5 | 2.18e+16 / 1 | 1.55e-18 / 0.12 | 5.25e-18 / 0.000154 | note 17 / 4 of 6 | note 18 / 0.0246 (s2_CLK) | fails definite, evaluation / passes | note 19 / 8.53e-13 at 6.94e+16 rad/s |
| sdlclkp4_fan2_2800um | tt_025C_1v80 | chosen 0/s x3 | 9 / 7 | 2.63e+16 / 1 | -4.49e-17 / 0.119 | -6.29e-19 / 4.59e-05 | note 23 / 7 of 8 | note 24 / 2.25e-05 (s2_CLK) | fails definite, evaluation / passes | note 25 / 1.34e-12 at 6.94e+16 rad/s |
| sdlclkp4_fan2_2800um | tt_025C_1v80 | stress 0/s x6 | 18 / 13 | 5.54e+16 / 1 | -5.87e-17 / 0.109 | -2.22e-17 / 4.59e-05 | note 26 / 14 of 14 | note 27 / 7e-11 (s2_CLK) | fails definite, evaluation / passes | note 28 / 5.34e-11 at 6.94e+16 rad/s |
| sdlclkp4_fan2_2800um | tt_025C_1v80 | least 0/s x2 | 6 / 5 | 1.3e+16 / 1 | -4.12e-17 / 0.122 | 1.21e-18 / 4.59e-05 | note 29 / 4 of 6 | note 30 / 0.0288 (s2_CLK) | fails definite, evaluation / passes | note 31 / 1.36e-13 at 6.94e+16 rad/s |
| dlclkp2_fan4_60um | ss_100C_1v60 | chosen 0/s x2 | 10 / 10 | 2.68e+04 / 1 | 1.53e-09 / 0.352 | 4.15e-07 / 0.00219 | 6 of 6 / 6 of 6 | 6.81e-09 (s3_GATE) / 1.84e-09 (s1_CLK) | passes / passes | 9.59e-10 at 1.24e+17 rad/s / 9.59e-10 at 1.24e+17 rad/s |
| dlclkp2_fan4_60um | ss_100C_1v60 | stress 0/s x6 | 30 / 30 | 7.63e+17 / 1 | -3.56e-17 / 0.281 | -2.56e-17 / 0.000418 | note 32 / 14 of 14 | note 2 / 5.73e-11 (s2_CLK) | fails definite, evaluation / passes | note 33 / 1.62e-11 at 9.67e+17 rad/s |
| dlclkp2_fan4_60um | ss_100C_1v60 | least 0/s x3 | 15 / 15 | 1.87e+08 / 1 | 3.37e-17 / 0.319 | 2.75e-14 / 0.000867 | note 34 / 8 of 8 | note 35 / 5.41e-11 (s2_CLK) | fails definite, evaluation / passes | note 36 / 1.13e-10 at 3.65e+17 rad/s |
| dlclkp2_fan2_20um | ss_100C_1v60 | chosen 0/s x2 | 6 / 6 | 2.05e+04 / 1 | 2.19e-09 / 0.319 | 4.75e-07 / 0.0042 | 5 of 6 / 5 of 6 | 1.52e-08 (s1_GATE) / 1.01e-10 (s2_CLK) | passes / passes | 1.73e-10 at 3.11e+17 rad/s / 1.73e-10 at 3.11e+17 rad/s |
| dlclkp2_fan2_20um | ss_100C_1v60 | stress 0/s x6 | 18 / 11 | inf / 1 | -3.38e-17 / 0.309 | -2.2e-17 / 0.00188 | note 6 / 14 of 14 | note 7 / 8.55e-11 (s2_CLK) | fails definite, evaluation / passes | note 37 / 2.2e-11 at 8.79e+17 rad/s |
| dlclkp2_fan2_20um | ss_100C_1v60 | least 0/s x3 | 9 / 9 | 5.3e+07 / 1 | 2.3e-16 / 0.315 | 1.36e-13 / 0.00203 | note 38 / 8 of 8 | 9.8e-06 (s2_CLK) / 8.93e-11 (s2_CLK) | fails definite, evaluation / passes | note 39 / 2.65e-11 at 8.01e+17 rad/s |
| sdlclkp4_fan8_240um | ss_100C_1v60 | chosen 0/s x2 | 18 / 18 | 1.57e+05 / 1 | 3.81e-11 / 0.204 | 2.06e-08 / 0.000784 | 6 of 6 / 6 of 6 | 1.71e-05 (s3_CLK) / 1.71e-05 (s3_CLK) | fails definite / passes | 7.37e-09 at 3.48e+16 rad/s / 7.37e-09 at 3.48e+16 rad/s |
| sdlclkp4_fan8_240um | ss_100C_1v60 | stress 0/s x6 | 54 / 53 | 1.59e+18 / 1 | -8.87e-17 / 0.176 | -1.02e-16 / 0.000198 | note 40 / 14 of 14 | note 11 / 1.2e-11 (s6_CLK) | fails definite, evaluation / passes | note 41 / 4.07e-10 at 1.57e+17 rad/s |
| sdlclkp4_fan8_240um | ss_100C_1v60 | least 0/s x2 | 18 / 18 | 1.57e+05 / 1 | 3.81e-11 / 0.204 | 2.06e-08 / 0.000784 | 6 of 6 / 6 of 6 | 1.71e-05 (s3_CLK) / 1.71e-05 (s3_CLK) | fails definite / passes | 7.37e-09 at 3.48e+16 rad/s / 7.37e-09 at 3.48e+16 rad/s |
| dlclkp2_loop_fan4_300um | ss_100C_1v60 | chosen 0/s x2 | 10 / 10 | 1.23e+04 / 1 | 3.31e-09 / 0.0618 | 9.09e-07 / 0.00358 | 4 of 6 / 4 of 6 | 0.00024 (s1_CLK) / 0.00024 (s1_CLK) | passes / passes | 1.93e-08 at 1.15e+16 rad/s / 1.93e-08 at 1.15e+16 rad/s |
| dlclkp2_loop_fan4_300um | ss_100C_1v60 | stress 0/s x6 | 30 / 30 | 3.52e+17 / 1 | -4.42e-17 / 0.0255 | -3.48e-17 / 0.000372 | note 42 / 14 of 14 | note 14 / 2.65e-11 (s3_GATE) | fails definite, evaluation / passes | note 43 / 4.54e-10 at 1.23e+17 rad/s |
| dlclkp2_loop_fan4_300um | ss_100C_1v60 | least 0/s x3 | 15 / 15 | 6.85e+07 / 1 | 1.7e-16 / 0.0419 | 1.21e-13 / 0.00127 | note 44 / 8 of 8 | 4.82e-07 (s1_CLK) / 3.91e-08 (s1_CLK) | fails definite, evaluation / passes | note 45 / 1.48e-08 at 2.1e+16 rad/s |
| dlclkp2_fan2_1500um | ss_100C_1v60 | chosen 0/s x2 | 6 / 5 | 1.58e+16 / 1 | 3.35e-17 / 0.0999 | 1.54e-17 / 0.000337 | note 46 / 4 of 6 | 0.0256 (s2_CLK) / 0.0256 (s2_CLK) | fails definite, evaluation / passes | note 47 / 8.29e-12 at 2.55e+16 rad/s |
| dlclkp2_fan2_1500um | ss_100C_1v60 | stress 0/s x6 | 18 / 13 | 7.08e+16 / 1 | -5.28e-17 / 0.0812 | -2.33e-17 / 0.000337 | note 48 / 14 of 14 | note 21 / 4.4e-11 (s2_CLK) | fails definite, evaluation / passes | note 49 / 2.53e-09 at 2.55e+16 rad/s |
| dlclkp2_fan2_1500um | ss_100C_1v60 | least 0/s x2 | 6 / 5 | 1.58e+16 / 1 | 3.35e-17 / 0.0999 | 1.54e-17 / 0.000337 | note 46 / 4 of 6 | 0.0256 (s2_CLK) / 0.0256 (s2_CLK) | fails definite, evaluation / passes | note 47 / 8.29e-12 at 2.55e+16 rad/s |
| sdlclkp4_fan2_2800um | ss_100C_1v60 | chosen 0/s x2 | 6 / 5 | 1.73e+16 / 1 | 2.02e-17 / 0.103 | 1.59e-18 / 0.000101 | note 50 / 4 of 6 | note 30 / 0.0296 (s1_CLK) | fails definite, evaluation / passes | note 51 / 1.21e-12 at 2.55e+16 rad/s |
| sdlclkp4_fan2_2800um | ss_100C_1v60 | stress 0/s x6 | 18 / 13 | 5.85e+16 / 1 | -6.8e-17 / 0.0863 | -2.77e-17 / 0.000101 | note 52 / 14 of 14 | note 27 / 5.89e-11 (s1_CLK) | fails definite, evaluation / passes | note 53 / 7.05e-10 at 2.55e+16 rad/s |
| sdlclkp4_fan2_2800um | ss_100C_1v60 | least 0/s x2 | 6 / 5 | 1.73e+16 / 1 | 2.02e-17 / 0.103 | 1.59e-18 / 0.000101 | note 50 / 4 of 6 | note 30 / 0.0296 (s1_CLK) | fails definite, evaluation / passes | note 51 / 1.21e-12 at 2.55e+16 rad/s |
| dlclkp2_fan4_60um | ff_n40C_1v95 | chosen 0/s x2 | 10 / 10 | 1.52e+04 / 1 | 4.57e-09 / 0.514 | 9.05e-07 / 0.00264 | 6 of 6 / 6 of 6 | 1.17e-08 (s4_CLK) / 1.69e-10 (s2_CLK) | passes / passes | 1.37e-10 at 2.91e+17 rad/s / 1.37e-10 at 2.91e+17 rad/s |
| dlclkp2_fan4_60um | ff_n40C_1v95 | stress 0/s x6 | 30 / 30 | 5.85e+17 / 1 | -3.6e-17 / 0.42 | -2.61e-17 / 0.000575 | note 54 / 14 of 14 | note 2 / 1.77e-10 (s2_CLK) | fails definite, evaluation / passes | note 55 / 3.61e-12 at 1.91e+18 rad/s |
| dlclkp2_fan4_60um | ff_n40C_1v95 | least 0/s x3 | 15 / 15 | 7.45e+07 / 1 | 2.23e-16 / 0.49 | 1.3e-13 / 0.00114 | note 56 / 8 of 8 | 8.43e-06 (s2_CLK) / 1.58e-10 (s2_CLK) | fails definite, evaluation / passes | note 57 / 2.23e-11 at 7.65e+17 rad/s |
| dlclkp2_fan2_20um | ff_n40C_1v95 | chosen 0/s x2 | 6 / 6 | 5.38e+03 / 1 | 3.09e-08 / 0.489 | 3.56e-06 / 0.00757 | 5 of 6 / 5 of 6 | 1.13e-08 (s2_CLK) / 7.67e-10 (s2_CLK) | passes / passes | 3.71e-11 at 6.85e+17 rad/s / 3.71e-11 at 6.85e+17 rad/s |
| dlclkp2_fan2_20um | ff_n40C_1v95 | stress 0/s x6 | 18 / 11 | inf / 1 | -2.96e-17 / 0.459 | -1.87e-17 / 0.00348 | note 58 / 14 of 14 | note 7 / 7.62e-10 (s2_CLK) | fails definite, evaluation / passes | note 59 / 5.67e-12 at 1.81e+18 rad/s |
| dlclkp2_fan2_20um | ff_n40C_1v95 | least 0/s x3 | 9 / 9 | 7.11e+06 / 1 | 1.46e-14 / 0.466 | 3.98e-12 / 0.00379 | note 60 / 8 of 8 | 4.63e-06 (s2_CLK) / 7.2e-10 (s2_CLK) | fails definite / passes | 6.67e-12 at 1.66e+18 rad/s / 6.69e-12 at 1.66e+18 rad/s |
| sdlclkp4_fan8_240um | ff_n40C_1v95 | chosen 0/s x2 | 18 / 18 | 2.34e+05 / 1 | 1.49e-11 / 0.381 | 1.48e-08 / 0.000708 | 6 of 6 / 6 of 6 | 2.35e-07 (s6_CLK) / 2.43e-07 (s6_CLK) | fails definite / passes | 3.64e-10 at 1.29e+17 rad/s / 3.64e-10 at 1.29e+17 rad/s |
| sdlclkp4_fan8_240um | ff_n40C_1v95 | stress 0/s x6 | 54 / 53 | 3.98e+18 / 1 | -1.31e-16 / 0.29 | -6.03e-17 / 0.000201 | note 61 / 14 of 14 | note 11 / 1.07e-10 (s8_CLK) | fails definite, evaluation / passes | note 62 / 8.16e-11 at 3.23e+17 rad/s |
| sdlclkp4_fan8_240um | ff_n40C_1v95 | least 0/s x2 | 18 / 18 | 2.34e+05 / 1 | 1.49e-11 / 0.381 | 1.48e-08 / 0.000708 | 6 of 6 / 6 of 6 | 2.35e-07 (s6_CLK) / 2.43e-07 (s6_CLK) | fails definite / passes | 3.64e-10 at 1.29e+17 rad/s / 3.64e-10 at 1.29e+17 rad/s |
| dlclkp2_loop_fan4_300um | ff_n40C_1v95 | chosen 0/s x2 | 10 / 10 | 1.59e+04 / 1 | 1.75e-09 / 0.0775 | 9.78e-07 / 0.00289 | 4 of 6 / 4 of 6 | 4.39e-06 (s1_CLK) / 4.39e-06 (s1_CLK) | passes / passes | 4.39e-10 at 5.31e+16 rad/s / 4.39e-10 at 5.31e+16 rad/s |
| dlclkp2_loop_fan4_300um | ff_n40C_1v95 | stress 0/s x6 | 30 / 30 | 2.55e+17 / 1 | -3.91e-17 / 0.0253 | -2.35e-17 / 0.000414 | note 63 / 14 of 14 | note 14 / 1.09e-11 (s4_CLK) | fails definite, evaluation / passes | note 64 / 8.44e-11 at 3.02e+17 rad/s |
| dlclkp2_loop_fan4_300um | ff_n40C_1v95 | least 0/s x3 | 15 / 15 | 4.21e+07 / 1 | 3.32e-16 / 0.0445 | 3.15e-13 / 0.0014 | note 65 / 8 of 8 | 1.33e-06 (s2_CLK) / 9.01e-12 (s2_CLK) | fails definite, evaluation / passes | note 66 / 6.02e-10 at 1.04e+17 rad/s |
| dlclkp2_fan2_1500um | ff_n40C_1v95 | chosen 0/s x2 | 6 / 5 | 1.97e+16 / 1 | 4.02e-17 / 0.135 | -6.31e-18 / 0.000107 | note 67 / 4 of 6 | note 18 / 0.0235 (s2_CLK) | fails definite, evaluation / passes | note 68 / 2.83e-13 at 1.28e+17 rad/s |
| dlclkp2_fan2_1500um | ff_n40C_1v95 | stress 0/s x6 | 18 / 13 | 6.49e+16 / 1 | -4.95e-17 / 0.122 | -2.04e-17 / 0.000107 | note 69 / 14 of 14 | note 21 / 2.46e-11 (s2_CLK) | fails definite, evaluation / passes | note 70 / 5.67e-11 at 1.28e+17 rad/s |
| dlclkp2_fan2_1500um | ff_n40C_1v95 | least 0/s x2 | 6 / 5 | 1.97e+16 / 1 | 4.02e-17 / 0.135 | -6.31e-18 / 0.000107 | note 67 / 4 of 6 | note 18 / 0.0235 (s2_CLK) | fails definite, evaluation / passes | note 68 / 2.83e-13 at 1.28e+17 rad/s |
| sdlclkp4_fan2_2800um | ff_n40C_1v95 | chosen 0/s x2 | 6 / 5 | 1.41e+16 / 1 | -4.24e-17 / 0.137 | 1.77e-18 / 3.17e-05 | note 71 / 4 of 6 | note 30 / 0.0281 (s2_CLK) | fails definite, evaluation / passes | note 72 / 4.64e-14 at 1.28e+17 rad/s |
| sdlclkp4_fan2_2800um | ff_n40C_1v95 | stress 0/s x6 | 18 / 13 | 4.76e+16 / 1 | -8.64e-17 / 0.126 | -1.12e-17 / 3.17e-05 | note 73 / 14 of 14 | note 27 / 1.57e-10 (s2_CLK) | fails definite, evaluation / passes | note 74 / 1.56e-11 at 1.28e+17 rad/s |
| sdlclkp4_fan2_2800um | ff_n40C_1v95 | least 0/s x2 | 6 / 5 | 1.41e+16 / 1 | -4.24e-17 / 0.137 | 1.77e-18 / 3.17e-05 | note 71 / 4 of 6 | note 30 / 0.0281 (s2_CLK) | fails definite, evaluation / passes | note 72 / 4.64e-14 at 1.28e+17 rad/s |

1. SingularNetError: dlclkp2_fan4_60um_q30: pivot at dlclkp2_fan4_60um_q30 column 23 is -1.47e-18, -1.21e-15 of its diagonal 0.00122 (limit 1e-10)
2. ArithmeticError: dlclkp2_fan4_60um_q30: a pole is not finite
3. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 9.283083943209183e-19.
4. SingularNetError: dlclkp2_fan4_60um_q15: pivot at dlclkp2_fan4_60um_q15 column 13 is 4.01e-15, 3.29e-12 of its diagonal 0.00122 (limit 1e-10)
5. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 2.1377620412128556e-16.
6. SingularNetError: dlclkp2_fan2_20um_q18: matrix has a zero diagonal pivot
7. ArithmeticError: dlclkp2_fan2_20um_q18: a pole is not finite
8. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 1.040410372204467e-18.
9. SingularNetError: dlclkp2_fan2_20um_q9: pivot at dlclkp2_fan2_20um_q9 column 7 is 1.88e-13, 2.82e-11 of its diagonal 0.00666 (limit 1e-10)
10. SingularNetError: sdlclkp4_fan8_240um_q54: pivot at sdlclkp4_fan8_240um_q54 column 49 is -7.54e-18, -3.89e-14 of its diagonal 0.000194 (limit 1e-10)
11. ArithmeticError: sdlclkp4_fan8_240um_q54: a pole is not finite
12. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 3.764734921828237e-19.
13. SingularNetError: dlclkp2_loop_fan4_300um_q30: pivot at dlclkp2_loop_fan4_300um_q30 column 28 is -3.23e-18, -9.5e-15 of its diagonal 0.00034 (limit 1e-10)
14. ArithmeticError: dlclkp2_loop_fan4_300um_q30: a pole is not finite
15. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 5.534187548057058e-19.
16. SingularNetError: dlclkp2_loop_fan4_300um_q15: pivot at dlclkp2_loop_fan4_300um_q15 column 13 is 3.16e-15, 9.29e-12 of its diagonal 0.00034 (limit 1e-10)
17. SingularNetError: dlclkp2_fan2_1500um_q6: matrix is singular (Factor is exactly singular)
18. ArithmeticError: dlclkp2_fan2_1500um_q6: a pole is not finite
19. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 2.9384508449777432e-18.
20. SingularNetError: dlclkp2_fan2_1500um_q18: pivot at dlclkp2_fan2_1500um_q18 column 15 is -5.65e-21, -2.49e-16 of its diagonal 2.27e-05 (limit 1e-10)
21. ArithmeticError: dlclkp2_fan2_1500um_q18: a pole is not finite
22. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 3.3144658982465436e-18.
23. SingularNetError: sdlclkp4_fan2_2800um_q9: matrix has a zero diagonal pivot
24. ArithmeticError: sdlclkp4_fan2_2800um_q9: a pole is not finite
25. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 6.990432260804413e-19.
26. SingularNetError: sdlclkp4_fan2_2800um_q18: pivot at sdlclkp4_fan2_2800um_q18 column 12 is -2.73e-20, -4.05e-15 of its diagonal 6.75e-06 (limit 1e-10)
27. ArithmeticError: sdlclkp4_fan2_2800um_q18: a pole is not finite
28. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 1.9019132029684313e-18.
29. SingularNetError: sdlclkp4_fan2_2800um_q6: pivot at sdlclkp4_fan2_2800um_q6 column 4 is -8.47e-22, -1.25e-16 of its diagonal 6.75e-06 (limit 1e-10)
30. ArithmeticError: sdlclkp4_fan2_2800um_q6: a pole is not finite
31. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 1.7052034240669261e-18.
32. SingularNetError: dlclkp2_fan4_60um_q30: pivot at dlclkp2_fan4_60um_q30 column 24 is -1.12e-18, -1.38e-15 of its diagonal 0.000811 (limit 1e-10)
33. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 1.5497069094829547e-18.
34. SingularNetError: dlclkp2_fan4_60um_q15: pivot at dlclkp2_fan4_60um_q15 column 13 is 8.53e-16, 1.05e-12 of its diagonal 0.000811 (limit 1e-10)
35. LinAlgWarning: An ill-conditioned matrix detected: slice 0 has rcond = 1.9419821138804389e-16.
36. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 2.062202142504973e-16.
37. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 9.002771217616023e-20.
38. SingularNetError: dlclkp2_fan2_20um_q9: pivot at dlclkp2_fan2_20um_q9 column 7 is 8.18e-15, 2.3e-12 of its diagonal 0.00356 (limit 1e-10)
39. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 2.1533509310260467e-16.
40. SingularNetError: sdlclkp4_fan8_240um_q54: pivot at sdlclkp4_fan8_240um_q54 column 43 is -2.79e-18, -1.79e-14 of its diagonal 0.000155 (limit 1e-10)
41. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 2.5458945201576036e-19.
42. SingularNetError: dlclkp2_loop_fan4_300um_q30: pivot at dlclkp2_loop_fan4_300um_q30 column 25 is -8.93e-18, -3.62e-14 of its diagonal 0.000247 (limit 1e-10)
43. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 9.299220876170295e-20.
44. SingularNetError: dlclkp2_loop_fan4_300um_q15: pivot at dlclkp2_loop_fan4_300um_q15 column 13 is 1.1e-15, 4.46e-12 of its diagonal 0.000247 (limit 1e-10)
45. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 2.0823025804407933e-16.
46. SingularNetError: dlclkp2_fan2_1500um_q6: pivot at dlclkp2_fan2_1500um_q6 column 4 is 1.02e-20, 5.33e-16 of its diagonal 1.91e-05 (limit 1e-10)
47. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 8.146412497021387e-18.
48. SingularNetError: dlclkp2_fan2_1500um_q18: pivot at dlclkp2_fan2_1500um_q18 column 13 is -1.76e-20, -9.25e-16 of its diagonal 1.91e-05 (limit 1e-10)
49. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 2.772624551848728e-18.
50. SingularNetError: sdlclkp4_fan2_2800um_q6: matrix is singular (Factor is exactly singular)
51. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 1.4059016844818916e-18.
52. SingularNetError: sdlclkp4_fan2_2800um_q18: pivot at sdlclkp4_fan2_2800um_q18 column 13 is -3.77e-18, -6.56e-13 of its diagonal 5.74e-06 (limit 1e-10)
53. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 1.6588926179081463e-18.
54. SingularNetError: dlclkp2_fan4_60um_q30: pivot at dlclkp2_fan4_60um_q30 column 20 is -3.12e-18, -1.99e-15 of its diagonal 0.00156 (limit 1e-10)
55. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 7.111512903415428e-19.
56. SingularNetError: dlclkp2_fan4_60um_q15: pivot at dlclkp2_fan4_60um_q15 column 13 is 6.85e-15, 4.38e-12 of its diagonal 0.00157 (limit 1e-10)
57. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 2.1225894324924036e-16.
58. SingularNetError: dlclkp2_fan2_20um_q18: pivot at dlclkp2_fan2_20um_q18 column 14 is -1.56e-17, -1.67e-15 of its diagonal 0.00934 (limit 1e-10)
59. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 7.817923944381498e-19.
60. SingularNetError: dlclkp2_fan2_20um_q9: pivot at dlclkp2_fan2_20um_q9 column 7 is 6.37e-13, 6.83e-11 of its diagonal 0.00934 (limit 1e-10)
61. SingularNetError: sdlclkp4_fan8_240um_q54: pivot at sdlclkp4_fan8_240um_q54 column 49 is -1.27e-17, -5.41e-14 of its diagonal 0.000235 (limit 1e-10)
62. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 2.204113362483531e-19.
63. SingularNetError: dlclkp2_loop_fan4_300um_q30: pivot at dlclkp2_loop_fan4_300um_q30 column 28 is -2.53e-19, -5.95e-16 of its diagonal 0.000424 (limit 1e-10)
64. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 3.9577003918763195e-19.
65. SingularNetError: dlclkp2_loop_fan4_300um_q15: pivot at dlclkp2_loop_fan4_300um_q15 column 13 is 4.61e-15, 1.09e-11 of its diagonal 0.000424 (limit 1e-10)
66. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 2.2089049166217426e-16.
67. SingularNetError: dlclkp2_fan2_1500um_q6: pivot at dlclkp2_fan2_1500um_q6 column 4 is -1.02e-20, -3.74e-16 of its diagonal 2.71e-05 (limit 1e-10)
68. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 2.740291554766829e-18.
69. SingularNetError: dlclkp2_fan2_1500um_q18: matrix has a zero diagonal pivot
70. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 2.234352817269028e-19.
71. SingularNetError: sdlclkp4_fan2_2800um_q6: pivot at sdlclkp4_fan2_2800um_q6 column 4 is 5.08e-21, 6.3e-16 of its diagonal 8.06e-06 (limit 1e-10)
72. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 3.1627370940379243e-18.
73. SingularNetError: sdlclkp4_fan2_2800um_q18: pivot at sdlclkp4_fan2_2800um_q18 column 16 is -2.52e-20, -3.12e-15 of its diagonal 8.06e-06 (limit 1e-10)
74. evaluation: An ill-conditioned matrix detected: slice 0 has rcond = 6.425848064444007e-19.
