# Release 2, part 1: PRIMA models and their passivity

Each net is reduced by PRIMA in its playback form (driver pin voltage and sink currents as inputs, no
termination), at the order and expansion points recorded in orders.toml, and by a stress model of six
blocks at s0 = 0. Each model is checked for passivity, and its sink delays, with the sinks terminated by
the kit Liberty's clock pin capacitance, are compared with the ngspice transient of the full net.

The figures below were made by `nodred run --all --jobs 2`, called by `make full`, at commit 74dcf5a on 2026-12-19, with ngspice-45.
Reduced: dlclkp2_fan4_60um, sdlclkp4_fan2_1200um, dlclkp2_fan2_20um, sdlclkp4_fan2_30um, dlclkp2_fan6_150um, sdlclkp4_fan8_240um, dlclkp2_loop_fan4_300um, dlclkp2_fan4_400um, dlclkp2_fan8_500um, sdlclkp4_fan6_700um, sdlclkp4_fan8_800um, dlclkp2_fan6_1000um, dlclkp2_fan2_1500um, sdlclkp4_fan4_2000um, sdlclkp4_fan2_2800um, sdlclkp4_fan6_3000um at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Not reduced: none of the case table.

Training points, on which orders.toml was chosen: driver ramps of 0 ps, 5 ps, 50 ps, 500 ps (0 to 100%), each with an
extra capacitance of 0 fF, 20 fF at every sink, against the full net's own poles and residues, with a target
of 0.1% on sink delay and slew.
Validation point, which the choice never saw: a ramp of the net's largest first moment, with an extra
10 fF at every sink, against a transient of the full net in ngspice. The bound is 1% of each
sink's delay. The near step beside it is the ramp of the release 1 proofs deck (1% of the net's smallest
first moment, no extra load), which lies next to the training set's ideal step, so it gates nothing.

## tt_025C_1v80

