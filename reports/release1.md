# Release 1: moments, Elmore delays, poles and residues

Each extracted net is stamped with its driver pin as the voltage input and its sinks terminated by the kit
Liberty's rise capacitance of their clock pins. Its Elmore delays, total capacitance and the step response
from its poles and residues are compared with ngspice on the same network: the first moment and the
capacitance with a low-frequency AC analysis, the delays with a transient whose ramp rises in 1% of the
net's smallest first moment. Delays are taken between the corner's Liberty thresholds.

The figures below were made by `nodred run --all --jobs 6`, called by `make full`, at commit 18b7ab1 on 2026-12-20, with ngspice-45.
Simulated: dlclkp2_fan4_60um, sdlclkp4_fan2_1200um, dlclkp2_fan2_20um, sdlclkp4_fan2_30um, dlclkp2_fan6_150um, sdlclkp4_fan8_240um, dlclkp2_loop_fan4_300um, dlclkp2_fan4_400um, dlclkp2_fan8_500um, sdlclkp4_fan6_700um, sdlclkp4_fan8_800um, dlclkp2_fan6_1000um, dlclkp2_fan2_1500um, sdlclkp4_fan4_2000um, sdlclkp4_fan2_2800um, sdlclkp4_fan6_3000um at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Not simulated: none of the case table.
The segments seg_met1_100um, seg_met1_300um, seg_met2_100um, seg_met2_300um check the extracted resistance and capacitance against Magic's technology file and are not simulated.

## Worst figures

| Corner | First moment error (%) | Capacitance error (%) | Pole t50 error (%) | t50 over Elmore, trees | t50 over Elmore, loops |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.94e-10 (sdlclkp4_fan6_3000um s6_CLK) | 2.51e-10 (sdlclkp4_fan6_3000um) | 4.07e-02 (sdlclkp4_fan6_700um s1_CLK) | 0.7579 (dlclkp2_fan8_500um s8_GATE) | 0.7536 (dlclkp2_loop_fan4_300um s4_CLK) |
| ss_100C_1v60 | 6.06e-10 (sdlclkp4_fan6_3000um s6_CLK) | 4.77e-10 (sdlclkp4_fan6_3000um) | 4.46e-02 (sdlclkp4_fan8_800um s1_CLK) | 0.7578 (dlclkp2_fan6_1000um s6_CLK) | 0.7504 (dlclkp2_loop_fan4_300um s4_CLK) |
| ff_n40C_1v95 | 1.18e-10 (sdlclkp4_fan2_2800um s1_CLK) | 8.49e-11 (sdlclkp4_fan2_2800um) | 7.19e-02 (sdlclkp4_fan8_800um s1_CLK) | 0.7580 (dlclkp2_fan8_500um s8_GATE) | 0.7542 (dlclkp2_loop_fan4_300um s4_CLK) |

Limits: first moment and capacitance 0.1%, pole t50 1%, t50 over Elmore 1 on trees. On nets with a resistive loop the Elmore delay is no bound, and their ratio stands under a stretch row that gates nothing.

## tt_025C_1v80

### dlclkp2_fan4_60um

Total capacitance 13.5781 fF (ngspice 13.5781 fF, error 1.56e-12%). Pi model: near 1.1370 fF, 32.102 Ohm, far 12.4410 fF. 31 poles, slowest -2.4821e+12 1/s. Worst sink s4_CLK. Ramp 2.565 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.8710 | 0.2565 | 0.1052 | 0.4101 | 2.22e-11 | 3.11e-03 |
| s2_CLK | 1.8580 | 0.3772 | 0.2442 | 0.6473 | 1.58e-11 | 2.43e-04 |
| s3_GATE | 1.8220 | 0.4509 | 0.3296 | 0.7309 | 7.62e-12 | 2.92e-04 |
| s4_CLK | 1.8650 | 0.4882 | 0.3693 | 0.7564 | 1.78e-12 | 2.83e-04 |

### sdlclkp4_fan2_1200um

Total capacitance 106.6047 fF (ngspice 106.6047 fF, error 2.69e-12%). Pi model: near 17.2235 fF, 543.133 Ohm, far 89.3811 fF. 122 poles, slowest -2.0331e+10 1/s. Worst sink s1_CLK. Ramp 606 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.8580 | 60.6009 | 45.8858 | 0.7572 | 6.18e-13 | 4.78e-04 |
| s2_CLK | 1.8710 | 60.6003 | 45.8851 | 0.7572 | 2.69e-12 | 4.81e-04 |

### dlclkp2_fan2_20um

Total capacitance 6.2624 fF (ngspice 6.2624 fF, error 1.64e-13%). Pi model: near 0.4175 fF, 17.568 Ohm, far 5.8449 fF. 11 poles, slowest -9.6711e+12 1/s. Worst sink s2_CLK. Ramp 0.9183 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_GATE | 1.8220 | 0.0918 | 0.0575 | 0.6262 | 9.48e-13 | 1.08e-03 |
| s2_CLK | 1.8710 | 0.1216 | 0.0914 | 0.7517 | 2.79e-11 | 9.66e-05 |

### sdlclkp4_fan2_30um

Total capacitance 7.5772 fF (ngspice 7.5772 fF, error 4.16e-13%). Pi model: near 0.5122 fF, 26.827 Ohm, far 7.0651 fF. 16 poles, slowest -5.2457e+12 1/s. Worst sink s2_CLK. Ramp 1.76 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.8580 | 0.1760 | 0.1133 | 0.6437 | 2.41e-11 | 1.53e-03 |
| s2_CLK | 1.8650 | 0.2258 | 0.1700 | 0.7529 | 2.29e-11 | 1.35e-04 |

### dlclkp2_fan6_150um

