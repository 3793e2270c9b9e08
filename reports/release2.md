# Release 2: PRIMA models, their passivity and their playback

Each net is reduced by PRIMA in its playback form (driver pin voltage and sink currents as inputs, no
termination), at the order and expansion points recorded in orders.toml for each corner, every corner's
chosen model being built at every corner, and by a stress model of six blocks at s0 = 0. Each model is
checked for passivity, and its sink delays, with the sinks terminated by
the kit Liberty's clock pin capacitance, are compared with the ngspice transient of the full net.

The figures below were made by `nodred run --all --jobs 6`, called by `make full`, at commit c140b26 on 2026-12-20, with ngspice-45.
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
| sdlclkp4_fan2_2800um | chosen at ss_100C_1v60 | 5 | 0/s x2 | 1 | 310.8 | 0.0255 (s2_CLK) | 0.0283 (s1_CLK) | passive (1.4e-13) |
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
| sdlclkp4_fan2_2800um | chosen at tt_025C_1v80 | 7 | 0/s x3 | 1 | 445.9 | 0.00201 (s2_CLK) | 0.000676 (s1_CLK) | passive (1.4e-11) |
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
| sdlclkp4_fan2_2800um | chosen at tt_025C_1v80 | 7 | 0/s x3 | 1 | 221.5 | 0.0018 (s2_CLK) | 0.00054 (s2_CLK) | passive (4.4e-13) |
| sdlclkp4_fan2_2800um | stress | 13 | 0/s x6 | 1 | 221.5 | 0.00181 (s2_CLK) | 0.000562 (s2_CLK) | passive (1.6e-11) |
| sdlclkp4_fan6_3000um | chosen | 14 | 0/s x2 | 0 | 245.3 | 0.000168 (s3_CLK) | 0.0136 (s1_CLK) | passive (2.4e-09) |
| sdlclkp4_fan6_3000um | stress | 42 | 0/s x6 | 0 | 245.3 | 0.000173 (s3_CLK) | 0.0111 (s1_CLK) | passive (1.2e-10) |

No model missed.

## Playback with the kit cells

Each reduced subcircuit is simulated in ngspice beside the full extracted net that it stands for. The full net
and each of its subcircuits are placed in copies of the same circuit. In each copy the kit's driver cell takes
at its CLK pin a linear ramp, scaled from the point's slew by the Liberty slew thresholds and derate, and
drives the net, and every sink pin is loaded by the kit's sink cell, extracted with capacitance by signoff,
and by the point's extra capacitance. At every point a first rising clock edge sets the sink cells' state, and
the falling edge and the second rising edge that follow are measured. Delay is taken from CLK to each sink pin
at the Liberty input thresholds, and slew between the Liberty slew thresholds (20 to 80%). A model's delay and
slew at every sink, edge and point are compared with the full net's, against a bound of the larger of 5% of
the full net's value and 2 ps. The delay error is also split at the driver pin into the driver's part (CLK to
the driver pin) and the wire's part (driver pin to sink), which are reported and gate nothing.

Before the playback, each subcircuit's AC response was compared in ngspice with its model's own hybrid matrix.
The AC error is relative to the size of the terms of each entry.

| Corner | Transients | ngspice sessions | Worst AC error |
|---|---|---|---|
| tt_025C_1v80 | 36 | 4 | 1.99e-11 (sdlclkp4_fan2_2800um_q7, v(s1_CLK)/i(s1_CLK), 6.515e+07 Hz) |
| ss_100C_1v60 | 36 | 4 | 1.01e-11 (sdlclkp4_fan2_2800um_q5, v(s1_CLK)/i(s1_CLK), 4.508e+07 Hz) |
| ff_n40C_1v95 | 36 | 4 | 3.68e-11 (sdlclkp4_fan2_2800um_q13, v(s2_CLK)/i(s2_CLK), 9.207e+07 Hz) |

108 playback transients in all, each one point of one ngspice session.

### Points

Training and part 1 validation, not played back: the orders were chosen on driver ramps (0 to 100%) of 0 ps, 5
ps, 50 ps, 500 ps with 0 fF or 20 fF at every sink, and validated at a ramp of each net's largest first moment
(0.08549 to 473.4 ps here) with 10 fF at every sink.