| Net | Role | q | Expansion points | Deflated | Validation ramp (ps) | Step error at validation (%) | Near-step error (%) | Passivity |
|---|---|---|---|---|---|---|---|---|
| dlclkp2_fan4_60um | chosen | 10 | 0/s x2 | 0 | 0.4882 | 0.000207 (s1_CLK) | 0.00312 (s1_CLK) | passive (3.2e-10) |
| dlclkp2_fan4_60um | stress | 30 | 0/s x6 | 0 | 0.4882 | 0.000208 (s1_CLK) | 0.00311 (s1_CLK) | passive (6.9e-12) |
| sdlclkp4_fan2_1200um | chosen | 5 | 0/s x2 | 1 | 60.6 | 0.0108 (s2_CLK) | 0.0233 (s1_CLK) | passive (1.1e-12) |
| sdlclkp4_fan2_1200um | stress | 13 | 0/s x6 | 1 | 60.6 | 0.000799 (s1_CLK) | 0.000481 (s2_CLK) | passive (3e-10) |
| dlclkp2_fan2_20um | chosen | 6 | 0/s x2 | 0 | 0.1216 | 7.24e-05 (s1_GATE) | 0.00109 (s1_GATE) | passive (7.3e-11) |
| dlclkp2_fan2_20um | stress | 11 | 0/s x6 | 3 | 0.1216 | 7.24e-05 (s1_GATE) | 0.00108 (s1_GATE) | passive (1e-11) |
| sdlclkp4_fan2_30um | chosen | 6 | 0/s x2 | 0 | 0.2258 | 0.000143 (s1_CLK) | 0.00154 (s1_CLK) | passive (1.7e-10) |
| sdlclkp4_fan2_30um | stress | 16 | 0/s x6 | 2 | 0.2258 | 0.000143 (s1_CLK) | 0.00153 (s1_CLK) | passive (4.7e-12) |
| dlclkp2_fan6_150um | chosen | 14 | 0/s x2 | 0 | 2.005 | 6.54e-05 (s2_CLK) | 0.0242 (s1_CLK) | passive (9.3e-10) |
| dlclkp2_fan6_150um | stress | 35 | 0/s x6 | 6 | 2.005 | 6.54e-05 (s2_CLK) | 0.0242 (s1_CLK) | passive (1.7e-10) |
| sdlclkp4_fan8_240um | chosen | 18 | 0/s x2 | 0 | 4.412 | 0.000367 (s2_CLK) | 0.0254 (s1_CLK) | passive (1e-09) |
| sdlclkp4_fan8_240um | stress | 53 | 0/s x6 | 1 | 4.412 | 0.000367 (s2_CLK) | 0.0252 (s1_CLK) | passive (1.6e-10) |
| dlclkp2_loop_fan4_300um | chosen | 10 | 0/s x2 | 0 | 3.89 | 0.000854 (s1_CLK) | 0.00571 (s1_CLK) | passive (1.4e-09) |
| dlclkp2_loop_fan4_300um | stress | 30 | 0/s x6 | 0 | 3.89 | 0.000893 (s1_CLK) | 0.00619 (s1_CLK) | passive (1.8e-10) |
| dlclkp2_fan4_400um | chosen | 10 | 0/s x2 | 0 | 8.601 | 0.000109 (s2_CLK) | 0.0106 (s1_CLK) | passive (4e-09) |
| dlclkp2_fan4_400um | stress | 30 | 0/s x6 | 0 | 8.601 | 0.00011 (s2_CLK) | 0.00951 (s1_CLK) | passive (1.1e-09) |
| dlclkp2_fan8_500um | chosen | 18 | 0/s x2 | 0 | 14.6 | 8.6e-05 (s3_CLK) | 0.0297 (s1_CLK) | passive (3.2e-09) |
| dlclkp2_fan8_500um | stress | 53 | 0/s x6 | 1 | 14.6 | 8.61e-05 (s3_CLK) | 0.0293 (s1_CLK) | passive (1.1e-09) |
| sdlclkp4_fan6_700um | chosen | 14 | 0/s x2 | 0 | 13 | 0.000806 (s2_CLK) | 0.0434 (s1_CLK) | passive (2.1e-09) |
| sdlclkp4_fan6_700um | stress | 42 | 0/s x6 | 0 | 13 | 0.000818 (s2_CLK) | 0.0407 (s1_CLK) | passive (9.5e-10) |
| sdlclkp4_fan8_800um | chosen | 18 | 0/s x2 | 0 | 32.62 | 0.000191 (s3_CLK) | 0.022 (s1_CLK) | passive (3.2e-09) |
| sdlclkp4_fan8_800um | stress | 54 | 0/s x6 | 0 | 32.62 | 0.000192 (s3_CLK) | 0.021 (s1_CLK) | passive (9e-10) |
| dlclkp2_fan6_1000um | chosen | 14 | 0/s x2 | 0 | 42.28 | 6.58e-05 (s6_CLK) | 0.0191 (s1_CLK) | passive (1.6e-09) |
| dlclkp2_fan6_1000um | stress | 42 | 0/s x6 | 0 | 42.28 | 6.62e-05 (s6_CLK) | 0.0208 (s1_CLK) | passive (3.2e-10) |
| dlclkp2_fan2_1500um | chosen | 5 | 0/s x2 | 1 | 92.73 | 0.0134 (s2_CLK) | 0.0241 (s2_CLK) | passive (8.5e-13) |
| dlclkp2_fan2_1500um | stress | 13 | 0/s x6 | 1 | 92.73 | 0.00148 (s1_CLK) | 0.000523 (s1_CLK) | passive (2e-10) |
| sdlclkp4_fan4_2000um | chosen | 10 | 0/s x2 | 0 | 150.3 | 0.000485 (s2_CLK) | 0.0183 (s1_CLK) | passive (4.5e-09) |
| sdlclkp4_fan4_2000um | stress | 30 | 0/s x6 | 0 | 150.3 | 0.000567 (s2_CLK) | 0.0155 (s1_CLK) | passive (2.2e-10) |
| sdlclkp4_fan2_2800um | chosen | 7 | 0/s x3 | 1 | 310.8 | 0.00188 (s1_CLK) | 0.00057 (s2_CLK) | passive (1.3e-12) |
| sdlclkp4_fan2_2800um | stress | 13 | 0/s x6 | 1 | 310.8 | 0.00189 (s1_CLK) | 0.000593 (s2_CLK) | passive (5.3e-11) |
| sdlclkp4_fan6_3000um | chosen | 14 | 0/s x2 | 0 | 335.8 | 7.64e-05 (s6_CLK) | 0.0179 (s1_CLK) | passive (4.6e-09) |
| sdlclkp4_fan6_3000um | stress | 42 | 0/s x6 | 0 | 335.8 | 7.7e-05 (s6_CLK) | 0.0153 (s1_CLK) | passive (2.3e-10) |

No model missed.

## ss_100C_1v60