Total capacitance 25.3562 fF (ngspice 25.3562 fF, error 3.12e-12%). Pi model: near 3.0108 fF, 72.277 Ohm, far 22.3454 fF. 35 poles, slowest -6.1215e+11 1/s. Worst sink s6_CLK. Ramp 7.089 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.8710 | 0.7089 | 0.1727 | 0.2436 | 1.75e-12 | 2.42e-02 |
| s2_CLK | 1.8580 | 1.1596 | 0.5381 | 0.4640 | 3.91e-11 | 1.37e-03 |
| s3_GATE | 1.8220 | 1.5072 | 0.9611 | 0.6377 | 6.55e-12 | 3.37e-04 |
| s4_CLK | 1.8650 | 1.7664 | 1.2652 | 0.7162 | 6.47e-12 | 2.05e-04 |
| s5_CLK | 1.8580 | 1.9340 | 1.4454 | 0.7473 | 5.70e-12 | 6.45e-05 |
| s6_CLK | 1.8710 | 2.0047 | 1.5177 | 0.7571 | 7.33e-12 | 5.15e-05 |

### sdlclkp4_fan8_240um

Total capacitance 36.8598 fF (ngspice 36.8598 fF, error 2.26e-12%). Pi model: near 4.8525 fF, 110.632 Ohm, far 32.0073 fF. 55 poles, slowest -2.7897e+11 1/s. Worst sink s8_CLK. Ramp 11.93 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.8650 | 1.1927 | 0.2112 | 0.1771 | 4.20e-12 | 2.52e-02 |
| s2_CLK | 1.8710 | 2.0283 | 0.6840 | 0.3372 | 1.58e-11 | 4.59e-03 |
| s3_CLK | 1.8580 | 2.7298 | 1.3912 | 0.5096 | 9.41e-12 | 9.83e-04 |
| s4_GATE | 1.8220 | 3.3072 | 2.1080 | 0.6374 | 1.08e-11 | 1.01e-04 |
| s5_CLK | 1.8710 | 3.7667 | 2.6524 | 0.7042 | 9.14e-12 | 9.94e-05 |
| s6_CLK | 1.8650 | 4.1044 | 3.0235 | 0.7367 | 1.11e-11 | 7.77e-05 |
| s7_CLK | 1.8580 | 4.3216 | 3.2498 | 0.7520 | 5.76e-12 | 1.04e-04 |
| s8_CLK | 1.8710 | 4.4120 | 3.3414 | 0.7573 | 3.77e-12 | 1.28e-05 |

### dlclkp2_loop_fan4_300um

Total capacitance 38.7561 fF (ngspice 38.7561 fF, error 6.02e-13%). Pi model: near 3.5911 fF, 91.647 Ohm, far 35.1650 fF. 35 poles, slowest -3.0716e+11 1/s. Worst sink s4_CLK. Ramp 23.59 fs. The net has a resistive loop.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.8580 | 2.3594 | 1.1409 | 0.4836 | 1.55e-11 | 6.19e-03 |
| s2_CLK | 1.8650 | 3.2567 | 2.2058 | 0.6773 | 7.04e-12 | 8.81e-04 |
| s3_GATE | 1.8220 | 3.7184 | 2.7390 | 0.7366 | 2.56e-12 | 2.99e-04 |
| s4_CLK | 1.8710 | 3.8903 | 2.9319 | 0.7536 | 7.04e-12 | 9.36e-05 |

### dlclkp2_fan4_400um

Total capacitance 43.5431 fF (ngspice 43.5431 fF, error 1.88e-12%). Pi model: near 5.9926 fF, 183.747 Ohm, far 37.5505 fF. 43 poles, slowest -1.4325e+11 1/s. Worst sink s4_GATE. Ramp 39.61 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.8710 | 3.9608 | 1.3334 | 0.3366 | 2.86e-13 | 9.51e-03 |
| s2_CLK | 1.8580 | 6.4785 | 4.1491 | 0.6404 | 6.11e-12 | 1.60e-04 |
| s3_CLK | 1.8650 | 8.0211 | 5.9160 | 0.7376 | 1.21e-13 | 1.19e-04 |
| s4_GATE | 1.8220 | 8.6007 | 6.5140 | 0.7574 | 4.17e-12 | 2.55e-04 |

### dlclkp2_fan8_500um

Total capacitance 61.2621 fF (ngspice 61.2621 fF, error 1.01e-12%). Pi model: near 8.6555 fF, 222.002 Ohm, far 52.6066 fF. 57 poles, slowest -8.4562e+10 1/s. Worst sink s8_GATE. Ramp 37.95 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.8580 | 3.7955 | 0.6342 | 0.1671 | 7.17e-12 | 2.93e-02 |
| s2_CLK | 1.8710 | 6.5288 | 2.1214 | 0.3249 | 1.56e-12 | 1.80e-03 |
| s3_CLK | 1.8650 | 8.8476 | 4.3959 | 0.4968 | 2.85e-12 | 6.89e-04 |
| s4_GATE | 1.8220 | 10.7827 | 6.7942 | 0.6301 | 3.19e-11 | 5.99e-05 |
| s5_CLK | 1.8580 | 12.3162 | 8.6223 | 0.7001 | 1.37e-11 | 1.47e-05 |
| s6_CLK | 1.8650 | 13.4612 | 9.8874 | 0.7345 | 2.64e-11 | 7.57e-05 |
| s7_CLK | 1.8710 | 14.2002 | 10.6601 | 0.7507 | 1.02e-11 | 6.29e-06 |
| s8_GATE | 1.8220 | 14.6018 | 11.0670 | 0.7579 | 2.45e-11 | 1.39e-05 |

### sdlclkp4_fan6_700um

Total capacitance 76.1457 fF (ngspice 76.1457 fF, error 7.72e-12%). Pi model: near 10.4509 fF, 158.374 Ohm, far 65.6947 fF. 75 poles, slowest -9.4923e+10 1/s. Worst sink s6_CLK. Ramp 40.3 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.8710 | 4.0302 | 0.8268 | 0.2051 | 2.59e-12 | 4.07e-02 |
| s2_CLK | 1.8650 | 7.2145 | 3.1604 | 0.4381 | 6.79e-12 | 3.25e-03 |
| s3_CLK | 1.8580 | 9.7022 | 6.1694 | 0.6359 | 1.27e-11 | 6.43e-05 |
| s4_GATE | 1.8220 | 11.4930 | 8.2658 | 0.7192 | 1.59e-11 | 5.79e-05 |
| s5_CLK | 1.8710 | 12.5942 | 9.4382 | 0.7494 | 5.25e-12 | 2.95e-05 |
| s6_CLK | 1.8580 | 12.9998 | 9.8495 | 0.7577 | 8.92e-12 | 8.28e-05 |

