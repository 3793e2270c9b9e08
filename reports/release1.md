# Release 1: moments, Elmore delays, poles and residues

Each extracted net is stamped with its driver pin as the voltage input and its sinks terminated by the kit
Liberty's rise capacitance of their clock pins. Its Elmore delays, total capacitance and the step response
from its poles and residues are compared with ngspice on the same network: the first moment and the
capacitance with a low-frequency AC analysis, the delays with a transient whose ramp rises in 1% of the
net's smallest first moment. Delays are taken between the corner's Liberty thresholds.

The figures below were made by `make` at commit 2ff7b59 on 2026-12-19, with ngspice-45.
Simulated: dlclkp2_fan4_60um, sdlclkp4_fan2_1200um at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Not simulated: none of the case table.
The segments seg_met1_100um, seg_met1_300um, seg_met2_100um, seg_met2_300um check the extracted resistance and capacitance against Magic's technology file and are not simulated.

## Worst figures

| Corner | First moment error (%) | Capacitance error (%) | Pole t50 error (%) | t50 over Elmore, trees |
|---|---|---|---|---|
| tt_025C_1v80 | 1.29e-11 (dlclkp2_fan4_60um s1_CLK) | 2.69e-12 (sdlclkp4_fan2_1200um) | 3.09e-03 (dlclkp2_fan4_60um s1_CLK) | 0.7572 (sdlclkp4_fan2_1200um s1_CLK) |
| ss_100C_1v60 | 6.56e-12 (dlclkp2_fan4_60um s1_CLK) | 3.86e-12 (sdlclkp4_fan2_1200um) | 2.97e-03 (dlclkp2_fan4_60um s1_CLK) | 0.7574 (sdlclkp4_fan2_1200um s1_CLK) |
| ff_n40C_1v95 | 2.31e-11 (dlclkp2_fan4_60um s1_CLK) | 1.08e-12 (sdlclkp4_fan2_1200um) | 7.59e-03 (dlclkp2_fan4_60um s1_CLK) | 0.7570 (sdlclkp4_fan2_1200um s1_CLK) |

Limits: first moment and capacitance 0.1%, pole t50 1%, t50 over Elmore 1 on trees.

## tt_025C_1v80

### dlclkp2_fan4_60um

Total capacitance 13.5781 fF (ngspice 13.5781 fF, error 1.57e-12%). Pi model: near 1.1370 fF, 32.102 Ohm, far 12.4410 fF. 31 poles, slowest -2.4821e+12 1/s. Worst sink s4_CLK. Ramp 2.565 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.8710 | 0.2565 | 0.1052 | 0.4101 | 1.29e-11 | 3.09e-03 |
| s2_CLK | 1.8580 | 0.3772 | 0.2442 | 0.6473 | 2.76e-12 | 2.35e-04 |
| s3_GATE | 1.8220 | 0.4509 | 0.3296 | 0.7309 | 7.84e-13 | 2.86e-04 |
| s4_CLK | 1.8650 | 0.4882 | 0.3693 | 0.7564 | 5.85e-12 | 2.61e-04 |

### sdlclkp4_fan2_1200um

Total capacitance 106.6047 fF (ngspice 106.6047 fF, error 2.69e-12%). Pi model: near 17.2235 fF, 543.133 Ohm, far 89.3811 fF. 122 poles, slowest -2.0331e+10 1/s. Worst sink s1_CLK. Ramp 606 fs.

| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |
|---|---|---|---|---|---|---|
| s1_CLK | 1.8580 | 60.6009 | 45.8858 | 0.7572 | 6.18e-13 | 4.78e-04 |
| s2_CLK | 1.8710 | 60.6003 | 45.8851 | 0.7572 | 2.69e-12 | 4.81e-04 |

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