Playback validation points, which neither the choice nor part 1 saw: a Liberty slew at the driver's CLK pin
and an extra capacitance at every sink, kept off the drivers' Liberty slew index (10, 23.051, 28.173, 53.133,
79.37, 122.474, 223.607, 282.311, 629.961, 650.743, 1500, 1774.77, 5000 ps), the training ramps and loads and
the validation load by the run.

| Point | Extra load at every sink (fF) | Slew at CLK, tt_025C_1v80 (ps) | Slew at CLK, ss_100C_1v60 (ps) | Slew at CLK, ff_n40C_1v95 (ps) |
|---|---|---|---|---|
| 1 | 4 | 35 | 35 | 35 |
| 2 | 14 | 35 | 35 | 35 |
| 3 | 30 | 35 | 35 | 35 |
| 4 | 4 | 180 | 180 | 180 |
| 5 | 14 | 180 | 180 | 180 |
| 6 | 30 | 180 | 180 | 180 |
| 7 | 4 | 988 | 2980 | 988 |
| 8 | 14 | 988 | 2980 | 988 |
| 9 | 30 | 988 | 2980 | 988 |

Played back at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, at every point: dlclkp2_fan4_60um (q10, q30),
sdlclkp4_fan2_1200um (q5, q13), dlclkp2_fan2_20um (q6, q11), sdlclkp4_fan2_30um (q6, q16), dlclkp2_fan6_150um
(q14, q35), sdlclkp4_fan8_240um (q18, q53), dlclkp2_loop_fan4_300um (q10, q30), dlclkp2_fan4_400um (q10, q30),
dlclkp2_fan8_500um (q18, q53), sdlclkp4_fan6_700um (q14, q42), sdlclkp4_fan8_800um (q18, q54),
dlclkp2_fan6_1000um (q14, q42), dlclkp2_fan2_1500um (q5, q13), sdlclkp4_fan4_2000um (q10, q30),
sdlclkp4_fan2_2800um (q5, q7, q13), sdlclkp4_fan6_3000um (q14, q42). Not played back: none of the case table.

Models not built, because the chosen model of the corner has their order and a subcircuit is named by its
order: sdlclkp4_fan2_1200um at tt_025C_1v80: chosen at ss_100C_1v60 (q5 at 0/s x1, 1.406e+10/s x1) has the
order of the chosen model and is not played back; sdlclkp4_fan2_1200um at ss_100C_1v60: chosen at tt_025C_1v80
(q5 at 0/s x2) has the order of the chosen model and is not played back; sdlclkp4_fan2_1200um at ff_n40C_1v95:
chosen at ss_100C_1v60 (q5 at 0/s x1, 1.406e+10/s x1) has the order of the chosen model and is not played
back.

### Playback at tt_025C_1v80