### sdlclkp4_fan8_800um

Total capacitance 86.7490 fF (ngspice 86.7490 fF, error 4.38e-12%). Pi model: near 12.9560 fF, 353.918 Ohm, far 73.7930 fF. 87 poles, slowest -3.7805e+10 1/s. Worst sink s8_CLK. Ramp 82.74 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.8580 | 8.2745 | 1.3349 | 0.1613 | 4.08e-12 | 2.10e-02 |
| s2_CLK | 1.8710 | 14.6547 | 4.7735 | 0.3257 | 3.04e-11 | 3.04e-03 |
| s3_CLK | 1.8650 | 20.0454 | 10.1301 | 0.5054 | 2.24e-11 | 1.26e-03 |
| s4_GATE | 1.8220 | 24.4906 | 15.6547 | 0.6392 | 7.73e-12 | 7.93e-05 |
| s5_CLK | 1.8580 | 27.9654 | 19.7592 | 0.7066 | 3.12e-12 | 4.74e-05 |
| s6_CLK | 1.8710 | 30.4766 | 22.5042 | 0.7384 | 5.83e-12 | 6.36e-05 |
| s7_CLK | 1.8650 | 32.0352 | 24.1187 | 0.7529 | 5.97e-12 | 8.19e-05 |
| s8_CLK | 1.8580 | 32.6220 | 24.7104 | 0.7575 | 1.05e-11 | 1.51e-05 |

### dlclkp2_fan6_1000um

Total capacitance 91.6420 fF (ngspice 91.6420 fF, error 4.64e-12%). Pi model: near 14.4281 fF, 437.740 Ohm, far 77.2139 fF. 105 poles, slowest -2.9200e+10 1/s. Worst sink s6_CLK. Ramp 120.5 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.8650 | 12.0463 | 2.2566 | 0.1873 | 3.18e-11 | 2.08e-02 |
| s2_CLK | 1.8710 | 21.6292 | 8.4488 | 0.3906 | 1.23e-11 | 1.76e-03 |
| s3_CLK | 1.8580 | 31.5796 | 20.1032 | 0.6366 | 1.38e-11 | 3.47e-05 |
| s4_GATE | 1.8220 | 36.9065 | 26.3624 | 0.7143 | 7.13e-12 | 4.00e-05 |
| s5_CLK | 1.8710 | 41.1945 | 30.9410 | 0.7511 | 0.00e+00 | 4.46e-05 |
| s6_CLK | 1.8650 | 42.2819 | 32.0405 | 0.7578 | 3.35e-12 | 3.65e-05 |

### dlclkp2_fan2_1500um

Total capacitance 132.0139 fF (ngspice 132.0139 fF, error 1.17e-12%). Pi model: near 21.4841 fF, 671.778 Ohm, far 110.5298 fF. 77 poles, slowest -1.3293e+10 1/s. Worst sink s1_CLK. Ramp 927.3 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.8650 | 92.7288 | 70.2224 | 0.7573 | 2.80e-11 | 5.23e-04 |
| s2_CLK | 1.8710 | 92.7281 | 70.2217 | 0.7573 | 2.16e-11 | 5.08e-04 |

### sdlclkp4_fan4_2000um

Total capacitance 165.1558 fF (ngspice 165.1558 fF, error 6.54e-11%). Pi model: near 26.6071 fF, 868.024 Ohm, far 138.5487 fF. 103 poles, slowest -8.2088e+09 1/s. Worst sink s4_CLK. Ramp 659.7 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.8710 | 65.9745 | 20.8153 | 0.3155 | 5.44e-11 | 1.55e-02 |
| s2_CLK | 1.8580 | 112.4839 | 71.7164 | 0.6376 | 4.42e-11 | 2.36e-04 |
| s3_GATE | 1.8220 | 140.5738 | 103.8647 | 0.7389 | 5.48e-11 | 1.95e-04 |
| s4_CLK | 1.8650 | 150.2945 | 113.8518 | 0.7575 | 7.59e-11 | 6.62e-05 |

### sdlclkp4_fan2_2800um

Total capacitance 242.1936 fF (ngspice 242.1936 fF, error 1.61e-10%). Pi model: near 39.8148 fF, 1228.770 Ohm, far 202.3789 fF. 142 poles, slowest -3.9689e+09 1/s. Worst sink s1_CLK. Ramp 3108 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.8580 | 310.7598 | 235.3820 | 0.7574 | 1.93e-10 | 5.75e-04 |
| s2_CLK | 1.8710 | 310.7591 | 235.3814 | 0.7574 | 1.93e-10 | 5.93e-04 |

### sdlclkp4_fan6_3000um

Total capacitance 247.5865 fF (ngspice 247.5865 fF, error 2.51e-10%). Pi model: near 40.2545 fF, 1295.913 Ohm, far 207.3320 fF. 155 poles, slowest -3.6737e+09 1/s. Worst sink s6_CLK. Ramp 1033 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.8580 | 103.2973 | 20.8187 | 0.2015 | 2.89e-10 | 1.53e-02 |
| s2_CLK | 1.8710 | 186.6063 | 81.7963 | 0.4383 | 2.61e-10 | 1.73e-03 |
| s3_CLK | 1.8650 | 251.5095 | 160.4553 | 0.6380 | 2.61e-10 | 2.46e-04 |
| s4_GATE | 1.8220 | 297.9951 | 214.7187 | 0.7205 | 2.76e-10 | 5.36e-05 |
| s5_CLK | 1.8710 | 326.1152 | 244.5658 | 0.7499 | 2.80e-10 | 3.51e-05 |
| s6_CLK | 1.8580 | 335.8298 | 254.3969 | 0.7575 | 2.94e-10 | 2.41e-05 |

## ss_100C_1v60