| Net | Role | q | Expansion points | Deflated | Validation ramp (ps) | Step error at validation (%) | Near-step error (%) | Passivity |
|---|---|---|---|---|---|---|---|---|
| dlclkp2_fan4_60um | chosen | 10 | 0/s x2 | 0 | 0.7563 | 0.000159 (s1_CLK) | 0.00297 (s1_CLK) | passive (9.6e-10) |
| dlclkp2_fan4_60um | stress | 30 | 0/s x6 | 0 | 0.7563 | 0.00016 (s1_CLK) | 0.00297 (s1_CLK) | passive (1.6e-11) |
| sdlclkp4_fan2_1200um | chosen | 5 | 0/s x1, 1.406e+10/s x1 | 1 | 87.67 | 0.0235 (s1_CLK) | 0.0437 (s2_CLK) | passive (1.4e-11) |
| sdlclkp4_fan2_1200um | stress | 13 | 0/s x6 | 1 | 87.67 | 0.000848 (s2_CLK) | 0.000548 (s1_CLK) | passive (4.1e-09) |
| dlclkp2_fan2_20um | chosen | 6 | 0/s x2 | 0 | 0.2306 | 0.000105 (s1_GATE) | 0.000729 (s2_CLK) | passive (1.7e-10) |
| dlclkp2_fan2_20um | stress | 11 | 0/s x6 | 3 | 0.2306 | 0.000105 (s1_GATE) | 0.00073 (s2_CLK) | passive (2.2e-11) |
| sdlclkp4_fan2_30um | chosen | 6 | 0/s x2 | 0 | 0.4767 | 0.000143 (s1_CLK) | 0.000477 (s2_CLK) | passive (3e-10) |
| sdlclkp4_fan2_30um | stress | 16 | 0/s x6 | 2 | 0.4767 | 0.000143 (s1_CLK) | 0.000479 (s2_CLK) | passive (7.3e-12) |
| dlclkp2_fan6_150um | chosen | 14 | 0/s x2 | 0 | 2.814 | 0.00148 (s1_CLK) | 0.0103 (s1_CLK) | passive (5.5e-09) |
| dlclkp2_fan6_150um | stress | 35 | 0/s x6 | 6 | 2.814 | 0.00148 (s1_CLK) | 0.0103 (s1_CLK) | passive (4.3e-10) |
| sdlclkp4_fan8_240um | chosen | 18 | 0/s x2 | 0 | 6.035 | 0.000216 (s2_CLK) | 0.0204 (s1_CLK) | passive (7.4e-09) |
| sdlclkp4_fan8_240um | stress | 53 | 0/s x6 | 1 | 6.035 | 0.000216 (s2_CLK) | 0.0203 (s1_CLK) | passive (4.1e-10) |
| dlclkp2_loop_fan4_300um | chosen | 10 | 0/s x2 | 0 | 6.332 | 0.000643 (s1_CLK) | 0.0014 (s1_CLK) | passive (1.9e-08) |
| dlclkp2_loop_fan4_300um | stress | 30 | 0/s x6 | 0 | 6.332 | 0.000644 (s1_CLK) | 0.00193 (s1_CLK) | passive (4.5e-10) |
| dlclkp2_fan4_400um | chosen | 10 | 0/s x2 | 0 | 12.7 | 0.000189 (s3_CLK) | 0.00547 (s1_CLK) | passive (4.3e-08) |
| dlclkp2_fan4_400um | stress | 30 | 0/s x6 | 0 | 12.7 | 0.00019 (s3_CLK) | 0.00496 (s1_CLK) | passive (3.1e-09) |
| dlclkp2_fan8_500um | chosen | 18 | 0/s x2 | 0 | 20.93 | 0.000512 (s2_CLK) | 0.012 (s1_CLK) | passive (3.7e-08) |
| dlclkp2_fan8_500um | stress | 53 | 0/s x6 | 1 | 20.93 | 0.000506 (s2_CLK) | 0.0119 (s1_CLK) | passive (3e-09) |
| sdlclkp4_fan6_700um | chosen | 14 | 0/s x2 | 0 | 19.67 | 0.000884 (s2_CLK) | 0.00733 (s1_CLK) | passive (3e-08) |
| sdlclkp4_fan6_700um | stress | 42 | 0/s x6 | 0 | 19.67 | 0.000894 (s2_CLK) | 0.00688 (s1_CLK) | passive (2.7e-09) |
| sdlclkp4_fan8_800um | chosen | 18 | 0/s x2 | 0 | 46.39 | 0.000242 (s3_CLK) | 0.045 (s1_CLK) | passive (3.2e-08) |
| sdlclkp4_fan8_800um | stress | 54 | 0/s x6 | 0 | 46.39 | 0.000243 (s3_CLK) | 0.0446 (s1_CLK) | passive (2.4e-09) |
| dlclkp2_fan6_1000um | chosen | 14 | 0/s x2 | 0 | 59.14 | 8.02e-05 (s5_CLK) | 0.0176 (s1_CLK) | passive (4.6e-09) |
| dlclkp2_fan6_1000um | stress | 42 | 0/s x6 | 0 | 59.14 | 8.09e-05 (s5_CLK) | 0.0206 (s1_CLK) | passive (2.5e-09) |
| dlclkp2_fan2_1500um | chosen | 5 | 0/s x2 | 1 | 133.8 | 0.0174 (s2_CLK) | 0.0249 (s1_CLK) | passive (8.3e-12) |
| dlclkp2_fan2_1500um | stress | 13 | 0/s x6 | 1 | 133.8 | 0.000642 (s1_CLK) | 0.000698 (s2_CLK) | passive (2.5e-09) |
| sdlclkp4_fan4_2000um | chosen | 10 | 0/s x2 | 0 | 212.4 | 0.000581 (s2_CLK) | 0.00863 (s1_CLK) | passive (1.1e-08) |
| sdlclkp4_fan4_2000um | stress | 30 | 0/s x6 | 0 | 212.4 | 0.000701 (s2_CLK) | 0.00582 (s1_CLK) | passive (1.2e-09) |
| sdlclkp4_fan2_2800um | chosen | 5 | 0/s x2 | 1 | 445.9 | 0.0284 (s1_CLK) | 0.0289 (s2_CLK) | passive (1.2e-12) |
| sdlclkp4_fan2_2800um | stress | 13 | 0/s x6 | 1 | 445.9 | 0.00202 (s2_CLK) | 0.000698 (s1_CLK) | passive (7.1e-10) |
| sdlclkp4_fan6_3000um | chosen | 14 | 0/s x2 | 0 | 473.4 | 0.000177 (s5_CLK) | 0.0431 (s1_CLK) | passive (1.1e-08) |
| sdlclkp4_fan6_3000um | stress | 42 | 0/s x6 | 0 | 473.4 | 0.000178 (s5_CLK) | 0.0405 (s1_CLK) | passive (1.2e-09) |