| Net | Model | Worst delay error of bound (error, where) | Worst slew error of bound (error, where) | Worst delay error (%) | Worst driver part (ps) | Worst wire part (ps) | State |
|---|---|---|---|---|---|---|---|
| dlclkp2_fan4_60um | q10 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan4_60um | q30 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan2_1200um | q5 chosen | 0.000115 (0.0017 ps, s2_CLK fall, point 1) | 0.000232 (0.002 ps, s2_CLK fall, point 4) | 0.000573 (s2_CLK fall, point 1) | 0.001 (s1_CLK fall, point 1) | 0.0012 (s2_CLK fall, point 7) | delivered |
| sdlclkp4_fan2_1200um | q13 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan2_20um | q6 chosen | 0 (0 ps, s1_GATE rise, point 1) | 0 (0 ps, s1_GATE rise, point 1) | 0 (s1_GATE rise, point 1) | 0 (s1_GATE rise, point 1) | 0 (s1_GATE rise, point 1) | delivered |
| dlclkp2_fan2_20um | q11 stress | 0 (0 ps, s1_GATE rise, point 1) | 0 (0 ps, s1_GATE rise, point 1) | 0 (s1_GATE rise, point 1) | 0 (s1_GATE rise, point 1) | 0 (s1_GATE rise, point 1) | delivered |
| sdlclkp4_fan2_30um | q6 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan2_30um | q16 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan6_150um | q14 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan6_150um | q35 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan8_240um | q18 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan8_240um | q53 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_loop_fan4_300um | q10 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_loop_fan4_300um | q30 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan4_400um | q10 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan4_400um | q30 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan8_500um | q18 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan8_500um | q53 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan6_700um | q14 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan6_700um | q42 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan8_800um | q18 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan8_800um | q54 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan6_1000um | q14 chosen | 3.86e-06 (0.0001 ps, s3_CLK fall, point 5) | 7.26e-06 (0.0001 ps, s5_CLK fall, point 1) | 1.93e-05 (s3_CLK fall, point 5) | 0.0001 (s1_CLK fall, point 7) | 0.0001 (s3_CLK fall, point 5) | delivered |
| dlclkp2_fan6_1000um | q42 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan2_1500um | q5 chosen | 3.73e-05 (0.0008 ps, s1_CLK fall, point 1) | 0.000119 (0.0021 ps, s1_CLK fall, point 7) | 0.000186 (s1_CLK fall, point 1) | 0.0015 (s1_CLK fall, point 3) | 0.0011 (s1_CLK fall, point 3) | delivered |
| dlclkp2_fan2_1500um | q13 stress | 0 (0 ps, s1_CLK rise, point 1) | 5.74e-06 (0.0001 ps, s2_CLK fall, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan4_2000um | q10 chosen | 6.22e-06 (0.0001 ps, s1_CLK fall, point 2) | 1.37e-05 (0.0004 ps, s2_CLK rise, point 1) | 3.11e-05 (s1_CLK fall, point 2) | 0.0007 (s1_CLK fall, point 2) | 0.0007 (s2_CLK fall, point 2) | delivered |
| sdlclkp4_fan4_2000um | q30 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan2_2800um | q7 chosen | 4.26e-06 (0.0002 ps, s2_CLK rise, point 7) | 1.17e-05 (0.0003 ps, s2_CLK fall, point 7) | 2.13e-05 (s2_CLK rise, point 7) | 0.0018 (s1_CLK rise, point 1) | 0.0017 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan2_2800um | q5 chosen at ss_100C_1v60 | 0.000684 (0.0185 ps, s2_CLK fall, point 1) | 0.00394 (0.101 ps, s2_CLK fall, point 7) | 0.00342 (s2_CLK fall, point 1) | 0.103 (s1_CLK fall, point 3) | 0.108 (s1_CLK fall, point 1) | delivered |
| sdlclkp4_fan2_2800um | q13 stress | 2.78e-06 (0.0001 ps, s1_CLK fall, point 6) | 0 (0 ps, s1_CLK rise, point 1) | 1.39e-05 (s1_CLK fall, point 6) | 0.0003 (s1_CLK rise, point 1) | 0.0003 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan6_3000um | q14 chosen | 6.13e-06 (0.0002 ps, s2_CLK rise, point 1) | 1.19e-05 (0.0003 ps, s2_CLK fall, point 4) | 3.06e-05 (s2_CLK rise, point 1) | 0.0009 (s1_CLK rise, point 3) | 0.001 (s1_CLK rise, point 3) | delivered |
| sdlclkp4_fan6_3000um | q42 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |

No model missed its playback bound.

### Playback at ss_100C_1v60

| Net | Model | Worst delay error of bound (error, where) | Worst slew error of bound (error, where) | Worst delay error (%) | Worst driver part (ps) | Worst wire part (ps) | State |
|---|---|---|---|---|---|---|---|
| dlclkp2_fan4_60um | q10 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan4_60um | q30 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan2_1200um | q5 chosen | 0.00028 (0.0064 ps, s2_CLK fall, point 1) | 0.00019 (0.004 ps, s1_CLK fall, point 3) | 0.0014 (s2_CLK fall, point 1) | 0.0063 (s1_CLK rise, point 1) | 0.002 (s1_CLK fall, point 8) | delivered |
| sdlclkp4_fan2_1200um | q13 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan2_20um | q6 chosen | 0 (0 ps, s1_GATE rise, point 1) | 0 (0 ps, s1_GATE rise, point 1) | 0 (s1_GATE rise, point 1) | 0 (s1_GATE rise, point 1) | 0 (s1_GATE rise, point 1) | delivered |
| dlclkp2_fan2_20um | q11 stress | 0 (0 ps, s1_GATE rise, point 1) | 0 (0 ps, s1_GATE rise, point 1) | 0 (s1_GATE rise, point 1) | 0 (s1_GATE rise, point 1) | 0 (s1_GATE rise, point 1) | delivered |
| sdlclkp4_fan2_30um | q6 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan2_30um | q16 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan6_150um | q14 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan6_150um | q35 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan8_240um | q18 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan8_240um | q53 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_loop_fan4_300um | q10 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_loop_fan4_300um | q30 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan4_400um | q10 chosen | 0 (0 ps, s1_CLK rise, point 1) | 3.78e-06 (0.0001 ps, s3_CLK rise, point 4) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan4_400um | q30 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan8_500um | q18 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan8_500um | q53 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan6_700um | q14 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan6_700um | q42 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan8_800um | q18 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan8_800um | q54 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan6_1000um | q14 chosen | 0 (0 ps, s1_CLK rise, point 1) | 4.21e-06 (0.0001 ps, s2_CLK fall, point 4) | 0 (s1_CLK rise, point 1) | 0.0001 (s1_CLK fall, point 2) | 0.0001 (s1_CLK fall, point 2) | delivered |
| dlclkp2_fan6_1000um | q42 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan2_1500um | q5 chosen | 1.69e-05 (0.0006 ps, s2_CLK fall, point 1) | 6.83e-05 (0.0022 ps, s2_CLK fall, point 7) | 8.45e-05 (s2_CLK fall, point 1) | 0.001 (s1_CLK fall, point 7) | 0.001 (s2_CLK rise, point 2) | delivered |
| dlclkp2_fan2_1500um | q13 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan4_2000um | q10 chosen | 3.25e-06 (0.0001 ps, s4_CLK fall, point 1) | 1.82e-05 (0.001 ps, s3_GATE rise, point 5) | 1.63e-05 (s4_CLK fall, point 1) | 0.0001 (s1_CLK rise, point 3) | 0.0002 (s1_CLK rise, point 5) | delivered |
| sdlclkp4_fan4_2000um | q30 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan2_2800um | q5 chosen | 0.00045 (0.019 ps, s2_CLK fall, point 1) | 0.0022 (0.0918 ps, s1_CLK fall, point 7) | 0.00225 (s2_CLK fall, point 1) | 0.0776 (s1_CLK fall, point 6) | 0.0925 (s2_CLK fall, point 1) | delivered |
| sdlclkp4_fan2_2800um | q7 chosen at tt_025C_1v80 | 1.56e-05 (0.001 ps, s2_CLK rise, point 4) | 2.4e-06 (0.0001 ps, s1_CLK fall, point 7) | 7.82e-05 (s2_CLK rise, point 4) | 0.0001 (s1_CLK rise, point 1) | 0.0009 (s1_CLK rise, point 4) | delivered |
| sdlclkp4_fan2_2800um | q13 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0.0001 (s1_CLK fall, point 4) | 0.0001 (s1_CLK fall, point 4) | delivered |
| sdlclkp4_fan6_3000um | q14 chosen | 2.8e-06 (0.0001 ps, s2_CLK fall, point 4) | 2.43e-06 (0.0001 ps, s1_CLK fall, point 2) | 1.4e-05 (s2_CLK fall, point 4) | 0.0004 (s1_CLK fall, point 3) | 0.0004 (s1_CLK fall, point 3) | delivered |
| sdlclkp4_fan6_3000um | q42 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |

No model missed its playback bound.

### Playback at ff_n40C_1v95

| Net | Model | Worst delay error of bound (error, where) | Worst slew error of bound (error, where) | Worst delay error (%) | Worst driver part (ps) | Worst wire part (ps) | State |
|---|---|---|---|---|---|---|---|
| dlclkp2_fan4_60um | q10 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan4_60um | q30 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan2_1200um | q5 chosen | 0.000107 (0.0012 ps, s2_CLK fall, point 1) | 0.000277 (0.0016 ps, s2_CLK fall, point 4) | 0.000535 (s2_CLK fall, point 1) | 0.0014 (s1_CLK fall, point 3) | 0.0021 (s1_CLK fall, point 1) | delivered |
| sdlclkp4_fan2_1200um | q13 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan2_20um | q6 chosen | 0 (0 ps, s1_GATE rise, point 1) | 0 (0 ps, s1_GATE rise, point 1) | 0 (s1_GATE rise, point 1) | 0 (s1_GATE rise, point 1) | 0 (s1_GATE rise, point 1) | delivered |
| dlclkp2_fan2_20um | q11 stress | 0 (0 ps, s1_GATE rise, point 1) | 0 (0 ps, s1_GATE rise, point 1) | 0 (s1_GATE rise, point 1) | 0 (s1_GATE rise, point 1) | 0 (s1_GATE rise, point 1) | delivered |
| sdlclkp4_fan2_30um | q6 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan2_30um | q16 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan6_150um | q14 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan6_150um | q35 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan8_240um | q18 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan8_240um | q53 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_loop_fan4_300um | q10 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_loop_fan4_300um | q30 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan4_400um | q10 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan4_400um | q30 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan8_500um | q18 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan8_500um | q53 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan6_700um | q14 chosen | 0 (0 ps, s1_CLK rise, point 1) | 2.21e-06 (1e-05 ps, s3_CLK fall, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan6_700um | q42 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan8_800um | q18 chosen | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan8_800um | q54 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan6_1000um | q14 chosen | 0 (0 ps, s1_CLK rise, point 1) | 1.54e-05 (0.001 ps, s3_CLK rise, point 3) | 0 (s1_CLK rise, point 1) | 0.0001 (s1_CLK rise, point 2) | 0.0001 (s1_CLK rise, point 2) | delivered |
| dlclkp2_fan6_1000um | q42 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan2_1500um | q5 chosen | 4.15e-05 (0.0006 ps, s2_CLK fall, point 1) | 0.000176 (0.002 ps, s2_CLK fall, point 7) | 0.000207 (s2_CLK fall, point 1) | 0.0018 (s1_CLK rise, point 2) | 0.0015 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan2_1500um | q13 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan4_2000um | q10 chosen | 1.52e-05 (0.0002 ps, s2_CLK fall, point 1) | 1.17e-05 (0.0002 ps, s2_CLK fall, point 3) | 7.62e-05 (s2_CLK fall, point 1) | 0.0006 (s1_CLK fall, point 3) | 0.0007 (s2_CLK fall, point 3) | delivered |
| sdlclkp4_fan4_2000um | q30 stress | 0 (0 ps, s1_CLK rise, point 1) | 3.5e-06 (0.0001 ps, s4_CLK rise, point 8) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan2_2800um | q5 chosen | 0.000789 (0.0154 ps, s2_CLK fall, point 1) | 0.00632 (0.111 ps, s2_CLK fall, point 7) | 0.00394 (s2_CLK fall, point 1) | 0.061 (s1_CLK fall, point 6) | 0.0685 (s1_CLK fall, point 4) | delivered |
| sdlclkp4_fan2_2800um | q7 chosen at tt_025C_1v80 | 7.03e-06 (0.0002 ps, s2_CLK rise, point 1) | 2.9e-05 (0.0005 ps, s2_CLK fall, point 1) | 3.52e-05 (s2_CLK rise, point 1) | 0.0005 (s1_CLK fall, point 3) | 0.0005 (s1_CLK fall, point 2) | delivered |
| sdlclkp4_fan2_2800um | q13 stress | 0 (0 ps, s1_CLK rise, point 1) | 4.99e-06 (0.0001 ps, s2_CLK fall, point 2) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan6_3000um | q14 chosen | 8.17e-06 (0.0001 ps, s1_CLK fall, point 2) | 2.63e-05 (0.0005 ps, s3_CLK fall, point 1) | 4.09e-05 (s1_CLK fall, point 2) | 0.0007 (s1_CLK fall, point 3) | 0.0007 (s1_CLK fall, point 3) | delivered |
| sdlclkp4_fan6_3000um | q42 stress | 0 (0 ps, s1_CLK rise, point 1) | 0 (0 ps, s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | 0 (s1_CLK rise, point 1) | delivered |

No model missed its playback bound.

### Delay error histograms

Each sample is one sink's absolute delay error against the full net at one edge and point. A bin holds the
errors from its lower edge up to, not including, its upper edge, and each bar is scaled to the largest count
of its column, 10 # at most. The bound's 2 ps floor falls in the 2 to 5 ps bin. ngspice prints each measure to
seven digits, so an error below about 0.0001 ps on a delay near 1 ns reads as 0.

By order, every net and corner with that order together, 8100 samples in all:

| Delay error (ps) | q5, 324 samples | q6, 216 samples | q7, 108 samples | q10, 864 samples | q11, 108 samples | q13, 324 samples |
|---|---|---|---|---|---|---|
| below 0.001 | 171 ########## | 216 ########## | 108 ########## | 864 ########## | 108 ########## | 324 ########## |
| 0.001 to 0.002 | 22 ## | 0 | 0 | 0 | 0 | 0 |
| 0.002 to 0.005 | 53 #### | 0 | 0 | 0 | 0 | 0 |
| 0.005 to 0.01 | 50 ### | 0 | 0 | 0 | 0 | 0 |
| 0.01 to 0.02 | 22 ## | 0 | 0 | 0 | 0 | 0 |
| 0.02 to 0.05 | 6 # | 0 | 0 | 0 | 0 | 0 |
| 0.05 to 0.1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.1 to 0.2 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.2 to 0.5 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.5 to 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 | 0 | 0 |
| 10 and over | 0 | 0 | 0 | 0 | 0 | 0 |

| Delay error (ps) | q14, 1296 samples | q16, 108 samples | q18, 1296 samples | q30, 864 samples | q35, 324 samples | q42, 972 samples |
|---|---|---|---|---|---|---|
| below 0.001 | 1296 ########## | 108 ########## | 1296 ########## | 864 ########## | 324 ########## | 972 ########## |
| 0.001 to 0.002 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.002 to 0.005 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.005 to 0.01 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.01 to 0.02 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.02 to 0.05 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.05 to 0.1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.1 to 0.2 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.2 to 0.5 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.5 to 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 | 0 | 0 |
| 10 and over | 0 | 0 | 0 | 0 | 0 | 0 |

| Delay error (ps) | q53, 864 samples | q54, 432 samples |
|---|---|---|
| below 0.001 | 864 ########## | 432 ########## |
| 0.001 to 0.002 | 0 | 0 |
| 0.002 to 0.005 | 0 | 0 |
| 0.005 to 0.01 | 0 | 0 |
| 0.01 to 0.02 | 0 | 0 |
| 0.02 to 0.05 | 0 | 0 |
| 0.05 to 0.1 | 0 | 0 |
| 0.1 to 0.2 | 0 | 0 |
| 0.2 to 0.5 | 0 | 0 |
| 0.5 to 1 | 0 | 0 |
| 1 to 2 | 0 | 0 |
| 2 to 5 | 0 | 0 |
| 5 to 10 | 0 | 0 |
| 10 and over | 0 | 0 |

By net and corner, every model of the net at that corner together:

tt_025C_1v80:

| Delay error (ps) | dlclkp2_fan4_60um, 144 samples | sdlclkp4_fan2_1200um, 72 samples | dlclkp2_fan2_20um, 72 samples | sdlclkp4_fan2_30um, 72 samples | dlclkp2_fan6_150um, 216 samples | sdlclkp4_fan8_240um, 288 samples |
|---|---|---|---|---|---|---|
| below 0.001 | 144 ########## | 66 ########## | 72 ########## | 72 ########## | 216 ########## | 288 ########## |
| 0.001 to 0.002 | 0 | 6 # | 0 | 0 | 0 | 0 |
| 0.002 to 0.005 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.005 to 0.01 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.01 to 0.02 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.02 to 0.05 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.05 to 0.1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.1 to 0.2 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.2 to 0.5 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.5 to 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 | 0 | 0 |
| 10 and over | 0 | 0 | 0 | 0 | 0 | 0 |

| Delay error (ps) | dlclkp2_loop_fan4_300um, 144 samples | dlclkp2_fan4_400um, 144 samples | dlclkp2_fan8_500um, 288 samples | sdlclkp4_fan6_700um, 216 samples | sdlclkp4_fan8_800um, 288 samples | dlclkp2_fan6_1000um, 216 samples |
|---|---|---|---|---|---|---|
| below 0.001 | 144 ########## | 144 ########## | 288 ########## | 216 ########## | 288 ########## | 216 ########## |
| 0.001 to 0.002 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.002 to 0.005 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.005 to 0.01 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.01 to 0.02 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.02 to 0.05 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.05 to 0.1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.1 to 0.2 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.2 to 0.5 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.5 to 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 | 0 | 0 |
| 10 and over | 0 | 0 | 0 | 0 | 0 | 0 |

| Delay error (ps) | dlclkp2_fan2_1500um, 72 samples | sdlclkp4_fan4_2000um, 144 samples | sdlclkp4_fan2_2800um, 108 samples | sdlclkp4_fan6_3000um, 216 samples |
|---|---|---|---|---|
| below 0.001 | 72 ########## | 144 ########## | 76 ########## | 216 ########## |
| 0.001 to 0.002 | 0 | 0 | 8 ## | 0 |
| 0.002 to 0.005 | 0 | 0 | 12 ## | 0 |
| 0.005 to 0.01 | 0 | 0 | 4 # | 0 |
| 0.01 to 0.02 | 0 | 0 | 6 # | 0 |
| 0.02 to 0.05 | 0 | 0 | 2 # | 0 |
| 0.05 to 0.1 | 0 | 0 | 0 | 0 |
| 0.1 to 0.2 | 0 | 0 | 0 | 0 |
| 0.2 to 0.5 | 0 | 0 | 0 | 0 |
| 0.5 to 1 | 0 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 |
| 10 and over | 0 | 0 | 0 | 0 |

ss_100C_1v60:

| Delay error (ps) | dlclkp2_fan4_60um, 144 samples | sdlclkp4_fan2_1200um, 72 samples | dlclkp2_fan2_20um, 72 samples | sdlclkp4_fan2_30um, 72 samples | dlclkp2_fan6_150um, 216 samples | sdlclkp4_fan8_240um, 288 samples |
|---|---|---|---|---|---|---|
| below 0.001 | 144 ########## | 36 ########## | 72 ########## | 72 ########## | 216 ########## | 288 ########## |
| 0.001 to 0.002 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.002 to 0.005 | 0 | 18 ##### | 0 | 0 | 0 | 0 |
| 0.005 to 0.01 | 0 | 18 ##### | 0 | 0 | 0 | 0 |
| 0.01 to 0.02 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.02 to 0.05 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.05 to 0.1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.1 to 0.2 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.2 to 0.5 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.5 to 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 | 0 | 0 |
| 10 and over | 0 | 0 | 0 | 0 | 0 | 0 |

| Delay error (ps) | dlclkp2_loop_fan4_300um, 144 samples | dlclkp2_fan4_400um, 144 samples | dlclkp2_fan8_500um, 288 samples | sdlclkp4_fan6_700um, 216 samples | sdlclkp4_fan8_800um, 288 samples | dlclkp2_fan6_1000um, 216 samples |
|---|---|---|---|---|---|---|
| below 0.001 | 144 ########## | 144 ########## | 288 ########## | 216 ########## | 288 ########## | 216 ########## |
| 0.001 to 0.002 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.002 to 0.005 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.005 to 0.01 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.01 to 0.02 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.02 to 0.05 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.05 to 0.1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.1 to 0.2 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.2 to 0.5 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.5 to 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 | 0 | 0 |
| 10 and over | 0 | 0 | 0 | 0 | 0 | 0 |

| Delay error (ps) | dlclkp2_fan2_1500um, 72 samples | sdlclkp4_fan4_2000um, 144 samples | sdlclkp4_fan2_2800um, 108 samples | sdlclkp4_fan6_3000um, 216 samples |
|---|---|---|---|---|
| below 0.001 | 70 ########## | 144 ########## | 73 ########## | 216 ########## |
| 0.001 to 0.002 | 2 # | 0 | 0 | 0 |
| 0.002 to 0.005 | 0 | 0 | 17 ### | 0 |
| 0.005 to 0.01 | 0 | 0 | 6 # | 0 |
| 0.01 to 0.02 | 0 | 0 | 10 ## | 0 |
| 0.02 to 0.05 | 0 | 0 | 2 # | 0 |
| 0.05 to 0.1 | 0 | 0 | 0 | 0 |
| 0.1 to 0.2 | 0 | 0 | 0 | 0 |
| 0.2 to 0.5 | 0 | 0 | 0 | 0 |
| 0.5 to 1 | 0 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 |
| 10 and over | 0 | 0 | 0 | 0 |

ff_n40C_1v95:

| Delay error (ps) | dlclkp2_fan4_60um, 144 samples | sdlclkp4_fan2_1200um, 72 samples | dlclkp2_fan2_20um, 72 samples | sdlclkp4_fan2_30um, 72 samples | dlclkp2_fan6_150um, 216 samples | sdlclkp4_fan8_240um, 288 samples |
|---|---|---|---|---|---|---|
| below 0.001 | 144 ########## | 66 ########## | 72 ########## | 72 ########## | 216 ########## | 288 ########## |
| 0.001 to 0.002 | 0 | 6 # | 0 | 0 | 0 | 0 |
| 0.002 to 0.005 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.005 to 0.01 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.01 to 0.02 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.02 to 0.05 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.05 to 0.1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.1 to 0.2 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.2 to 0.5 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.5 to 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 | 0 | 0 |
| 10 and over | 0 | 0 | 0 | 0 | 0 | 0 |

| Delay error (ps) | dlclkp2_loop_fan4_300um, 144 samples | dlclkp2_fan4_400um, 144 samples | dlclkp2_fan8_500um, 288 samples | sdlclkp4_fan6_700um, 216 samples | sdlclkp4_fan8_800um, 288 samples | dlclkp2_fan6_1000um, 216 samples |
|---|---|---|---|---|---|---|
| below 0.001 | 144 ########## | 144 ########## | 288 ########## | 216 ########## | 288 ########## | 216 ########## |
| 0.001 to 0.002 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.002 to 0.005 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.005 to 0.01 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.01 to 0.02 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.02 to 0.05 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.05 to 0.1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.1 to 0.2 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.2 to 0.5 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.5 to 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 | 0 | 0 |
| 10 and over | 0 | 0 | 0 | 0 | 0 | 0 |

| Delay error (ps) | dlclkp2_fan2_1500um, 72 samples | sdlclkp4_fan4_2000um, 144 samples | sdlclkp4_fan2_2800um, 108 samples | sdlclkp4_fan6_3000um, 216 samples |
|---|---|---|---|---|
| below 0.001 | 72 ########## | 144 ########## | 72 ########## | 216 ########## |
| 0.001 to 0.002 | 0 | 0 | 0 | 0 |
| 0.002 to 0.005 | 0 | 0 | 6 # | 0 |
| 0.005 to 0.01 | 0 | 0 | 22 #### | 0 |
| 0.01 to 0.02 | 0 | 0 | 6 # | 0 |
| 0.02 to 0.05 | 0 | 0 | 2 # | 0 |
| 0.05 to 0.1 | 0 | 0 | 0 | 0 |
| 0.1 to 0.2 | 0 | 0 | 0 | 0 |
| 0.2 to 0.5 | 0 | 0 | 0 | 0 |
| 0.5 to 1 | 0 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 |
| 10 and over | 0 | 0 | 0 | 0 |