### dlclkp2_fan4_60um

Total capacitance 14.4857 fF (ngspice 14.4857 fF, error 6.75e-13%). Pi model: near 0.7936 fF, 45.873 Ohm, far 13.6920 fF. 31 poles, slowest -1.5835e+12 1/s. Worst sink s4_CLK. Ramp 4.742 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.7660 | 0.4742 | 0.2407 | 0.5075 | 6.56e-12 | 2.97e-03 |
| s2_CLK | 1.7160 | 0.6209 | 0.4188 | 0.6745 | 3.12e-12 | 3.37e-04 |
| s3_GATE | 1.6900 | 0.7101 | 0.5203 | 0.7326 | 2.84e-13 | 1.94e-04 |
| s4_CLK | 1.7560 | 0.7563 | 0.5696 | 0.7531 | 4.94e-13 | 3.40e-04 |

### sdlclkp4_fan2_1200um

Total capacitance 130.0139 fF (ngspice 130.0139 fF, error 3.86e-12%). Pi model: near 19.5267 fF, 635.270 Ohm, far 110.4872 fF. 122 poles, slowest -1.4065e+10 1/s. Worst sink s2_CLK. Ramp 876.7 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.7160 | 87.6665 | 66.3961 | 0.7574 | 2.36e-12 | 5.48e-04 |
| s2_CLK | 1.7660 | 87.6666 | 66.3961 | 0.7574 | 1.47e-14 | 5.43e-04 |

### dlclkp2_fan2_20um

Total capacitance 6.6646 fF (ngspice 6.6646 fF, error 6.75e-13%). Pi model: near 0.3034 fF, 31.060 Ohm, far 6.3612 fF. 11 poles, slowest -5.0431e+12 1/s. Worst sink s2_CLK. Ramp 1.932 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_GATE | 1.6900 | 0.1932 | 0.1297 | 0.6711 | 2.44e-12 | 2.67e-04 |
| s2_CLK | 1.7660 | 0.2306 | 0.1721 | 0.7465 | 1.54e-11 | 7.30e-04 |

### sdlclkp4_fan2_30um

Total capacitance 8.2228 fF (ngspice 8.2228 fF, error 1.73e-13%). Pi model: near 0.4126 fF, 52.454 Ohm, far 7.8102 fF. 16 poles, slowest -2.4345e+12 1/s. Worst sink s2_CLK. Ramp 4.143 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.7160 | 0.4143 | 0.2846 | 0.6870 | 1.24e-11 | 6.55e-06 |
| s2_CLK | 1.7560 | 0.4767 | 0.3551 | 0.7448 | 9.72e-12 | 4.79e-04 |

### dlclkp2_fan6_150um

Total capacitance 27.7730 fF (ngspice 27.7730 fF, error 6.59e-13%). Pi model: near 2.6422 fF, 90.655 Ohm, far 25.1308 fF. 35 poles, slowest -4.3472e+11 1/s. Worst sink s6_CLK. Ramp 11.85 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.7660 | 1.1849 | 0.3521 | 0.2971 | 9.36e-12 | 1.03e-02 |
| s2_CLK | 1.7160 | 1.7527 | 0.8965 | 0.5115 | 1.15e-11 | 1.98e-03 |
| s3_GATE | 1.6900 | 2.1902 | 1.4372 | 0.6562 | 1.08e-11 | 2.28e-04 |
| s4_CLK | 1.7560 | 2.5177 | 1.8156 | 0.7211 | 1.36e-12 | 6.39e-05 |
| s5_CLK | 1.7160 | 2.7265 | 2.0388 | 0.7478 | 1.68e-11 | 1.55e-04 |
| s6_CLK | 1.7660 | 2.8142 | 2.1286 | 0.7564 | 5.11e-12 | 1.94e-06 |

### sdlclkp4_fan8_240um

Total capacitance 40.7490 fF (ngspice 40.7490 fF, error 2.76e-12%). Pi model: near 4.6172 fF, 134.396 Ohm, far 36.1318 fF. 55 poles, slowest -2.0364e+11 1/s. Worst sink s8_CLK. Ramp 19.39 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.7560 | 1.9394 | 0.4118 | 0.2123 | 1.47e-11 | 2.03e-02 |
| s2_CLK | 1.7660 | 3.0058 | 1.1265 | 0.3748 | 7.32e-12 | 2.05e-03 |
| s3_CLK | 1.7160 | 3.8991 | 2.1015 | 0.5390 | 1.69e-11 | 1.18e-03 |
| s4_GATE | 1.6900 | 4.6344 | 3.0162 | 0.6508 | 8.72e-13 | 2.62e-04 |
| s5_CLK | 1.7660 | 5.2210 | 3.7031 | 0.7093 | 1.27e-11 | 7.42e-05 |
| s6_CLK | 1.7560 | 5.6494 | 4.1708 | 0.7383 | 1.48e-11 | 6.03e-05 |
| s7_CLK | 1.7160 | 5.9226 | 4.4547 | 0.7522 | 1.28e-11 | 1.25e-05 |
| s8_CLK | 1.7660 | 6.0355 | 4.5691 | 0.7570 | 1.26e-11 | 3.31e-05 |

### dlclkp2_loop_fan4_300um

Total capacitance 46.6712 fF (ngspice 46.6712 fF, error 4.83e-12%). Pi model: near 3.1049 fF, 121.607 Ohm, far 43.5663 fF. 35 poles, slowest -1.8741e+11 1/s. Worst sink s4_CLK. Ramp 42.16 fs. The net has a resistive loop.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.7160 | 4.2160 | 2.2703 | 0.5385 | 3.35e-12 | 1.93e-03 |
| s2_CLK | 1.7560 | 5.4544 | 3.7631 | 0.6899 | 1.20e-11 | 1.05e-04 |
| s3_GATE | 1.6900 | 6.0958 | 4.4907 | 0.7367 | 7.04e-12 | 2.76e-04 |
| s4_CLK | 1.7660 | 6.3318 | 4.7511 | 0.7504 | 5.87e-13 | 1.89e-04 |