No model missed.

## ff_n40C_1v95

| Net | Role | q | Expansion points | Deflated | Validation ramp (ps) | Step error at validation (%) | Near-step error (%) | Passivity |
|---|---|---|---|---|---|---|---|---|
| dlclkp2_fan4_60um | chosen | 10 | 0/s x2 | 0 | 0.3707 | 0.000351 (s1_CLK) | 0.0076 (s1_CLK) | passive (1.4e-10) |
| dlclkp2_fan4_60um | stress | 30 | 0/s x6 | 0 | 0.3707 | 0.000351 (s1_CLK) | 0.00759 (s1_CLK) | passive (3.6e-12) |
| sdlclkp4_fan2_1200um | chosen | 5 | 0/s x2 | 1 | 43.37 | 0.00821 (s2_CLK) | 0.022 (s1_CLK) | passive (3.4e-13) |
| sdlclkp4_fan2_1200um | stress | 13 | 0/s x6 | 1 | 43.37 | 0.000732 (s1_CLK) | 0.00039 (s2_CLK) | passive (7.6e-11) |
| dlclkp2_fan2_20um | chosen | 6 | 0/s x2 | 0 | 0.08549 | 8.18e-05 (s1_GATE) | 0.000353 (s2_CLK) | passive (3.7e-11) |
| dlclkp2_fan2_20um | stress | 11 | 0/s x6 | 3 | 0.08549 | 8.19e-05 (s1_GATE) | 0.000355 (s2_CLK) | passive (5.7e-12) |
| sdlclkp4_fan2_30um | chosen | 6 | 0/s x2 | 0 | 0.1485 | 0.000119 (s1_CLK) | 0.00203 (s1_CLK) | passive (9.2e-11) |
| sdlclkp4_fan2_30um | stress | 16 | 0/s x6 | 2 | 0.1485 | 0.000119 (s1_CLK) | 0.00202 (s1_CLK) | passive (2.9e-12) |
| dlclkp2_fan6_150um | chosen | 14 | 0/s x2 | 0 | 1.553 | 7.01e-05 (s2_CLK) | 0.0112 (s1_CLK) | passive (3.3e-10) |
| dlclkp2_fan6_150um | stress | 35 | 0/s x6 | 6 | 1.553 | 7.01e-05 (s2_CLK) | 0.0111 (s1_CLK) | passive (8.5e-11) |
| sdlclkp4_fan8_240um | chosen | 18 | 0/s x2 | 0 | 3.427 | 0.000175 (s2_CLK) | 0.0297 (s1_CLK) | passive (3.6e-10) |
| sdlclkp4_fan8_240um | stress | 53 | 0/s x6 | 1 | 3.427 | 0.000175 (s2_CLK) | 0.0296 (s1_CLK) | passive (8.2e-11) |
| dlclkp2_loop_fan4_300um | chosen | 10 | 0/s x2 | 0 | 2.741 | 0.000786 (s1_CLK) | 0.00712 (s1_CLK) | passive (4.4e-10) |
| dlclkp2_loop_fan4_300um | stress | 30 | 0/s x6 | 0 | 2.741 | 0.000814 (s1_CLK) | 0.00748 (s1_CLK) | passive (8.4e-11) |
| dlclkp2_fan4_400um | chosen | 10 | 0/s x2 | 0 | 6.243 | 0.000105 (s3_CLK) | 0.0156 (s1_CLK) | passive (1.4e-09) |
| dlclkp2_fan4_400um | stress | 30 | 0/s x6 | 0 | 6.243 | 0.000105 (s3_CLK) | 0.0145 (s1_CLK) | passive (3.7e-10) |
| dlclkp2_fan8_500um | chosen | 18 | 0/s x2 | 0 | 10.77 | 6.32e-05 (s3_CLK) | 0.025 (s1_CLK) | passive (9.1e-10) |
| dlclkp2_fan8_500um | stress | 53 | 0/s x6 | 1 | 10.77 | 6.31e-05 (s3_CLK) | 0.0244 (s1_CLK) | passive (3.1e-10) |
| sdlclkp4_fan6_700um | chosen | 14 | 0/s x2 | 0 | 9.318 | 0.000664 (s2_CLK) | 0.0277 (s1_CLK) | passive (5.7e-10) |
| sdlclkp4_fan6_700um | stress | 42 | 0/s x6 | 0 | 9.318 | 0.000674 (s2_CLK) | 0.0236 (s1_CLK) | passive (2.8e-10) |
| sdlclkp4_fan8_800um | chosen | 18 | 0/s x2 | 0 | 23.89 | 8.36e-05 (s3_CLK) | 0.073 (s1_CLK) | passive (1.1e-09) |
| sdlclkp4_fan8_800um | stress | 54 | 0/s x6 | 0 | 23.89 | 8.39e-05 (s3_CLK) | 0.0719 (s1_CLK) | passive (2.7e-10) |
| dlclkp2_fan6_1000um | chosen | 14 | 0/s x2 | 0 | 31.34 | 6.4e-05 (s6_CLK) | 0.0523 (s1_CLK) | passive (9.4e-10) |
| dlclkp2_fan6_1000um | stress | 42 | 0/s x6 | 0 | 31.34 | 6.43e-05 (s6_CLK) | 0.0535 (s1_CLK) | passive (1.2e-10) |
| dlclkp2_fan2_1500um | chosen | 5 | 0/s x2 | 1 | 66.25 | 0.0114 (s1_CLK) | 0.023 (s2_CLK) | passive (2.8e-13) |
| dlclkp2_fan2_1500um | stress | 13 | 0/s x6 | 1 | 66.25 | 0.000667 (s2_CLK) | 0.000464 (s1_CLK) | passive (5.7e-11) |
| sdlclkp4_fan4_2000um | chosen | 10 | 0/s x2 | 0 | 109.8 | 0.000242 (s3_GATE) | 0.0191 (s1_CLK) | passive (2.4e-09) |
| sdlclkp4_fan4_2000um | stress | 30 | 0/s x6 | 0 | 109.8 | 0.000247 (s3_GATE) | 0.0164 (s1_CLK) | passive (1.1e-10) |
| sdlclkp4_fan2_2800um | chosen | 5 | 0/s x2 | 1 | 221.5 | 0.0225 (s1_CLK) | 0.0275 (s1_CLK) | passive (4.6e-14) |
| sdlclkp4_fan2_2800um | stress | 13 | 0/s x6 | 1 | 221.5 | 0.00181 (s2_CLK) | 0.000562 (s2_CLK) | passive (1.6e-11) |
| sdlclkp4_fan6_3000um | chosen | 14 | 0/s x2 | 0 | 245.3 | 0.000168 (s3_CLK) | 0.0136 (s1_CLK) | passive (2.4e-09) |
| sdlclkp4_fan6_3000um | stress | 42 | 0/s x6 | 0 | 245.3 | 0.000173 (s3_CLK) | 0.0111 (s1_CLK) | passive (1.2e-10) |

No model missed.