### dlclkp2_fan4_400um

Total capacitance 51.3160 fF (ngspice 51.3160 fF, error 1.83e-12%). Pi model: near 5.8920 fF, 224.952 Ohm, far 45.4240 fF. 43 poles, slowest -9.6836e+10 1/s. Worst sink s4_GATE. Ramp 64.28 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.7660 | 6.4278 | 2.4494 | 0.3811 | 6.45e-12 | 4.96e-03 |
| s2_CLK | 1.7160 | 9.8446 | 6.4590 | 0.6561 | 2.40e-12 | 6.98e-04 |
| s3_CLK | 1.7560 | 11.9330 | 8.8231 | 0.7394 | 2.17e-12 | 2.93e-05 |
| s4_GATE | 1.6900 | 12.6998 | 9.6119 | 0.7569 | 2.66e-11 | 1.52e-04 |

### dlclkp2_fan8_500um

Total capacitance 70.8286 fF (ngspice 70.8286 fF, error 1.07e-12%). Pi model: near 8.5725 fF, 269.691 Ohm, far 62.2561 fF. 57 poles, slowest -5.8880e+10 1/s. Worst sink s8_GATE. Ramp 64.95 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.7160 | 6.4951 | 1.3026 | 0.2005 | 6.94e-12 | 1.19e-02 |
| s2_CLK | 1.7660 | 10.1524 | 3.6640 | 0.3609 | 1.69e-11 | 5.80e-03 |
| s3_CLK | 1.7560 | 13.2528 | 6.9758 | 0.5264 | 3.68e-11 | 1.42e-03 |
| s4_GATE | 1.6900 | 15.8359 | 10.1948 | 0.6438 | 1.30e-11 | 4.89e-05 |
| s5_CLK | 1.7160 | 17.8865 | 12.6124 | 0.7051 | 1.97e-11 | 1.13e-05 |
| s6_CLK | 1.7560 | 19.4176 | 14.2922 | 0.7360 | 2.23e-12 | 8.44e-05 |
| s7_CLK | 1.7660 | 20.4034 | 15.3197 | 0.7508 | 4.99e-12 | 7.47e-05 |
| s8_GATE | 1.6900 | 20.9274 | 15.8502 | 0.7574 | 6.87e-12 | 8.86e-05 |

### sdlclkp4_fan6_700um

Total capacitance 90.6069 fF (ngspice 90.6069 fF, error 3.23e-12%). Pi model: near 9.9314 fF, 196.135 Ohm, far 80.6755 fF. 75 poles, slowest -6.2516e+10 1/s. Worst sink s6_CLK. Ramp 73.55 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.7660 | 7.3550 | 1.8396 | 0.2501 | 3.08e-12 | 6.88e-03 |
| s2_CLK | 1.7560 | 11.7383 | 5.6759 | 0.4835 | 2.19e-11 | 1.68e-03 |
| s3_CLK | 1.7160 | 15.1575 | 9.9008 | 0.6532 | 3.90e-12 | 2.09e-04 |
| s4_GATE | 1.6900 | 17.6154 | 12.7364 | 0.7230 | 5.41e-12 | 3.28e-05 |
| s5_CLK | 1.7660 | 19.1241 | 14.3320 | 0.7494 | 2.99e-11 | 6.71e-05 |
| s6_CLK | 1.7160 | 19.6674 | 14.8820 | 0.7567 | 1.38e-12 | 7.03e-05 |

### sdlclkp4_fan8_800um

Total capacitance 102.1300 fF (ngspice 102.1300 fF, error 2.79e-12%). Pi model: near 13.8169 fF, 421.045 Ohm, far 88.3131 fF. 87 poles, slowest -2.6566e+10 1/s. Worst sink s8_CLK. Ramp 133.1 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.7160 | 13.3056 | 2.4454 | 0.1838 | 1.93e-11 | 4.46e-02 |
| s2_CLK | 1.7660 | 21.9987 | 7.6945 | 0.3498 | 2.88e-12 | 1.99e-03 |
| s3_CLK | 1.7560 | 29.3378 | 15.4049 | 0.5251 | 1.94e-11 | 6.66e-04 |
| s4_GATE | 1.6900 | 35.3816 | 22.9316 | 0.6481 | 1.44e-12 | 1.89e-04 |
| s5_CLK | 1.7160 | 40.1050 | 28.4689 | 0.7099 | 8.06e-14 | 5.11e-05 |
| s6_CLK | 1.7660 | 43.5142 | 32.1777 | 0.7395 | 1.81e-11 | 3.92e-05 |
| s7_CLK | 1.7560 | 45.6196 | 34.3544 | 0.7531 | 1.06e-11 | 7.68e-06 |
| s8_CLK | 1.7160 | 46.3957 | 35.1364 | 0.7573 | 1.31e-11 | 4.61e-05 |

### dlclkp2_fan6_1000um

Total capacitance 108.8678 fF (ngspice 108.8678 fF, error 2.27e-12%). Pi model: near 16.4895 fF, 511.814 Ohm, far 92.3782 fF. 105 poles, slowest -2.0877e+10 1/s. Worst sink s6_CLK. Ramp 176.5 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.7560 | 17.6487 | 3.4790 | 0.1971 | 1.82e-11 | 2.06e-02 |
| s2_CLK | 1.7660 | 30.8294 | 12.3647 | 0.4011 | 1.09e-11 | 1.51e-03 |
| s3_CLK | 1.7160 | 44.5001 | 28.5246 | 0.6410 | 1.06e-11 | 1.75e-04 |
| s4_GATE | 1.6900 | 51.8102 | 37.0847 | 0.7158 | 9.53e-12 | 4.90e-05 |
| s5_CLK | 1.7660 | 57.6771 | 43.3363 | 0.7514 | 3.78e-12 | 6.61e-05 |
| s6_CLK | 1.7560 | 59.1374 | 44.8122 | 0.7578 | 2.21e-12 | 4.98e-05 |

### dlclkp2_fan2_1500um

Total capacitance 161.2876 fF (ngspice 161.2876 fF, error 6.27e-11%). Pi model: near 24.7307 fF, 784.435 Ohm, far 136.5569 fF. 77 poles, slowest -9.2151e+09 1/s. Worst sink s1_CLK. Ramp 1338 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.7560 | 133.8243 | 101.3606 | 0.7574 | 1.73e-11 | 6.88e-04 |
| s2_CLK | 1.7660 | 133.8236 | 101.3599 | 0.7574 | 4.45e-11 | 6.98e-04 |

### sdlclkp4_fan4_2000um

Total capacitance 199.8422 fF (ngspice 199.8422 fF, error 5.39e-11%). Pi model: near 31.6072 fF, 1010.203 Ohm, far 168.2350 fF. 103 poles, slowest -5.8087e+09 1/s. Worst sink s4_CLK. Ramp 944.4 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.7660 | 94.4423 | 30.3179 | 0.3210 | 7.91e-11 | 5.82e-03 |
| s2_CLK | 1.7160 | 159.5851 | 102.1154 | 0.6399 | 1.08e-10 | 1.19e-04 |
| s3_GATE | 1.6900 | 198.8852 | 147.0207 | 0.7392 | 6.72e-11 | 4.67e-05 |
| s4_CLK | 1.7560 | 212.4040 | 160.9028 | 0.7575 | 7.17e-11 | 1.34e-04 |

### sdlclkp4_fan2_2800um

Total capacitance 296.6858 fF (ngspice 296.6858 fF, error 4.01e-10%). Pi model: near 47.2028 fF, 1429.980 Ohm, far 249.4831 fF. 142 poles, slowest -2.7666e+09 1/s. Worst sink s2_CLK. Ramp 4459 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.7160 | 445.8695 | 337.7369 | 0.7575 | 4.96e-10 | 6.98e-04 |
| s2_CLK | 1.7660 | 445.8695 | 337.7369 | 0.7575 | 5.17e-10 | 6.97e-04 |

### sdlclkp4_fan6_3000um

Total capacitance 299.5351 fF (ngspice 299.5351 fF, error 4.77e-10%). Pi model: near 48.1090 fF, 1506.578 Ohm, far 251.4261 fF. 155 poles, slowest -2.6058e+09 1/s. Worst sink s6_CLK. Ramp 1478 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.7160 | 147.7795 | 30.2928 | 0.2050 | 5.22e-10 | 4.05e-02 |
| s2_CLK | 1.7660 | 264.5752 | 116.9192 | 0.4419 | 5.32e-10 | 1.51e-03 |
| s3_CLK | 1.7560 | 355.5312 | 227.3810 | 0.6396 | 5.57e-10 | 3.46e-05 |
| s4_GATE | 1.6900 | 420.6330 | 303.2806 | 0.7210 | 5.93e-10 | 1.86e-06 |
| s5_CLK | 1.7660 | 459.9635 | 344.9980 | 0.7501 | 6.02e-10 | 1.14e-04 |
| s6_CLK | 1.7160 | 473.4536 | 358.6478 | 0.7575 | 6.06e-10 | 2.50e-05 |

## ff_n40C_1v95

### dlclkp2_fan4_60um

Total capacitance 13.0752 fF (ngspice 13.0752 fF, error 4.83e-14%). Pi model: near 1.2434 fF, 25.568 Ohm, far 11.8318 fF. 31 poles, slowest -3.2735e+12 1/s. Worst sink s4_CLK. Ramp 1.818 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.9510 | 0.1818 | 0.0684 | 0.3763 | 2.31e-11 | 7.59e-03 |
| s2_CLK | 1.9490 | 0.2801 | 0.1779 | 0.6353 | 1.76e-11 | 1.43e-04 |
| s3_GATE | 1.8940 | 0.3402 | 0.2480 | 0.7290 | 1.27e-11 | 1.57e-04 |
| s4_CLK | 1.9390 | 0.3707 | 0.2805 | 0.7567 | 8.53e-12 | 1.97e-05 |

### sdlclkp4_fan2_1200um

Total capacitance 90.8599 fF (ngspice 90.8599 fF, error 1.08e-12%). Pi model: near 14.9712 fF, 458.154 Ohm, far 75.8887 fF. 122 poles, slowest -2.8387e+10 1/s. Worst sink s1_CLK. Ramp 433.7 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.9490 | 43.3691 | 32.8293 | 0.7570 | 2.64e-12 | 3.89e-04 |
| s2_CLK | 1.9510 | 43.3685 | 32.8287 | 0.7570 | 9.34e-12 | 3.90e-04 |

### dlclkp2_fan2_20um

Total capacitance 6.0510 fF (ngspice 6.0510 fF, error 4.43e-13%). Pi model: near 0.4852 fF, 12.941 Ohm, far 5.5658 fF. 11 poles, slowest -1.3758e+13 1/s. Worst sink s2_CLK. Ramp 0.6114 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_GATE | 1.8940 | 0.0611 | 0.0367 | 0.5995 | 6.11e-12 | 1.02e-04 |
| s2_CLK | 1.9510 | 0.0855 | 0.0644 | 0.7527 | 2.88e-12 | 3.55e-04 |

### sdlclkp4_fan2_30um

Total capacitance 7.1300 fF (ngspice 7.1300 fF, error 3.10e-13%). Pi model: near 0.5736 fF, 18.901 Ohm, far 6.5565 fF. 16 poles, slowest -8.0036e+12 1/s. Worst sink s2_CLK. Ramp 1.086 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.9490 | 0.1086 | 0.0667 | 0.6138 | 3.44e-11 | 2.02e-03 |
| s2_CLK | 1.9390 | 0.1485 | 0.1121 | 0.7550 | 1.80e-11 | 3.69e-04 |

### dlclkp2_fan6_150um

Total capacitance 23.9471 fF (ngspice 23.9471 fF, error 1.49e-12%). Pi model: near 3.0035 fF, 59.728 Ohm, far 20.9436 fF. 35 poles, slowest -7.9005e+11 1/s. Worst sink s6_CLK. Ramp 5.183 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.9510 | 0.5183 | 0.1181 | 0.2278 | 6.57e-12 | 1.11e-02 |
| s2_CLK | 1.9490 | 0.8773 | 0.3938 | 0.4489 | 2.91e-12 | 1.32e-03 |
| s3_GATE | 1.8940 | 1.1542 | 0.7280 | 0.6307 | 3.33e-11 | 5.09e-04 |
| s4_CLK | 1.9390 | 1.3612 | 0.9720 | 0.7140 | 1.37e-11 | 9.93e-05 |
| s5_CLK | 1.9490 | 1.4958 | 1.1171 | 0.7468 | 2.08e-11 | 9.14e-05 |
| s6_CLK | 1.9510 | 1.5531 | 1.1758 | 0.7570 | 2.16e-11 | 7.45e-05 |

### sdlclkp4_fan8_240um

Total capacitance 34.5697 fF (ngspice 34.5697 fF, error 1.73e-12%). Pi model: near 4.7056 fF, 92.093 Ohm, far 29.8640 fF. 55 poles, slowest -3.5911e+11 1/s. Worst sink s8_CLK. Ramp 8.773 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.9390 | 0.8773 | 0.1464 | 0.1669 | 6.22e-13 | 2.96e-02 |
| s2_CLK | 1.9510 | 1.5375 | 0.5020 | 0.3265 | 8.79e-12 | 2.86e-03 |
| s3_CLK | 1.9490 | 2.0922 | 1.0469 | 0.5004 | 1.85e-11 | 1.05e-03 |
| s4_GATE | 1.8940 | 2.5488 | 1.6126 | 0.6327 | 1.77e-11 | 9.52e-05 |
| s5_CLK | 1.9510 | 2.9127 | 2.0452 | 0.7022 | 5.51e-12 | 3.66e-06 |
| s6_CLK | 1.9390 | 3.1807 | 2.3405 | 0.7359 | 1.04e-11 | 1.23e-05 |
| s7_CLK | 1.9490 | 3.3540 | 2.5213 | 0.7517 | 8.83e-12 | 8.07e-05 |
| s8_CLK | 1.9510 | 3.4270 | 2.5953 | 0.7573 | 8.83e-12 | 2.07e-05 |

### dlclkp2_loop_fan4_300um

Total capacitance 33.7496 fF (ngspice 33.7496 fF, error 1.63e-12%). Pi model: near 3.3917 fF, 74.737 Ohm, far 30.3580 fF. 35 poles, slowest -4.3604e+11 1/s. Worst sink s4_CLK. Ramp 16.11 fs. The net has a resistive loop.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.9490 | 1.6109 | 0.7496 | 0.4653 | 1.86e-11 | 7.48e-03 |
| s2_CLK | 1.9390 | 2.2743 | 1.5295 | 0.6725 | 1.18e-11 | 1.69e-05 |
| s3_GATE | 1.8940 | 2.6124 | 1.9221 | 0.7358 | 3.74e-12 | 5.01e-05 |
| s4_CLK | 1.9510 | 2.7415 | 2.0677 | 0.7542 | 9.89e-12 | 6.57e-05 |

### dlclkp2_fan4_400um

Total capacitance 38.2451 fF (ngspice 38.2451 fF, error 2.64e-12%). Pi model: near 5.4814 fF, 152.889 Ohm, far 32.7637 fF. 43 poles, slowest -1.9729e+11 1/s. Worst sink s4_GATE. Ramp 27.91 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.9510 | 2.7909 | 0.9032 | 0.3236 | 1.27e-12 | 1.45e-02 |
| s2_CLK | 1.9490 | 4.6584 | 2.9569 | 0.6348 | 1.13e-11 | 7.70e-05 |
| s3_CLK | 1.9390 | 5.8055 | 4.2761 | 0.7366 | 4.45e-12 | 5.56e-05 |
| s4_GATE | 1.8940 | 6.2430 | 4.7280 | 0.7573 | 4.15e-12 | 1.75e-04 |

### dlclkp2_fan8_500um

Total capacitance 54.6617 fF (ngspice 54.6617 fF, error 1.47e-12%). Pi model: near 8.0023 fF, 184.581 Ohm, far 46.6594 fF. 57 poles, slowest -1.1465e+11 1/s. Worst sink s8_GATE. Ramp 26.5 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.9490 | 2.6502 | 0.4180 | 0.1577 | 1.48e-11 | 2.44e-02 |
| s2_CLK | 1.9510 | 4.7026 | 1.4816 | 0.3151 | 5.51e-12 | 1.74e-03 |
| s3_CLK | 1.9390 | 6.4440 | 3.1462 | 0.4882 | 3.45e-12 | 8.20e-04 |
| s4_GATE | 1.8940 | 7.8978 | 4.9427 | 0.6258 | 3.25e-12 | 2.88e-04 |
| s5_CLK | 1.9490 | 9.0504 | 6.3208 | 0.6984 | 5.53e-13 | 1.04e-04 |
| s6_CLK | 1.9390 | 9.9108 | 7.2736 | 0.7339 | 9.13e-13 | 9.61e-05 |
| s7_CLK | 1.9510 | 10.4668 | 7.8556 | 0.7505 | 3.22e-11 | 7.19e-05 |
| s8_GATE | 1.8940 | 10.7727 | 8.1657 | 0.7580 | 3.09e-11 | 2.19e-05 |

### sdlclkp4_fan6_700um

Total capacitance 66.4082 fF (ngspice 66.4082 fF, error 1.03e-11%). Pi model: near 9.6362 fF, 131.278 Ohm, far 56.7721 fF. 75 poles, slowest -1.3247e+11 1/s. Worst sink s6_CLK. Ramp 27.16 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.9510 | 2.7165 | 0.5225 | 0.1923 | 4.01e-13 | 2.36e-02 |
| s2_CLK | 1.9390 | 5.0543 | 2.1448 | 0.4243 | 6.65e-12 | 1.21e-03 |
| s3_CLK | 1.9490 | 6.8826 | 4.3341 | 0.6297 | 6.69e-13 | 3.16e-04 |
| s4_GATE | 1.8940 | 8.2001 | 5.8837 | 0.7175 | 8.87e-13 | 4.24e-05 |
| s5_CLK | 1.9510 | 9.0134 | 6.7518 | 0.7491 | 9.68e-12 | 5.94e-05 |
| s6_CLK | 1.9490 | 9.3180 | 7.0609 | 0.7578 | 1.27e-12 | 4.96e-05 |

### sdlclkp4_fan8_800um

Total capacitance 76.2295 fF (ngspice 76.2295 fF, error 1.52e-12%). Pi model: near 11.6231 fF, 296.019 Ohm, far 64.6064 fF. 87 poles, slowest -5.1624e+10 1/s. Worst sink s8_CLK. Ramp 58.42 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.9490 | 5.8420 | 0.9054 | 0.1550 | 2.39e-12 | 7.19e-02 |
| s2_CLK | 1.9510 | 10.5607 | 3.3679 | 0.3189 | 2.12e-11 | 3.46e-03 |
| s3_CLK | 1.9390 | 14.5496 | 7.2632 | 0.4992 | 1.76e-11 | 9.84e-04 |
| s4_GATE | 1.8940 | 17.8413 | 11.3490 | 0.6361 | 1.71e-11 | 9.63e-05 |
| s5_CLK | 1.9490 | 20.4176 | 14.3999 | 0.7053 | 1.76e-11 | 9.49e-05 |
| s6_CLK | 1.9510 | 22.2819 | 16.4413 | 0.7379 | 1.75e-11 | 7.88e-05 |
| s7_CLK | 1.9390 | 23.4435 | 17.6459 | 0.7527 | 1.19e-11 | 1.23e-05 |
| s8_CLK | 1.9490 | 23.8884 | 18.0947 | 0.7575 | 1.05e-11 | 2.79e-05 |

### dlclkp2_fan6_1000um

Total capacitance 81.0259 fF (ngspice 81.0259 fF, error 1.04e-11%). Pi model: near 12.8516 fF, 367.486 Ohm, far 68.1743 fF. 105 poles, slowest -3.9394e+10 1/s. Worst sink s6_CLK. Ramp 88.12 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.9390 | 8.8123 | 1.6286 | 0.1848 | 6.86e-12 | 5.35e-02 |
| s2_CLK | 1.9510 | 15.9385 | 6.1767 | 0.3875 | 2.30e-11 | 1.57e-03 |
| s3_CLK | 1.9490 | 23.3437 | 14.8217 | 0.6349 | 7.61e-12 | 1.18e-04 |
| s4_GATE | 1.8940 | 27.3116 | 19.4904 | 0.7136 | 2.33e-11 | 3.72e-05 |
| s5_CLK | 1.9510 | 30.5165 | 22.9162 | 0.7509 | 2.50e-12 | 3.73e-05 |
| s6_CLK | 1.9390 | 31.3414 | 23.7505 | 0.7578 | 1.32e-12 | 5.77e-05 |

### dlclkp2_fan2_1500um

Total capacitance 112.3257 fF (ngspice 112.3257 fF, error 3.22e-12%). Pi model: near 18.5827 fF, 566.171 Ohm, far 93.7431 fF. 77 poles, slowest -1.8596e+10 1/s. Worst sink s1_CLK. Ramp 662.5 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.9390 | 66.2484 | 50.1603 | 0.7572 | 9.79e-12 | 4.64e-04 |
| s2_CLK | 1.9510 | 66.2479 | 50.1597 | 0.7572 | 7.80e-12 | 4.64e-04 |

### sdlclkp4_fan4_2000um

Total capacitance 143.6420 fF (ngspice 143.6420 fF, error 4.76e-12%). Pi model: near 23.1969 fF, 729.254 Ohm, far 120.4451 fF. 103 poles, slowest -1.1240e+10 1/s. Worst sink s4_CLK. Ramp 479.9 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.9510 | 47.9954 | 15.0645 | 0.3139 | 2.17e-11 | 1.64e-02 |
| s2_CLK | 1.9490 | 82.0293 | 52.2280 | 0.6367 | 1.20e-11 | 9.84e-05 |
| s3_GATE | 1.8940 | 102.6024 | 75.7898 | 0.7387 | 3.47e-11 | 1.69e-04 |
| s4_CLK | 1.9390 | 109.7623 | 83.1478 | 0.7575 | 3.08e-11 | 2.29e-05 |

### sdlclkp4_fan2_2800um

Total capacitance 205.4885 fF (ngspice 205.4885 fF, error 8.49e-11%). Pi model: near 34.0786 fF, 1034.174 Ohm, far 171.4099 fF. 142 poles, slowest -5.5677e+09 1/s. Worst sink s1_CLK. Ramp 2215 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.9490 | 221.4869 | 167.7539 | 0.7574 | 1.18e-10 | 5.50e-04 |
| s2_CLK | 1.9510 | 221.4863 | 167.7533 | 0.7574 | 9.55e-11 | 5.62e-04 |

### sdlclkp4_fan6_3000um

Total capacitance 215.3685 fF (ngspice 215.3685 fF, error 4.62e-11%). Pi model: near 35.0669 fF, 1088.661 Ohm, far 180.3017 fF. 155 poles, slowest -5.0288e+09 1/s. Worst sink s6_CLK. Ramp 751.5 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.9490 | 75.1471 | 15.0740 | 0.2006 | 4.81e-11 | 1.11e-02 |
| s2_CLK | 1.9510 | 136.0703 | 59.4881 | 0.4372 | 2.72e-11 | 1.61e-03 |
| s3_CLK | 1.9390 | 183.5468 | 116.9833 | 0.6373 | 3.10e-11 | 1.23e-04 |
| s4_GATE | 1.8940 | 217.5682 | 156.7181 | 0.7203 | 6.40e-11 | 8.32e-05 |
| s5_CLK | 1.9510 | 238.1773 | 178.6009 | 0.7499 | 6.36e-11 | 1.93e-05 |
| s6_CLK | 1.9490 | 245.3398 | 185.8504 | 0.7575 | 5.69e-11 | 1.54e-05 |
