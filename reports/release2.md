# Release 2: PRIMA models, their passivity and their playback

Each net is reduced by PRIMA in its playback form (driver pin voltage and sink currents as inputs, no
termination), at the order and expansion points recorded in orders.toml for each corner, every corner's
chosen model being built at every corner, and by a stress model of six blocks at s0 = 0, and a net that the
case table marks multipoint also by the least order with two expansion points. Each model is
checked for passivity, and its sink delays, with the sinks terminated by
the kit Liberty's clock pin capacitance, are compared with the ngspice transient of the full net.

The figures below were made by `nodred run --all --jobs 6`, called by `make full`, at commit 18b7ab1 on 2026-12-20, with ngspice-45.
Reduced: dlclkp2_fan4_60um, sdlclkp4_fan2_1200um, dlclkp2_fan2_20um, sdlclkp4_fan2_30um, dlclkp2_fan6_150um, sdlclkp4_fan8_240um, dlclkp2_loop_fan4_300um, dlclkp2_fan4_400um, dlclkp2_fan8_500um, sdlclkp4_fan6_700um, sdlclkp4_fan8_800um, dlclkp2_fan6_1000um, dlclkp2_fan2_1500um, sdlclkp4_fan4_2000um, sdlclkp4_fan2_2800um, sdlclkp4_fan6_3000um at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Not reduced: none of the case table.

Training points, on which orders.toml was chosen: driver ramps of 0 ps, 5 ps, 50 ps, 500 ps (0 to 100%), each with an
extra capacitance of 0 fF, 20 fF at every sink, against the full net's own poles and residues, with a target
of 0.1% on sink delay and slew.
Validation point, which the choice never saw: a ramp of the net's largest first moment, with an extra
10 fF at every sink, against a transient of the full net in ngspice. The bound is 1% of each
sink's delay. The near step beside it is the ramp of the release 1 proofs deck (1% of the net's smallest
first moment, no extra load), which lies next to the training set's ideal step, so it gates nothing.

The step error against the transient carries the transient's own error as well as the model's. The two
columns after it split them at the same point: the model against the full net's own poles and residues is
the model's error alone, and ngspice against the full net's poles is what the transient's time step and print
can resolve. A step error at or near the latter measures ngspice, not the model.

## tt_025C_1v80

| Net | Role | q | Expansion points | Deflated | Validation ramp (ps) | Step error at validation (%) | Model against the full net's poles (%) | ngspice against the full net's poles (%) | Near-step error (%) | Passivity |
|---|---|---|---|---|---|---|---|---|---|---|
| dlclkp2_fan4_60um | chosen | 10 | 0/s x2 | 0 | 0.4882 | 0.000207 (s1_CLK) | 1.59e-08 (s1_CLK) | 0.000208 (s1_CLK) | 0.00312 (s1_CLK) | passive (3.2e-10) |
| dlclkp2_fan4_60um | stress | 30 | 0/s x6 | 0 | 0.4882 | 0.000208 (s1_CLK) | 2.24e-10 (s3_GATE) | 0.000208 (s1_CLK) | 0.00311 (s1_CLK) | passive (6.9e-12) |
| sdlclkp4_fan2_1200um | chosen | 5 | 0/s x2 | 1 | 60.6 | 0.0108 (s2_CLK) | 0.0115 (s2_CLK) | 0.000799 (s1_CLK) | 0.0233 (s1_CLK) | passive (1.1e-12) |
| sdlclkp4_fan2_1200um | stress | 13 | 0/s x6 | 1 | 60.6 | 0.000799 (s1_CLK) | 2.89e-10 (s2_CLK) | 0.000799 (s1_CLK) | 0.000481 (s2_CLK) | passive (3e-10) |
| dlclkp2_fan2_20um | chosen | 6 | 0/s x2 | 0 | 0.1216 | 7.24e-05 (s1_GATE) | 7.29e-09 (s1_GATE) | 7.24e-05 (s1_GATE) | 0.00109 (s1_GATE) | passive (7.3e-11) |
| dlclkp2_fan2_20um | stress | 11 | 0/s x6 | 3 | 0.1216 | 7.24e-05 (s1_GATE) | 1.55e-11 (s2_CLK) | 7.24e-05 (s1_GATE) | 0.00108 (s1_GATE) | passive (1e-11) |
| sdlclkp4_fan2_30um | chosen | 6 | 0/s x2 | 0 | 0.2258 | 0.000143 (s1_CLK) | 2.75e-08 (s1_CLK) | 0.000143 (s1_CLK) | 0.00154 (s1_CLK) | passive (1.7e-10) |
| sdlclkp4_fan2_30um | stress | 16 | 0/s x6 | 2 | 0.2258 | 0.000143 (s1_CLK) | 7.46e-12 (s2_CLK) | 0.000143 (s1_CLK) | 0.00153 (s1_CLK) | passive (4.7e-12) |
| dlclkp2_fan6_150um | chosen | 14 | 0/s x2 | 0 | 2.005 | 6.54e-05 (s2_CLK) | 1.82e-08 (s2_CLK) | 6.54e-05 (s2_CLK) | 0.0242 (s1_CLK) | passive (9.3e-10) |
| dlclkp2_fan6_150um | stress | 35 | 0/s x6 | 6 | 2.005 | 6.54e-05 (s2_CLK) | 1.25e-10 (s6_CLK) | 6.54e-05 (s2_CLK) | 0.0242 (s1_CLK) | passive (1.7e-10) |
| sdlclkp4_fan8_240um | chosen | 18 | 0/s x2 | 0 | 4.412 | 0.000367 (s2_CLK) | 1.02e-07 (s2_CLK) | 0.000367 (s2_CLK) | 0.0254 (s1_CLK) | passive (1e-09) |
| sdlclkp4_fan8_240um | stress | 53 | 0/s x6 | 1 | 4.412 | 0.000367 (s2_CLK) | 1.32e-10 (s7_CLK) | 0.000367 (s2_CLK) | 0.0252 (s1_CLK) | passive (1.6e-10) |
| dlclkp2_loop_fan4_300um | chosen | 10 | 0/s x2 | 0 | 3.89 | 0.000854 (s1_CLK) | 3.85e-05 (s1_CLK) | 0.000893 (s1_CLK) | 0.00571 (s1_CLK) | passive (1.4e-09) |
| dlclkp2_loop_fan4_300um | stress | 30 | 0/s x6 | 0 | 3.89 | 0.000893 (s1_CLK) | 2.29e-11 (s4_CLK) | 0.000893 (s1_CLK) | 0.00619 (s1_CLK) | passive (1.8e-10) |
| dlclkp2_fan4_400um | chosen | 10 | 0/s x2 | 0 | 8.601 | 0.000109 (s2_CLK) | 1.08e-06 (s2_CLK) | 0.00011 (s2_CLK) | 0.0106 (s1_CLK) | passive (4e-09) |
| dlclkp2_fan4_400um | stress | 30 | 0/s x6 | 0 | 8.601 | 0.00011 (s2_CLK) | 6.48e-11 (s3_CLK) | 0.00011 (s2_CLK) | 0.00951 (s1_CLK) | passive (1.1e-09) |
| dlclkp2_fan8_500um | chosen | 18 | 0/s x2 | 0 | 14.6 | 8.6e-05 (s3_CLK) | 7.2e-08 (s3_CLK) | 8.61e-05 (s3_CLK) | 0.0297 (s1_CLK) | passive (3.2e-09) |
| dlclkp2_fan8_500um | stress | 53 | 0/s x6 | 1 | 14.6 | 8.61e-05 (s3_CLK) | 2.63e-11 (s2_CLK) | 8.61e-05 (s3_CLK) | 0.0293 (s1_CLK) | passive (1.1e-09) |
| sdlclkp4_fan6_700um | chosen | 14 | 0/s x2 | 0 | 13 | 0.000806 (s2_CLK) | 1.23e-05 (s2_CLK) | 0.000818 (s2_CLK) | 0.0434 (s1_CLK) | passive (2.1e-09) |
| sdlclkp4_fan6_700um | stress | 42 | 0/s x6 | 0 | 13 | 0.000818 (s2_CLK) | 2.33e-10 (s4_GATE) | 0.000818 (s2_CLK) | 0.0407 (s1_CLK) | passive (9.5e-10) |
| sdlclkp4_fan8_800um | chosen | 18 | 0/s x2 | 0 | 32.62 | 0.000191 (s3_CLK) | 4.69e-07 (s3_CLK) | 0.000192 (s3_CLK) | 0.022 (s1_CLK) | passive (3.2e-09) |
| sdlclkp4_fan8_800um | stress | 54 | 0/s x6 | 0 | 32.62 | 0.000192 (s3_CLK) | 1.45e-10 (s5_CLK) | 0.000192 (s3_CLK) | 0.021 (s1_CLK) | passive (9e-10) |
| dlclkp2_fan6_1000um | chosen | 14 | 0/s x2 | 0 | 42.28 | 6.58e-05 (s6_CLK) | 1.34e-06 (s3_CLK) | 6.62e-05 (s6_CLK) | 0.0191 (s1_CLK) | passive (1.6e-09) |
| dlclkp2_fan6_1000um | stress | 42 | 0/s x6 | 0 | 42.28 | 6.62e-05 (s6_CLK) | 2.5e-10 (s6_CLK) | 6.62e-05 (s6_CLK) | 0.0208 (s1_CLK) | passive (3.2e-10) |
| dlclkp2_fan2_1500um | chosen | 5 | 0/s x2 | 1 | 92.73 | 0.0134 (s2_CLK) | 0.0149 (s2_CLK) | 0.00148 (s1_CLK) | 0.0241 (s2_CLK) | passive (8.5e-13) |
| dlclkp2_fan2_1500um | multipoint | 9 | 0/s x2, 1.329e+10/s x2 | 2 | 92.73 | 0.00148 (s1_CLK) | 6.93e-09 (s1_CLK) | 0.00148 (s1_CLK) | 0.000523 (s1_CLK) | passive (3.5e-11) |
| dlclkp2_fan2_1500um | stress | 13 | 0/s x6 | 1 | 92.73 | 0.00148 (s1_CLK) | 1.48e-11 (s1_CLK) | 0.00148 (s1_CLK) | 0.000523 (s1_CLK) | passive (2e-10) |
| sdlclkp4_fan4_2000um | chosen | 10 | 0/s x2 | 0 | 150.3 | 0.000485 (s2_CLK) | 8.18e-05 (s2_CLK) | 0.000567 (s2_CLK) | 0.0183 (s1_CLK) | passive (4.5e-09) |
| sdlclkp4_fan4_2000um | stress | 30 | 0/s x6 | 0 | 150.3 | 0.000567 (s2_CLK) | 8.09e-11 (s2_CLK) | 0.000567 (s2_CLK) | 0.0155 (s1_CLK) | passive (2.2e-10) |
| sdlclkp4_fan2_2800um | chosen | 7 | 0/s x3 | 1 | 310.8 | 0.00188 (s1_CLK) | 1.01e-05 (s2_CLK) | 0.00189 (s1_CLK) | 0.00057 (s2_CLK) | passive (1.3e-12) |
| sdlclkp4_fan2_2800um | chosen at ss_100C_1v60 | 5 | 0/s x2 | 1 | 310.8 | 0.0255 (s2_CLK) | 0.0274 (s2_CLK) | 0.00189 (s1_CLK) | 0.0283 (s1_CLK) | passive (1.4e-13) |
| sdlclkp4_fan2_2800um | stress | 13 | 0/s x6 | 1 | 310.8 | 0.00189 (s1_CLK) | 2.86e-10 (s1_CLK) | 0.00189 (s1_CLK) | 0.000593 (s2_CLK) | passive (5.3e-11) |
| sdlclkp4_fan6_3000um | chosen | 14 | 0/s x2 | 0 | 335.8 | 7.64e-05 (s6_CLK) | 7.04e-06 (s3_CLK) | 7.7e-05 (s6_CLK) | 0.0179 (s1_CLK) | passive (4.6e-09) |
| sdlclkp4_fan6_3000um | stress | 42 | 0/s x6 | 0 | 335.8 | 7.7e-05 (s6_CLK) | 9.18e-11 (s6_CLK) | 7.7e-05 (s6_CLK) | 0.0153 (s1_CLK) | passive (2.3e-10) |

No model missed.

## ss_100C_1v60

| Net | Role | q | Expansion points | Deflated | Validation ramp (ps) | Step error at validation (%) | Model against the full net's poles (%) | ngspice against the full net's poles (%) | Near-step error (%) | Passivity |
|---|---|---|---|---|---|---|---|---|---|---|
| dlclkp2_fan4_60um | chosen | 10 | 0/s x2 | 0 | 0.7563 | 0.000159 (s1_CLK) | 2.78e-09 (s1_CLK) | 0.00016 (s1_CLK) | 0.00297 (s1_CLK) | passive (9.6e-10) |
| dlclkp2_fan4_60um | stress | 30 | 0/s x6 | 0 | 0.7563 | 0.00016 (s1_CLK) | 1.74e-10 (s4_CLK) | 0.00016 (s1_CLK) | 0.00297 (s1_CLK) | passive (1.6e-11) |
| sdlclkp4_fan2_1200um | chosen | 5 | 0/s x1, 1.406e+10/s x1 | 1 | 87.67 | 0.0235 (s1_CLK) | 0.0243 (s2_CLK) | 0.000848 (s2_CLK) | 0.0437 (s2_CLK) | passive (1.4e-11) |
| sdlclkp4_fan2_1200um | stress | 13 | 0/s x6 | 1 | 87.67 | 0.000848 (s2_CLK) | 1.77e-10 (s2_CLK) | 0.000848 (s2_CLK) | 0.000548 (s1_CLK) | passive (4.1e-09) |
| dlclkp2_fan2_20um | chosen | 6 | 0/s x2 | 0 | 0.2306 | 0.000105 (s1_GATE) | 2.94e-09 (s1_GATE) | 0.000105 (s1_GATE) | 0.000729 (s2_CLK) | passive (1.7e-10) |
| dlclkp2_fan2_20um | stress | 11 | 0/s x6 | 3 | 0.2306 | 0.000105 (s1_GATE) | 8.64e-11 (s2_CLK) | 0.000105 (s1_GATE) | 0.00073 (s2_CLK) | passive (2.2e-11) |
| sdlclkp4_fan2_30um | chosen | 6 | 0/s x2 | 0 | 0.4767 | 0.000143 (s1_CLK) | 7.63e-09 (s1_CLK) | 0.000143 (s1_CLK) | 0.000477 (s2_CLK) | passive (3e-10) |
| sdlclkp4_fan2_30um | stress | 16 | 0/s x6 | 2 | 0.4767 | 0.000143 (s1_CLK) | 1.16e-10 (s2_CLK) | 0.000143 (s1_CLK) | 0.000479 (s2_CLK) | passive (7.3e-12) |
| dlclkp2_fan6_150um | chosen | 14 | 0/s x2 | 0 | 2.814 | 0.00148 (s1_CLK) | 2.75e-06 (s1_CLK) | 0.00148 (s1_CLK) | 0.0103 (s1_CLK) | passive (5.5e-09) |
| dlclkp2_fan6_150um | stress | 35 | 0/s x6 | 6 | 2.814 | 0.00148 (s1_CLK) | 5.19e-11 (s5_CLK) | 0.00148 (s1_CLK) | 0.0103 (s1_CLK) | passive (4.3e-10) |
| sdlclkp4_fan8_240um | chosen | 18 | 0/s x2 | 0 | 6.035 | 0.000216 (s2_CLK) | 6.46e-08 (s2_CLK) | 0.000216 (s2_CLK) | 0.0204 (s1_CLK) | passive (7.4e-09) |
| sdlclkp4_fan8_240um | stress | 53 | 0/s x6 | 1 | 6.035 | 0.000216 (s2_CLK) | 1.22e-10 (s8_CLK) | 0.000216 (s2_CLK) | 0.0203 (s1_CLK) | passive (4.1e-10) |
| dlclkp2_loop_fan4_300um | chosen | 10 | 0/s x2 | 0 | 6.332 | 0.000643 (s1_CLK) | 5.62e-06 (s4_CLK) | 0.000644 (s1_CLK) | 0.0014 (s1_CLK) | passive (1.9e-08) |
| dlclkp2_loop_fan4_300um | stress | 30 | 0/s x6 | 0 | 6.332 | 0.000644 (s1_CLK) | 1.93e-11 (s2_CLK) | 0.000644 (s1_CLK) | 0.00193 (s1_CLK) | passive (4.5e-10) |
| dlclkp2_fan4_400um | chosen | 10 | 0/s x2 | 0 | 12.7 | 0.000189 (s3_CLK) | 1.19e-06 (s2_CLK) | 0.00019 (s3_CLK) | 0.00547 (s1_CLK) | passive (4.3e-08) |
| dlclkp2_fan4_400um | stress | 30 | 0/s x6 | 0 | 12.7 | 0.00019 (s3_CLK) | 2.92e-11 (s3_CLK) | 0.00019 (s3_CLK) | 0.00496 (s1_CLK) | passive (3.1e-09) |
| dlclkp2_fan8_500um | chosen | 18 | 0/s x2 | 0 | 20.93 | 0.000512 (s2_CLK) | 6.67e-06 (s2_CLK) | 0.000506 (s2_CLK) | 0.012 (s1_CLK) | passive (3.7e-08) |
| dlclkp2_fan8_500um | stress | 53 | 0/s x6 | 1 | 20.93 | 0.000506 (s2_CLK) | 5.95e-11 (s8_GATE) | 0.000506 (s2_CLK) | 0.0119 (s1_CLK) | passive (3e-09) |
| sdlclkp4_fan6_700um | chosen | 14 | 0/s x2 | 0 | 19.67 | 0.000884 (s2_CLK) | 9.25e-06 (s2_CLK) | 0.000894 (s2_CLK) | 0.00733 (s1_CLK) | passive (3e-08) |
| sdlclkp4_fan6_700um | stress | 42 | 0/s x6 | 0 | 19.67 | 0.000894 (s2_CLK) | 7.38e-11 (s3_CLK) | 0.000894 (s2_CLK) | 0.00688 (s1_CLK) | passive (2.7e-09) |
| sdlclkp4_fan8_800um | chosen | 18 | 0/s x2 | 0 | 46.39 | 0.000242 (s3_CLK) | 6.08e-07 (s3_CLK) | 0.000243 (s3_CLK) | 0.045 (s1_CLK) | passive (3.2e-08) |
| sdlclkp4_fan8_800um | stress | 54 | 0/s x6 | 0 | 46.39 | 0.000243 (s3_CLK) | 1.52e-10 (s8_CLK) | 0.000243 (s3_CLK) | 0.0446 (s1_CLK) | passive (2.4e-09) |
| dlclkp2_fan6_1000um | chosen | 14 | 0/s x2 | 0 | 59.14 | 8.02e-05 (s5_CLK) | 2.41e-06 (s3_CLK) | 8.09e-05 (s5_CLK) | 0.0176 (s1_CLK) | passive (4.6e-09) |
| dlclkp2_fan6_1000um | stress | 42 | 0/s x6 | 0 | 59.14 | 8.09e-05 (s5_CLK) | 1.23e-10 (s3_CLK) | 8.09e-05 (s5_CLK) | 0.0206 (s1_CLK) | passive (2.5e-09) |
| dlclkp2_fan2_1500um | chosen | 5 | 0/s x2 | 1 | 133.8 | 0.0174 (s2_CLK) | 0.018 (s2_CLK) | 0.000642 (s1_CLK) | 0.0249 (s1_CLK) | passive (8.3e-12) |
| dlclkp2_fan2_1500um | multipoint | 9 | 0/s x2, 9.215e+09/s x2 | 2 | 133.8 | 0.000642 (s1_CLK) | 1.28e-08 (s2_CLK) | 0.000642 (s1_CLK) | 0.000698 (s2_CLK) | passive (4.6e-10) |
| dlclkp2_fan2_1500um | stress | 13 | 0/s x6 | 1 | 133.8 | 0.000642 (s1_CLK) | 7.17e-11 (s1_CLK) | 0.000642 (s1_CLK) | 0.000698 (s2_CLK) | passive (2.5e-09) |
| sdlclkp4_fan4_2000um | chosen | 10 | 0/s x2 | 0 | 212.4 | 0.000581 (s2_CLK) | 0.00012 (s2_CLK) | 0.000701 (s2_CLK) | 0.00863 (s1_CLK) | passive (1.1e-08) |
| sdlclkp4_fan4_2000um | stress | 30 | 0/s x6 | 0 | 212.4 | 0.000701 (s2_CLK) | 1.46e-10 (s4_CLK) | 0.000701 (s2_CLK) | 0.00582 (s1_CLK) | passive (1.2e-09) |
| sdlclkp4_fan2_2800um | chosen | 5 | 0/s x2 | 1 | 445.9 | 0.0284 (s1_CLK) | 0.0305 (s2_CLK) | 0.00202 (s2_CLK) | 0.0289 (s2_CLK) | passive (1.2e-12) |
| sdlclkp4_fan2_2800um | chosen at tt_025C_1v80 | 7 | 0/s x3 | 1 | 445.9 | 0.00201 (s2_CLK) | 8.39e-06 (s2_CLK) | 0.00202 (s2_CLK) | 0.000676 (s1_CLK) | passive (1.4e-11) |
| sdlclkp4_fan2_2800um | stress | 13 | 0/s x6 | 1 | 445.9 | 0.00202 (s2_CLK) | 9.34e-11 (s1_CLK) | 0.00202 (s2_CLK) | 0.000698 (s1_CLK) | passive (7.1e-10) |
| sdlclkp4_fan6_3000um | chosen | 14 | 0/s x2 | 0 | 473.4 | 0.000177 (s5_CLK) | 1.11e-05 (s3_CLK) | 0.000178 (s5_CLK) | 0.0431 (s1_CLK) | passive (1.1e-08) |
| sdlclkp4_fan6_3000um | stress | 42 | 0/s x6 | 0 | 473.4 | 0.000178 (s5_CLK) | 7e-11 (s4_GATE) | 0.000178 (s5_CLK) | 0.0405 (s1_CLK) | passive (1.2e-09) |

No model missed.

## ff_n40C_1v95

| Net | Role | q | Expansion points | Deflated | Validation ramp (ps) | Step error at validation (%) | Model against the full net's poles (%) | ngspice against the full net's poles (%) | Near-step error (%) | Passivity |
|---|---|---|---|---|---|---|---|---|---|---|
| dlclkp2_fan4_60um | chosen | 10 | 0/s x2 | 0 | 0.3707 | 0.000351 (s1_CLK) | 2.09e-08 (s1_CLK) | 0.000351 (s1_CLK) | 0.0076 (s1_CLK) | passive (1.4e-10) |
| dlclkp2_fan4_60um | stress | 30 | 0/s x6 | 0 | 0.3707 | 0.000351 (s1_CLK) | 3.05e-10 (s4_CLK) | 0.000351 (s1_CLK) | 0.00759 (s1_CLK) | passive (3.6e-12) |
| sdlclkp4_fan2_1200um | chosen | 5 | 0/s x2 | 1 | 43.37 | 0.00821 (s2_CLK) | 0.00892 (s2_CLK) | 0.000732 (s1_CLK) | 0.022 (s1_CLK) | passive (3.4e-13) |
| sdlclkp4_fan2_1200um | stress | 13 | 0/s x6 | 1 | 43.37 | 0.000732 (s1_CLK) | 4.8e-11 (s2_CLK) | 0.000732 (s1_CLK) | 0.00039 (s2_CLK) | passive (7.6e-11) |
| dlclkp2_fan2_20um | chosen | 6 | 0/s x2 | 0 | 0.08549 | 8.18e-05 (s1_GATE) | 7.9e-09 (s1_GATE) | 8.19e-05 (s1_GATE) | 0.000353 (s2_CLK) | passive (3.7e-11) |
| dlclkp2_fan2_20um | stress | 11 | 0/s x6 | 3 | 0.08549 | 8.19e-05 (s1_GATE) | 9.47e-11 (s2_CLK) | 8.19e-05 (s1_GATE) | 0.000355 (s2_CLK) | passive (5.7e-12) |
| sdlclkp4_fan2_30um | chosen | 6 | 0/s x2 | 0 | 0.1485 | 0.000119 (s1_CLK) | 3.47e-08 (s1_CLK) | 0.000119 (s1_CLK) | 0.00203 (s1_CLK) | passive (9.2e-11) |
| sdlclkp4_fan2_30um | stress | 16 | 0/s x6 | 2 | 0.1485 | 0.000119 (s1_CLK) | 2.39e-10 (s2_CLK) | 0.000119 (s1_CLK) | 0.00202 (s1_CLK) | passive (2.9e-12) |
| dlclkp2_fan6_150um | chosen | 14 | 0/s x2 | 0 | 1.553 | 7.01e-05 (s2_CLK) | 1.4e-08 (s2_CLK) | 7.01e-05 (s2_CLK) | 0.0112 (s1_CLK) | passive (3.3e-10) |
| dlclkp2_fan6_150um | stress | 35 | 0/s x6 | 6 | 1.553 | 7.01e-05 (s2_CLK) | 3.56e-11 (s3_GATE) | 7.01e-05 (s2_CLK) | 0.0111 (s1_CLK) | passive (8.5e-11) |
| sdlclkp4_fan8_240um | chosen | 18 | 0/s x2 | 0 | 3.427 | 0.000175 (s2_CLK) | 7.82e-08 (s2_CLK) | 0.000175 (s2_CLK) | 0.0297 (s1_CLK) | passive (3.6e-10) |
| sdlclkp4_fan8_240um | stress | 53 | 0/s x6 | 1 | 3.427 | 0.000175 (s2_CLK) | 1.36e-10 (s4_GATE) | 0.000175 (s2_CLK) | 0.0296 (s1_CLK) | passive (8.2e-11) |
| dlclkp2_loop_fan4_300um | chosen | 10 | 0/s x2 | 0 | 2.741 | 0.000786 (s1_CLK) | 2.79e-05 (s1_CLK) | 0.000814 (s1_CLK) | 0.00712 (s1_CLK) | passive (4.4e-10) |
| dlclkp2_loop_fan4_300um | stress | 30 | 0/s x6 | 0 | 2.741 | 0.000814 (s1_CLK) | 7.95e-11 (s2_CLK) | 0.000814 (s1_CLK) | 0.00748 (s1_CLK) | passive (8.4e-11) |
| dlclkp2_fan4_400um | chosen | 10 | 0/s x2 | 0 | 6.243 | 0.000105 (s3_CLK) | 6.21e-07 (s2_CLK) | 0.000105 (s3_CLK) | 0.0156 (s1_CLK) | passive (1.4e-09) |
| dlclkp2_fan4_400um | stress | 30 | 0/s x6 | 0 | 6.243 | 0.000105 (s3_CLK) | 1.24e-10 (s4_GATE) | 0.000105 (s3_CLK) | 0.0145 (s1_CLK) | passive (3.7e-10) |
| dlclkp2_fan8_500um | chosen | 18 | 0/s x2 | 0 | 10.77 | 6.32e-05 (s3_CLK) | 4.17e-08 (s3_CLK) | 6.31e-05 (s3_CLK) | 0.025 (s1_CLK) | passive (9.1e-10) |
| dlclkp2_fan8_500um | stress | 53 | 0/s x6 | 1 | 10.77 | 6.31e-05 (s3_CLK) | 1.29e-10 (s5_CLK) | 6.31e-05 (s3_CLK) | 0.0244 (s1_CLK) | passive (3.1e-10) |
| sdlclkp4_fan6_700um | chosen | 14 | 0/s x2 | 0 | 9.318 | 0.000664 (s2_CLK) | 9.46e-06 (s2_CLK) | 0.000674 (s2_CLK) | 0.0277 (s1_CLK) | passive (5.7e-10) |
| sdlclkp4_fan6_700um | stress | 42 | 0/s x6 | 0 | 9.318 | 0.000674 (s2_CLK) | 6.71e-11 (s3_CLK) | 0.000674 (s2_CLK) | 0.0236 (s1_CLK) | passive (2.8e-10) |
| sdlclkp4_fan8_800um | chosen | 18 | 0/s x2 | 0 | 23.89 | 8.36e-05 (s3_CLK) | 2.58e-07 (s3_CLK) | 8.39e-05 (s3_CLK) | 0.073 (s1_CLK) | passive (1.1e-09) |
| sdlclkp4_fan8_800um | stress | 54 | 0/s x6 | 0 | 23.89 | 8.39e-05 (s3_CLK) | 2.57e-10 (s7_CLK) | 8.39e-05 (s3_CLK) | 0.0719 (s1_CLK) | passive (2.7e-10) |
| dlclkp2_fan6_1000um | chosen | 14 | 0/s x2 | 0 | 31.34 | 6.4e-05 (s6_CLK) | 8.26e-07 (s3_CLK) | 6.43e-05 (s6_CLK) | 0.0523 (s1_CLK) | passive (9.4e-10) |
| dlclkp2_fan6_1000um | stress | 42 | 0/s x6 | 0 | 31.34 | 6.43e-05 (s6_CLK) | 2.18e-10 (s6_CLK) | 6.43e-05 (s6_CLK) | 0.0535 (s1_CLK) | passive (1.2e-10) |
| dlclkp2_fan2_1500um | chosen | 5 | 0/s x2 | 1 | 66.25 | 0.0114 (s1_CLK) | 0.0121 (s2_CLK) | 0.000667 (s2_CLK) | 0.023 (s2_CLK) | passive (2.8e-13) |
| dlclkp2_fan2_1500um | multipoint | 9 | 0/s x2, 1.86e+10/s x2 | 2 | 66.25 | 0.000667 (s2_CLK) | 3.25e-09 (s1_CLK) | 0.000667 (s2_CLK) | 0.000464 (s1_CLK) | passive (1e-11) |
| dlclkp2_fan2_1500um | stress | 13 | 0/s x6 | 1 | 66.25 | 0.000667 (s2_CLK) | 2.2e-11 (s2_CLK) | 0.000667 (s2_CLK) | 0.000464 (s1_CLK) | passive (5.7e-11) |
| sdlclkp4_fan4_2000um | chosen | 10 | 0/s x2 | 0 | 109.8 | 0.000242 (s3_GATE) | 6.09e-05 (s2_CLK) | 0.000247 (s3_GATE) | 0.0191 (s1_CLK) | passive (2.4e-09) |
| sdlclkp4_fan4_2000um | stress | 30 | 0/s x6 | 0 | 109.8 | 0.000247 (s3_GATE) | 1.31e-10 (s3_GATE) | 0.000247 (s3_GATE) | 0.0164 (s1_CLK) | passive (1.1e-10) |
| sdlclkp4_fan2_2800um | chosen | 5 | 0/s x2 | 1 | 221.5 | 0.0225 (s1_CLK) | 0.0243 (s2_CLK) | 0.00181 (s2_CLK) | 0.0275 (s1_CLK) | passive (4.6e-14) |
| sdlclkp4_fan2_2800um | chosen at tt_025C_1v80 | 7 | 0/s x3 | 1 | 221.5 | 0.0018 (s2_CLK) | 1.06e-05 (s2_CLK) | 0.00181 (s2_CLK) | 0.00054 (s2_CLK) | passive (4.4e-13) |
| sdlclkp4_fan2_2800um | stress | 13 | 0/s x6 | 1 | 221.5 | 0.00181 (s2_CLK) | 2.3e-10 (s2_CLK) | 0.00181 (s2_CLK) | 0.000562 (s2_CLK) | passive (1.6e-11) |
| sdlclkp4_fan6_3000um | chosen | 14 | 0/s x2 | 0 | 245.3 | 0.000168 (s3_CLK) | 5.02e-06 (s3_CLK) | 0.000173 (s3_CLK) | 0.0136 (s1_CLK) | passive (2.4e-09) |
| sdlclkp4_fan6_3000um | stress | 42 | 0/s x6 | 0 | 245.3 | 0.000173 (s3_CLK) | 1.02e-10 (s6_CLK) | 0.000173 (s3_CLK) | 0.0111 (s1_CLK) | passive (1.2e-10) |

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
dlclkp2_fan6_1000um (q14, q42), dlclkp2_fan2_1500um (q5, q9, q13), sdlclkp4_fan4_2000um (q10, q30),
sdlclkp4_fan2_2800um (q5, q7, q13), sdlclkp4_fan6_3000um (q14, q42). Not played back: none of the case table.

Models not built, because the chosen model of the corner has their order and a subcircuit is named by its
order: sdlclkp4_fan2_1200um at tt_025C_1v80: chosen at ss_100C_1v60 (q5 at 0/s x1, 1.406e+10/s x1) has the
order of the chosen model and is not played back; sdlclkp4_fan2_1200um at ss_100C_1v60: chosen at tt_025C_1v80
(q5 at 0/s x2) has the order of the chosen model and is not played back; sdlclkp4_fan2_1200um at ff_n40C_1v95:
chosen at ss_100C_1v60 (q5 at 0/s x1, 1.406e+10/s x1) has the order of the chosen model and is not played
back.

### Points against the Liberty limits

Each point of each net is held against the kit Liberty of its corner: the slew at the gating cell's clock pin
against that pin's max_transition, the net's total capacitance with the point's extra load at every sink
against the driver pin's max_capacitance, and the worst sink slew of the full net's playback against that
sink's clock pin max_transition. A point outside a limit is still a valid playback, but a timing comparison
there would read a Liberty table past its limits, so the STA comparisons must keep their points inside or list
them. 355 of 432 net and point pairs lie inside every limit.

| Corner | Net | Point | Clock slew of max_transition (ps) | Load of max_capacitance (fF) | Worst sink slew of max_transition (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | dlclkp2_fan8_500um | 3 | 35 of 1500 | 301.3 of 295.7 over | 1648 of 1500 over (s6_CLK rise) |
| tt_025C_1v80 | dlclkp2_fan8_500um | 6 | 180 of 1500 | 301.3 of 295.7 over | 1648 of 1500 over (s6_CLK rise) |
| tt_025C_1v80 | dlclkp2_fan8_500um | 9 | 988 of 1500 | 301.3 of 295.7 over | 1648 of 1500 over (s6_CLK rise) |
| tt_025C_1v80 | dlclkp2_fan6_1000um | 3 | 35 of 1500 | 271.6 of 295.7 | 1517 of 1500 over (s5_CLK rise) |
| tt_025C_1v80 | dlclkp2_fan6_1000um | 6 | 180 of 1500 | 271.6 of 295.7 | 1517 of 1500 over (s5_CLK rise) |
| tt_025C_1v80 | dlclkp2_fan6_1000um | 9 | 988 of 1500 | 271.6 of 295.7 | 1517 of 1500 over (s5_CLK rise) |
| tt_025C_1v80 | sdlclkp4_fan6_3000um | 3 | 35 of 1500 | 427.6 of 532.8 | 1524 of 1500 over (s6_CLK rise) |
| tt_025C_1v80 | sdlclkp4_fan6_3000um | 6 | 180 of 1500 | 427.6 of 532.8 | 1524 of 1500 over (s6_CLK rise) |
| tt_025C_1v80 | sdlclkp4_fan6_3000um | 9 | 988 of 1500 | 427.6 of 532.8 | 1525 of 1500 over (s6_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan4_60um | 7 | 2980 of 1500 over | 30.49 of 185.9 | 280.8 of 1500 (s4_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan4_60um | 8 | 2980 of 1500 over | 70.49 of 185.9 | 556.7 of 1500 (s4_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan4_60um | 9 | 2980 of 1500 over | 134.5 of 185.9 | 1013 of 1500 (s4_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan2_1200um | 7 | 2980 of 1500 over | 138 of 334.2 | 584.7 of 1500 (s2_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan2_1200um | 8 | 2980 of 1500 over | 158 of 334.2 | 668.8 of 1500 (s2_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan2_1200um | 9 | 2980 of 1500 over | 190 of 334.2 | 806.5 of 1500 (s2_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan2_20um | 7 | 2980 of 1500 over | 14.66 of 185.9 | 180.6 of 1500 (s2_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan2_20um | 8 | 2980 of 1500 over | 34.66 of 185.9 | 304.8 of 1500 (s2_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan2_20um | 9 | 2980 of 1500 over | 66.66 of 185.9 | 522.8 of 1500 (s2_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan2_30um | 7 | 2980 of 1500 over | 16.22 of 334.2 | 145.7 of 1500 (s2_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan2_30um | 8 | 2980 of 1500 over | 36.22 of 334.2 | 204.3 of 1500 (s2_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan2_30um | 9 | 2980 of 1500 over | 68.22 of 334.2 | 304.5 of 1500 (s2_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan6_150um | 3 | 35 of 1500 | 207.8 of 185.9 over | 1548 of 1500 over (s6_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan6_150um | 6 | 180 of 1500 | 207.8 of 185.9 over | 1548 of 1500 over (s6_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan6_150um | 7 | 2980 of 1500 over | 51.77 of 185.9 | 432.1 of 1500 (s6_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan6_150um | 8 | 2980 of 1500 over | 111.8 of 185.9 | 861.7 of 1500 (s6_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan6_150um | 9 | 2980 of 1500 over | 207.8 of 185.9 over | 1551 of 1500 over (s6_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan8_240um | 7 | 2980 of 1500 over | 72.75 of 334.2 | 327.7 of 1500 (s8_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan8_240um | 8 | 2980 of 1500 over | 152.7 of 334.2 | 611 of 1500 (s8_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan8_240um | 9 | 2980 of 1500 over | 280.7 of 334.2 | 1074 of 1500 (s8_CLK rise) |
| ss_100C_1v60 | dlclkp2_loop_fan4_300um | 7 | 2980 of 1500 over | 62.67 of 185.9 | 504.3 of 1500 (s4_CLK rise) |
| ss_100C_1v60 | dlclkp2_loop_fan4_300um | 8 | 2980 of 1500 over | 102.7 of 185.9 | 790.6 of 1500 (s4_CLK rise) |
| ss_100C_1v60 | dlclkp2_loop_fan4_300um | 9 | 2980 of 1500 over | 166.7 of 185.9 | 1252 of 1500 (s4_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan4_400um | 7 | 2980 of 1500 over | 67.32 of 185.9 | 540.8 of 1500 (s4_GATE rise) |
| ss_100C_1v60 | dlclkp2_fan4_400um | 8 | 2980 of 1500 over | 107.3 of 185.9 | 829.4 of 1500 (s4_GATE rise) |
| ss_100C_1v60 | dlclkp2_fan4_400um | 9 | 2980 of 1500 over | 171.3 of 185.9 | 1294 of 1500 (s3_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan8_500um | 3 | 35 of 1500 | 310.8 of 185.9 over | 2325 of 1500 over (s6_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan8_500um | 6 | 180 of 1500 | 310.8 of 185.9 over | 2325 of 1500 over (s6_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan8_500um | 7 | 2980 of 1500 over | 102.8 of 185.9 | 815 of 1500 (s8_GATE rise) |
| ss_100C_1v60 | dlclkp2_fan8_500um | 8 | 2980 of 1500 over | 182.8 of 185.9 | 1396 of 1500 (s7_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan8_500um | 9 | 2980 of 1500 over | 310.8 of 185.9 over | 2328 of 1500 over (s5_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan6_700um | 7 | 2980 of 1500 over | 114.6 of 334.2 | 474.8 of 1500 (s6_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan6_700um | 8 | 2980 of 1500 over | 174.6 of 334.2 | 691.9 of 1500 (s6_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan6_700um | 9 | 2980 of 1500 over | 270.6 of 334.2 | 1043 of 1500 (s6_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan8_800um | 3 | 35 of 1500 | 342.1 of 334.2 over | 1347 of 1500 (s8_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan8_800um | 6 | 180 of 1500 | 342.1 of 334.2 over | 1347 of 1500 (s8_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan8_800um | 7 | 2980 of 1500 over | 134.1 of 334.2 | 565.7 of 1500 (s8_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan8_800um | 8 | 2980 of 1500 over | 214.1 of 334.2 | 866.1 of 1500 (s8_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan8_800um | 9 | 2980 of 1500 over | 342.1 of 334.2 over | 1352 of 1500 (s8_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan6_1000um | 2 | 35 of 1500 | 192.9 of 185.9 over | 1479 of 1500 (s6_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan6_1000um | 3 | 35 of 1500 | 288.9 of 185.9 over | 2192 of 1500 over (s5_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan6_1000um | 5 | 180 of 1500 | 192.9 of 185.9 over | 1479 of 1500 (s6_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan6_1000um | 6 | 180 of 1500 | 288.9 of 185.9 over | 2192 of 1500 over (s5_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan6_1000um | 7 | 2980 of 1500 over | 132.9 of 185.9 | 1039 of 1500 (s6_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan6_1000um | 8 | 2980 of 1500 over | 192.9 of 185.9 over | 1483 of 1500 (s6_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan6_1000um | 9 | 2980 of 1500 over | 288.9 of 185.9 over | 2195 of 1500 over (s5_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan2_1500um | 2 | 35 of 1500 | 189.3 of 185.9 over | 1470 of 1500 (s2_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan2_1500um | 3 | 35 of 1500 | 221.3 of 185.9 over | 1728 of 1500 over (s2_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan2_1500um | 5 | 180 of 1500 | 189.3 of 185.9 over | 1470 of 1500 (s2_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan2_1500um | 6 | 180 of 1500 | 221.3 of 185.9 over | 1728 of 1500 over (s2_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan2_1500um | 7 | 2980 of 1500 over | 169.3 of 185.9 | 1315 of 1500 (s2_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan2_1500um | 8 | 2980 of 1500 over | 189.3 of 185.9 over | 1474 of 1500 (s2_CLK rise) |
| ss_100C_1v60 | dlclkp2_fan2_1500um | 9 | 2980 of 1500 over | 221.3 of 185.9 over | 1731 of 1500 over (s2_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan4_2000um | 7 | 2980 of 1500 over | 215.8 of 334.2 | 933.5 of 1500 (s4_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan4_2000um | 8 | 2980 of 1500 over | 255.8 of 334.2 | 1105 of 1500 (s4_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan4_2000um | 9 | 2980 of 1500 over | 319.8 of 334.2 | 1380 of 1500 (s4_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan2_2800um | 3 | 35 of 1500 | 356.7 of 334.2 over | 1673 of 1500 over (s2_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan2_2800um | 6 | 180 of 1500 | 356.7 of 334.2 over | 1673 of 1500 over (s2_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan2_2800um | 7 | 2980 of 1500 over | 304.7 of 334.2 | 1385 of 1500 (s2_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan2_2800um | 8 | 2980 of 1500 over | 324.7 of 334.2 | 1496 of 1500 (s2_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan2_2800um | 9 | 2980 of 1500 over | 356.7 of 334.2 over | 1677 of 1500 over (s2_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan6_3000um | 2 | 35 of 1500 | 383.5 of 334.2 over | 1767 of 1500 over (s6_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan6_3000um | 3 | 35 of 1500 | 479.5 of 334.2 over | 2217 of 1500 over (s6_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan6_3000um | 5 | 180 of 1500 | 383.5 of 334.2 over | 1767 of 1500 over (s6_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan6_3000um | 6 | 180 of 1500 | 479.5 of 334.2 over | 2217 of 1500 over (s6_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan6_3000um | 7 | 2980 of 1500 over | 323.5 of 334.2 | 1492 of 1500 (s6_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan6_3000um | 8 | 2980 of 1500 over | 383.5 of 334.2 over | 1771 of 1500 over (s6_CLK rise) |
| ss_100C_1v60 | sdlclkp4_fan6_3000um | 9 | 2980 of 1500 over | 479.5 of 334.2 over | 2221 of 1500 over (s6_CLK rise) |

### Playback at tt_025C_1v80

| Net | Model | Worst delay error of bound (error, where) | Worst slew error of bound (error, where) | Worst delay error (%) | Worst driver part (ps) | Worst wire part (ps) | State |
|---|---|---|---|---|---|---|---|
| dlclkp2_fan4_60um | q10 chosen | 7.75e-11 (1.45e-09 ps, s3_GATE fall, point 3) | 1.04e-10 (9.61e-10 ps, s3_GATE rise, point 7) | 3.87e-10 (s3_GATE fall, point 3) | 1.79e-09 (s1_CLK fall, point 9) | 1.99e-11 (s2_CLK rise, point 3) | delivered |
| dlclkp2_fan4_60um | q30 stress | 6.42e-11 (1.2e-09 ps, s3_GATE fall, point 3) | 8.47e-11 (7.84e-10 ps, s1_CLK rise, point 7) | 3.21e-10 (s3_GATE fall, point 3) | 1.54e-09 (s1_CLK fall, point 9) | 1.65e-11 (s2_CLK rise, point 3) | delivered |
| sdlclkp4_fan2_1200um | q5 chosen | 0.000114 (0.00169 ps, s1_CLK fall, point 1) | 0.000229 (0.00197 ps, s1_CLK fall, point 4) | 0.000569 (s1_CLK fall, point 1) | 0.000991 (s1_CLK fall, point 4) | 0.0011 (s2_CLK fall, point 7) | delivered |
| sdlclkp4_fan2_1200um | q13 stress | 3.21e-09 (6.17e-08 ps, s2_CLK rise, point 1) | 6.44e-08 (1.14e-06 ps, s2_CLK rise, point 1) | 1.6e-08 (s2_CLK rise, point 1) | 1.9e-07 (s1_CLK rise, point 2) | 2.51e-07 (s2_CLK rise, point 1) | delivered |
| dlclkp2_fan2_20um | q6 chosen | 6.03e-11 (1.59e-09 ps, s2_CLK fall, point 7) | 2.52e-10 (2.53e-09 ps, s1_GATE rise, point 5) | 3.02e-10 (s2_CLK fall, point 7) | 1.58e-09 (s1_GATE fall, point 7) | 6.62e-12 (s2_CLK rise, point 6) | delivered |
| dlclkp2_fan2_20um | q11 stress | 1.63e-10 (4.67e-09 ps, s2_CLK fall, point 8) | 1.01e-09 (1.01e-08 ps, s1_GATE rise, point 5) | 8.14e-10 (s2_CLK fall, point 8) | 4.67e-09 (s1_GATE fall, point 8) | 6.62e-12 (s2_CLK fall, point 8) | delivered |
| sdlclkp4_fan2_30um | q6 chosen | 2.44e-11 (2.73e-10 ps, s1_CLK fall, point 3) | 6.84e-11 (2.33e-10 ps, s2_CLK fall, point 7) | 1.22e-10 (s1_CLK fall, point 3) | 4.15e-10 (s1_CLK fall, point 9) | 6.62e-12 (s2_CLK rise, point 3) | delivered |
| sdlclkp4_fan2_30um | q16 stress | 2.36e-11 (2.64e-10 ps, s1_CLK fall, point 3) | 6.69e-11 (2.28e-10 ps, s1_CLK fall, point 7) | 1.18e-10 (s1_CLK fall, point 3) | 4.06e-10 (s1_CLK fall, point 9) | 4.96e-12 (s2_CLK rise, point 3) | delivered |
| dlclkp2_fan6_150um | q14 chosen | 2.28e-11 (5.5e-10 ps, s1_CLK fall, point 3) | 2.87e-11 (1.6e-09 ps, s2_CLK rise, point 3) | 1.14e-10 (s1_CLK fall, point 3) | 5.48e-10 (s1_CLK fall, point 9) | 2.45e-10 (s1_CLK rise, point 6) | delivered |
| dlclkp2_fan6_150um | q35 stress | 1.08e-11 (2.64e-10 ps, s3_GATE fall, point 3) | 1.37e-11 (2.02e-10 ps, s3_GATE rise, point 7) | 5.39e-11 (s3_GATE fall, point 3) | 2.76e-10 (s1_CLK fall, point 9) | 1.49e-11 (s6_CLK rise, point 6) | delivered |
| sdlclkp4_fan8_240um | q18 chosen | 3.75e-11 (7.19e-10 ps, s1_CLK fall, point 3) | 9.2e-11 (4.46e-10 ps, s1_CLK fall, point 4) | 1.87e-10 (s1_CLK fall, point 3) | 9.74e-10 (s1_CLK fall, point 9) | 2.85e-10 (s2_CLK rise, point 2) | delivered |
| sdlclkp4_fan8_240um | q53 stress | 2.86e-11 (5.49e-10 ps, s1_CLK fall, point 3) | 3.9e-11 (4.09e-10 ps, s6_CLK rise, point 4) | 1.43e-10 (s1_CLK fall, point 3) | 6.85e-10 (s1_CLK fall, point 9) | 4.63e-11 (s7_CLK rise, point 6) | delivered |
| dlclkp2_loop_fan4_300um | q10 chosen | 5.43e-09 (1.02e-07 ps, s1_CLK fall, point 5) | 2.66e-08 (4.19e-07 ps, s1_CLK rise, point 1) | 2.71e-08 (s1_CLK fall, point 5) | 3.14e-06 (s1_CLK rise, point 3) | 3.33e-06 (s1_CLK rise, point 3) | delivered |
| dlclkp2_loop_fan4_300um | q30 stress | 4.01e-12 (6.29e-11 ps, s3_GATE fall, point 2) | 3.62e-12 (9.6e-11 ps, s3_GATE rise, point 8) | 2e-11 (s3_GATE fall, point 2) | 6.78e-11 (s1_CLK fall, point 9) | 1.49e-11 (s3_GATE rise, point 3) | delivered |
| dlclkp2_fan4_400um | q10 chosen | 1.3e-08 (2.3e-07 ps, s3_CLK rise, point 1) | 5.26e-08 (3.8e-07 ps, s1_CLK fall, point 4) | 6.48e-08 (s3_CLK rise, point 1) | 2.64e-06 (s1_CLK rise, point 3) | 2.75e-06 (s3_CLK rise, point 3) | delivered |
| dlclkp2_fan4_400um | q30 stress | 2.71e-11 (5.62e-10 ps, s1_CLK fall, point 3) | 2.84e-11 (4.88e-10 ps, s3_CLK rise, point 1) | 1.36e-10 (s1_CLK fall, point 3) | 6.19e-10 (s1_CLK fall, point 9) | 1.65e-11 (s3_CLK rise, point 3) | delivered |
| dlclkp2_fan8_500um | q18 chosen | 1.59e-09 (2.91e-08 ps, s1_CLK fall, point 4) | 4.04e-09 (4.35e-08 ps, s2_CLK fall, point 4) | 7.97e-09 (s1_CLK fall, point 4) | 8.96e-08 (s1_CLK fall, point 3) | 8.86e-08 (s4_GATE fall, point 3) | delivered |
| dlclkp2_fan8_500um | q53 stress | 2.96e-11 (9.08e-10 ps, s1_CLK fall, point 3) | 2.91e-11 (2.4e-09 ps, s8_GATE rise, point 3) | 1.48e-10 (s1_CLK fall, point 3) | 9.73e-10 (s1_CLK fall, point 9) | 7.28e-11 (s8_GATE rise, point 6) | delivered |
| sdlclkp4_fan6_700um | q14 chosen | 8.07e-09 (1.31e-07 ps, s2_CLK rise, point 1) | 7.27e-08 (4.72e-07 ps, s1_CLK fall, point 1) | 4.04e-08 (s2_CLK rise, point 1) | 4.36e-07 (s1_CLK rise, point 3) | 4.39e-07 (s3_CLK rise, point 3) | delivered |
| sdlclkp4_fan6_700um | q42 stress | 1.39e-11 (2.55e-10 ps, s1_CLK fall, point 3) | 1.55e-11 (2.29e-10 ps, s3_CLK rise, point 4) | 6.97e-11 (s1_CLK fall, point 3) | 2.75e-10 (s1_CLK fall, point 9) | 1.82e-11 (s3_CLK rise, point 6) | delivered |
| sdlclkp4_fan8_800um | q18 chosen | 5.23e-08 (9e-07 ps, s1_CLK rise, point 1) | 1.82e-07 (3.27e-06 ps, s2_CLK rise, point 1) | 2.61e-07 (s1_CLK rise, point 1) | 8.67e-06 (s1_CLK rise, point 3) | 9.59e-06 (s2_CLK rise, point 3) | delivered |
| sdlclkp4_fan8_800um | q54 stress | 1.6e-10 (6.4e-09 ps, s7_CLK rise, point 3) | 4.75e-10 (2.25e-08 ps, s8_CLK rise, point 9) | 8.01e-10 (s7_CLK rise, point 3) | 1.37e-09 (s1_CLK fall, point 3) | 5.97e-09 (s7_CLK rise, point 3) | delivered |
| dlclkp2_fan6_1000um | q14 chosen | 2.28e-07 (4.02e-06 ps, s3_CLK fall, point 1) | 1.18e-06 (1.62e-05 ps, s3_CLK fall, point 1) | 1.14e-06 (s3_CLK fall, point 1) | 2.14e-05 (s1_CLK rise, point 3) | 2.25e-05 (s1_CLK rise, point 3) | delivered |
| dlclkp2_fan6_1000um | q42 stress | 3.33e-11 (1.08e-09 ps, s6_CLK fall, point 3) | 3.66e-11 (2.77e-09 ps, s6_CLK rise, point 3) | 1.67e-10 (s6_CLK fall, point 3) | 9.6e-10 (s1_CLK fall, point 9) | 2.46e-10 (s6_CLK fall, point 9) | delivered |
| dlclkp2_fan2_1500um | q5 chosen | 3.56e-05 (0.000764 ps, s2_CLK fall, point 1) | 0.000118 (0.00208 ps, s2_CLK fall, point 7) | 0.000178 (s2_CLK fall, point 1) | 0.00142 (s1_CLK fall, point 3) | 0.00111 (s2_CLK fall, point 5) | delivered |
| dlclkp2_fan2_1500um | q9 multipoint | 3.04e-07 (7.52e-06 ps, s2_CLK fall, point 4) | 1.11e-06 (1.94e-05 ps, s2_CLK fall, point 4) | 1.52e-06 (s2_CLK fall, point 4) | 0.000134 (s1_CLK fall, point 1) | 0.000132 (s1_CLK fall, point 1) | delivered |
| dlclkp2_fan2_1500um | q13 stress | 1.65e-08 (5.75e-07 ps, s2_CLK rise, point 1) | 1.15e-07 (2.01e-06 ps, s2_CLK fall, point 4) | 8.25e-08 (s2_CLK rise, point 1) | 3.81e-06 (s1_CLK rise, point 3) | 3.54e-06 (s1_CLK rise, point 3) | delivered |
| sdlclkp4_fan4_2000um | q10 chosen | 4.38e-06 (0.000119 ps, s3_GATE rise, point 1) | 1.6e-05 (0.000239 ps, s2_CLK fall, point 4) | 2.19e-05 (s3_GATE rise, point 1) | 0.000665 (s1_CLK fall, point 2) | 0.000682 (s2_CLK fall, point 2) | delivered |
| sdlclkp4_fan4_2000um | q30 stress | 1.5e-10 (5.01e-09 ps, s1_CLK rise, point 6) | 2.19e-09 (7.84e-08 ps, s2_CLK rise, point 2) | 7.5e-10 (s1_CLK rise, point 6) | 5.59e-09 (s1_CLK rise, point 2) | 6.09e-09 (s4_CLK rise, point 2) | delivered |
| sdlclkp4_fan2_2800um | q7 chosen | 3.48e-06 (0.000163 ps, s2_CLK rise, point 7) | 9.78e-06 (0.000252 ps, s2_CLK fall, point 7) | 1.74e-05 (s2_CLK rise, point 7) | 0.00178 (s1_CLK rise, point 1) | 0.00171 (s2_CLK rise, point 1) | delivered |
| sdlclkp4_fan2_2800um | q5 chosen at ss_100C_1v60 | 0.000683 (0.0185 ps, s2_CLK fall, point 1) | 0.00395 (0.101 ps, s1_CLK fall, point 7) | 0.00342 (s2_CLK fall, point 1) | 0.103 (s1_CLK fall, point 3) | 0.108 (s2_CLK fall, point 1) | delivered |
| sdlclkp4_fan2_2800um | q13 stress | 2.37e-07 (6.91e-06 ps, s1_CLK fall, point 2) | 7.3e-07 (2.11e-05 ps, s2_CLK fall, point 5) | 1.18e-06 (s1_CLK fall, point 2) | 0.000268 (s1_CLK rise, point 1) | 0.000262 (s2_CLK rise, point 1) | delivered |
| sdlclkp4_fan6_3000um | q14 chosen | 5.02e-06 (0.000164 ps, s2_CLK rise, point 1) | 9.4e-06 (0.000236 ps, s2_CLK fall, point 1) | 2.51e-05 (s2_CLK rise, point 1) | 0.000898 (s1_CLK rise, point 3) | 0.000909 (s1_CLK rise, point 3) | delivered |
| sdlclkp4_fan6_3000um | q42 stress | 5.85e-10 (2.73e-08 ps, s2_CLK rise, point 3) | 8.54e-09 (3.99e-07 ps, s2_CLK rise, point 1) | 2.93e-09 (s2_CLK rise, point 3) | 1.27e-08 (s1_CLK rise, point 3) | 4e-08 (s2_CLK rise, point 3) | delivered |

No model missed its playback bound.

### Playback at ss_100C_1v60

| Net | Model | Worst delay error of bound (error, where) | Worst slew error of bound (error, where) | Worst delay error (%) | Worst driver part (ps) | Worst wire part (ps) | State |
|---|---|---|---|---|---|---|---|
| dlclkp2_fan4_60um | q10 chosen | 2.09e-10 (5.86e-09 ps, s1_CLK fall, point 3) | 3.85e-10 (3.61e-09 ps, s4_CLK fall, point 7) | 1.04e-09 (s1_CLK fall, point 3) | 8.74e-09 (s1_CLK fall, point 9) | 1.21e-10 (s4_CLK rise, point 6) | delivered |
| dlclkp2_fan4_60um | q30 stress | 2.07e-10 (5.82e-09 ps, s1_CLK fall, point 3) | 3.81e-10 (3.58e-09 ps, s4_CLK fall, point 7) | 1.04e-09 (s1_CLK fall, point 3) | 8.69e-09 (s1_CLK fall, point 9) | 1.06e-10 (s1_CLK fall, point 7) | delivered |
| sdlclkp4_fan2_1200um | q5 chosen | 0.000284 (0.00648 ps, s2_CLK fall, point 1) | 0.00019 (0.004 ps, s1_CLK fall, point 6) | 0.00142 (s2_CLK fall, point 1) | 0.00625 (s1_CLK rise, point 1) | 0.00187 (s1_CLK fall, point 7) | delivered |
| sdlclkp4_fan2_1200um | q13 stress | 1.76e-08 (5.53e-07 ps, s2_CLK rise, point 1) | 3.89e-08 (1.11e-06 ps, s2_CLK rise, point 1) | 8.8e-08 (s2_CLK rise, point 1) | 3.29e-06 (s1_CLK rise, point 3) | 3.67e-06 (s2_CLK rise, point 3) | delivered |
| dlclkp2_fan2_20um | q6 chosen | 8.39e-11 (1.66e-09 ps, s1_GATE fall, point 3) | 8.57e-10 (1.2e-08 ps, s1_GATE rise, point 5) | 4.19e-10 (s1_GATE fall, point 3) | 2.7e-09 (s1_GATE fall, point 8) | 1.74e-11 (s1_GATE fall, point 3) | delivered |
| dlclkp2_fan2_20um | q11 stress | 1.04e-10 (4.72e-09 ps, s1_GATE rise, point 7) | 1.73e-09 (1.57e-08 ps, s1_GATE rise, point 7) | 5.19e-10 (s1_GATE rise, point 7) | 4.74e-09 (s1_GATE fall, point 8) | 1.82e-11 (s2_CLK fall, point 8) | delivered |
| sdlclkp4_fan2_30um | q6 chosen | 2.89e-11 (4e-10 ps, s1_CLK fall, point 2) | 1.37e-10 (9.1e-10 ps, s2_CLK fall, point 7) | 1.45e-10 (s1_CLK fall, point 2) | 1.1e-09 (s1_CLK fall, point 9) | 2.73e-11 (s2_CLK rise, point 2) | delivered |
| sdlclkp4_fan2_30um | q16 stress | 2.83e-11 (3.91e-10 ps, s1_CLK fall, point 2) | 1.27e-10 (8.45e-10 ps, s2_CLK fall, point 7) | 1.41e-10 (s1_CLK fall, point 2) | 1.07e-09 (s1_CLK fall, point 9) | 2.15e-11 (s2_CLK fall, point 8) | delivered |
| dlclkp2_fan6_150um | q14 chosen | 6.02e-11 (1.07e-09 ps, s1_CLK fall, point 1) | 1.42e-10 (2.94e-09 ps, s2_CLK rise, point 1) | 3.01e-10 (s1_CLK fall, point 1) | 2.02e-09 (s1_CLK fall, point 9) | 2.47e-09 (s1_CLK rise, point 3) | delivered |
| dlclkp2_fan6_150um | q35 stress | 3.75e-11 (1.38e-09 ps, s1_CLK fall, point 3) | 4.2e-11 (8.72e-10 ps, s6_CLK rise, point 4) | 1.87e-10 (s1_CLK fall, point 3) | 1.93e-09 (s1_CLK fall, point 9) | 4.3e-11 (s6_CLK rise, point 9) | delivered |
| sdlclkp4_fan8_240um | q18 chosen | 9.6e-11 (2.76e-09 ps, s1_CLK fall, point 3) | 4.86e-10 (7.33e-09 ps, s2_CLK rise, point 1) | 4.8e-10 (s1_CLK fall, point 3) | 7.32e-09 (s1_CLK rise, point 6) | 6.59e-09 (s5_CLK rise, point 6) | delivered |
| sdlclkp4_fan8_240um | q53 stress | 5.41e-11 (1.55e-09 ps, s1_CLK fall, point 3) | 8.55e-11 (8.9e-10 ps, s5_CLK fall, point 7) | 2.7e-10 (s1_CLK fall, point 3) | 2.24e-09 (s1_CLK fall, point 9) | 7.28e-11 (s8_CLK rise, point 3) | delivered |
| dlclkp2_loop_fan4_300um | q10 chosen | 2.06e-08 (4.68e-07 ps, s1_CLK fall, point 4) | 7.71e-08 (8.84e-07 ps, s1_CLK fall, point 4) | 1.03e-07 (s1_CLK fall, point 4) | 2.4e-06 (s1_CLK rise, point 6) | 2.43e-06 (s2_CLK rise, point 6) | delivered |
| dlclkp2_loop_fan4_300um | q30 stress | 8.99e-13 (7.44e-11 ps, s1_CLK fall, point 9) | 1.05e-11 (2.65e-10 ps, s4_CLK rise, point 7) | 4.5e-12 (s1_CLK fall, point 9) | 7.44e-11 (s1_CLK fall, point 9) | 8.27e-12 (s3_GATE fall, point 6) | delivered |
| dlclkp2_fan4_400um | q10 chosen | 1.47e-08 (4.61e-07 ps, s2_CLK rise, point 4) | 6.63e-08 (8.18e-07 ps, s3_CLK fall, point 1) | 7.35e-08 (s2_CLK rise, point 4) | 2.06e-06 (s1_CLK rise, point 1) | 2.44e-06 (s2_CLK rise, point 2) | delivered |
| dlclkp2_fan4_400um | q30 stress | 3.24e-12 (1.08e-10 ps, s4_GATE fall, point 3) | 4.53e-12 (1.22e-10 ps, s4_GATE rise, point 7) | 1.62e-11 (s4_GATE fall, point 3) | 1.77e-10 (s1_CLK fall, point 9) | 1.99e-11 (s3_CLK rise, point 9) | delivered |
| dlclkp2_fan8_500um | q18 chosen | 1.35e-09 (5.37e-08 ps, s1_CLK rise, point 4) | 3.8e-09 (1.53e-07 ps, s1_CLK rise, point 1) | 6.74e-09 (s1_CLK rise, point 4) | 8.65e-08 (s1_CLK rise, point 6) | 1.28e-07 (s2_CLK rise, point 1) | delivered |
| dlclkp2_fan8_500um | q53 stress | 6.45e-11 (3.09e-09 ps, s1_CLK fall, point 3) | 6.11e-11 (2.47e-09 ps, s8_GATE rise, point 1) | 3.22e-10 (s1_CLK fall, point 3) | 3.85e-09 (s1_CLK fall, point 9) | 2.45e-10 (s8_GATE rise, point 9) | delivered |
| sdlclkp4_fan6_700um | q14 chosen | 5.61e-09 (2.54e-07 ps, s1_CLK rise, point 3) | 7.74e-08 (1.77e-06 ps, s1_CLK rise, point 4) | 2.8e-08 (s1_CLK rise, point 3) | 1.05e-06 (s1_CLK rise, point 3) | 1.3e-06 (s1_CLK rise, point 3) | delivered |
| sdlclkp4_fan6_700um | q42 stress | 8.07e-12 (2.26e-10 ps, s1_CLK fall, point 3) | 7.37e-12 (2.51e-10 ps, s5_CLK rise, point 2) | 4.03e-11 (s1_CLK fall, point 3) | 2.76e-10 (s1_CLK fall, point 9) | 2.32e-11 (s6_CLK fall, point 9) | delivered |
| sdlclkp4_fan8_800um | q18 chosen | 5.79e-08 (1.64e-06 ps, s2_CLK rise, point 1) | 9.92e-08 (2.72e-06 ps, s2_CLK rise, point 1) | 2.89e-07 (s2_CLK rise, point 1) | 3.19e-06 (s1_CLK rise, point 1) | 4.54e-06 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan8_800um | q54 stress | 8.74e-11 (2.65e-09 ps, s1_CLK fall, point 3) | 1.12e-09 (3.64e-08 ps, s8_CLK fall, point 3) | 4.37e-10 (s1_CLK fall, point 3) | 3.57e-09 (s1_CLK fall, point 9) | 1.29e-09 (s7_CLK rise, point 6) | delivered |
| dlclkp2_fan6_1000um | q14 chosen | 3.17e-07 (9.6e-06 ps, s1_CLK fall, point 4) | 3.05e-07 (7.3e-06 ps, s5_CLK fall, point 1) | 1.59e-06 (s1_CLK fall, point 4) | 2.91e-05 (s1_CLK fall, point 1) | 3.72e-05 (s1_CLK fall, point 1) | delivered |
| dlclkp2_fan6_1000um | q42 stress | 2.88e-11 (1.27e-09 ps, s1_CLK fall, point 3) | 2.57e-11 (1.9e-09 ps, s6_CLK rise, point 2) | 1.44e-10 (s1_CLK fall, point 3) | 1.49e-09 (s1_CLK fall, point 9) | 1.95e-10 (s6_CLK rise, point 3) | delivered |
| dlclkp2_fan2_1500um | q5 chosen | 1.73e-05 (0.000615 ps, s2_CLK fall, point 1) | 6.6e-05 (0.00213 ps, s1_CLK fall, point 7) | 8.67e-05 (s2_CLK fall, point 1) | 0.000445 (s1_CLK fall, point 7) | 0.000435 (s2_CLK fall, point 1) | delivered |
| dlclkp2_fan2_1500um | q9 multipoint | 3.23e-08 (1.15e-06 ps, s2_CLK fall, point 1) | 1.59e-07 (1.04e-05 ps, s2_CLK rise, point 1) | 1.62e-07 (s2_CLK fall, point 1) | 2.6e-05 (s1_CLK fall, point 5) | 2.6e-05 (s2_CLK fall, point 1) | delivered |
| dlclkp2_fan2_1500um | q13 stress | 7.05e-09 (4.27e-07 ps, s2_CLK rise, point 4) | 3.48e-08 (1.09e-06 ps, s2_CLK fall, point 4) | 3.53e-08 (s2_CLK rise, point 4) | 2.25e-06 (s1_CLK fall, point 1) | 2.4e-06 (s2_CLK fall, point 1) | delivered |
| sdlclkp4_fan4_2000um | q10 chosen | 1.2e-06 (5.24e-05 ps, s3_GATE rise, point 1) | 2.33e-06 (6.01e-05 ps, s2_CLK fall, point 7) | 5.99e-06 (s3_GATE rise, point 1) | 0.000122 (s1_CLK rise, point 2) | 0.000142 (s3_GATE rise, point 1) | delivered |
| sdlclkp4_fan4_2000um | q30 stress | 5.83e-10 (2.55e-08 ps, s3_GATE rise, point 1) | 2.53e-09 (1.17e-07 ps, s3_GATE rise, point 1) | 2.92e-09 (s3_GATE rise, point 1) | 9.5e-08 (s1_CLK rise, point 6) | 1.01e-07 (s2_CLK rise, point 6) | delivered |
| sdlclkp4_fan2_2800um | q5 chosen | 0.00045 (0.019 ps, s2_CLK fall, point 1) | 0.0022 (0.0918 ps, s1_CLK fall, point 7) | 0.00225 (s2_CLK fall, point 1) | 0.0776 (s1_CLK fall, point 6) | 0.0926 (s2_CLK fall, point 1) | delivered |
| sdlclkp4_fan2_2800um | q7 chosen at tt_025C_1v80 | 1.28e-06 (8.68e-05 ps, s1_CLK rise, point 5) | 6.55e-07 (2.96e-05 ps, s1_CLK fall, point 2) | 6.39e-06 (s1_CLK rise, point 5) | 0.000153 (s1_CLK fall, point 6) | 0.000134 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan2_2800um | q13 stress | 6.03e-08 (3.72e-06 ps, s2_CLK rise, point 1) | 1.52e-07 (6.26e-06 ps, s2_CLK fall, point 1) | 3.02e-07 (s2_CLK rise, point 1) | 4.97e-05 (s1_CLK rise, point 1) | 4.61e-05 (s1_CLK rise, point 1) | delivered |
| sdlclkp4_fan6_3000um | q14 chosen | 6.28e-07 (3.06e-05 ps, s1_CLK rise, point 4) | 1.16e-06 (4.72e-05 ps, s2_CLK fall, point 1) | 3.14e-06 (s1_CLK rise, point 4) | 0.00037 (s1_CLK fall, point 3) | 0.000371 (s5_CLK fall, point 3) | delivered |
| sdlclkp4_fan6_3000um | q42 stress | 3.15e-09 (1.68e-07 ps, s2_CLK rise, point 1) | 3.06e-09 (2.27e-07 ps, s4_GATE rise, point 4) | 1.57e-08 (s2_CLK rise, point 1) | 3.01e-07 (s1_CLK rise, point 3) | 3.12e-07 (s2_CLK rise, point 3) | delivered |

No model missed its playback bound.

### Playback at ff_n40C_1v95

| Net | Model | Worst delay error of bound (error, where) | Worst slew error of bound (error, where) | Worst delay error (%) | Worst driver part (ps) | Worst wire part (ps) | State |
|---|---|---|---|---|---|---|---|
| dlclkp2_fan4_60um | q10 chosen | 9.36e-12 (1.27e-10 ps, s2_CLK fall, point 3) | 2.26e-11 (9.51e-11 ps, s2_CLK fall, point 7) | 4.68e-11 (s2_CLK fall, point 3) | 1.6e-10 (s1_CLK fall, point 9) | 9.93e-12 (s2_CLK rise, point 7) | delivered |
| dlclkp2_fan4_60um | q30 stress | 5.89e-12 (5.79e-11 ps, s2_CLK fall, point 2) | 5.76e-12 (1.87e-10 ps, s2_CLK rise, point 9) | 2.95e-11 (s2_CLK fall, point 2) | 6.12e-11 (s1_CLK fall, point 3) | 3.31e-12 (s3_GATE rise, point 3) | delivered |
| sdlclkp4_fan2_1200um | q5 chosen | 0.000107 (0.0012 ps, s2_CLK fall, point 1) | 0.000267 (0.00154 ps, s1_CLK fall, point 4) | 0.000533 (s2_CLK fall, point 1) | 0.00143 (s1_CLK fall, point 3) | 0.00206 (s2_CLK fall, point 1) | delivered |
| sdlclkp4_fan2_1200um | q13 stress | 7.73e-10 (1.09e-08 ps, s1_CLK rise, point 1) | 9.48e-10 (6.71e-09 ps, s2_CLK fall, point 2) | 3.87e-09 (s1_CLK rise, point 1) | 1.51e-08 (s1_CLK rise, point 6) | 1.46e-08 (s1_CLK rise, point 3) | delivered |
| dlclkp2_fan2_20um | q6 chosen | 1.6e-09 (2.45e-08 ps, s1_GATE rise, point 3) | 1.66e-09 (2.71e-08 ps, s1_GATE rise, point 3) | 8e-09 (s1_GATE rise, point 3) | 2.45e-08 (s1_GATE rise, point 3) | 9.43e-11 (s2_CLK rise, point 3) | delivered |
| dlclkp2_fan2_20um | q11 stress | 4.53e-09 (6.92e-08 ps, s1_GATE rise, point 3) | 4.79e-09 (7.84e-08 ps, s1_GATE rise, point 3) | 2.26e-08 (s1_GATE rise, point 3) | 6.94e-08 (s1_GATE rise, point 3) | 3.11e-10 (s2_CLK rise, point 3) | delivered |
| sdlclkp4_fan2_30um | q6 chosen | 5.47e-11 (4.93e-10 ps, s2_CLK fall, point 3) | 1.56e-10 (6.18e-10 ps, s2_CLK fall, point 8) | 2.74e-10 (s2_CLK fall, point 3) | 9.43e-10 (s1_CLK fall, point 9) | 1.32e-11 (s2_CLK rise, point 6) | delivered |
| sdlclkp4_fan2_30um | q16 stress | 5.13e-11 (4.62e-10 ps, s2_CLK fall, point 3) | 1.47e-10 (5.82e-10 ps, s2_CLK fall, point 8) | 2.57e-10 (s2_CLK fall, point 3) | 8.89e-10 (s1_CLK fall, point 9) | 1.16e-11 (s2_CLK rise, point 6) | delivered |
| dlclkp2_fan6_150um | q14 chosen | 6.32e-12 (2.42e-10 ps, s2_CLK rise, point 3) | 1.11e-11 (2.96e-10 ps, s1_CLK rise, point 2) | 3.16e-11 (s2_CLK rise, point 3) | 3.14e-10 (s1_CLK rise, point 3) | 5.56e-10 (s2_CLK rise, point 3) | delivered |
| dlclkp2_fan6_150um | q35 stress | 1.79e-11 (3.09e-10 ps, s1_CLK fall, point 3) | 2.15e-11 (2.71e-10 ps, s6_CLK rise, point 1) | 8.95e-11 (s1_CLK fall, point 3) | 3.11e-10 (s1_CLK fall, point 9) | 1.99e-11 (s3_GATE rise, point 9) | delivered |
| sdlclkp4_fan8_240um | q18 chosen | 4.19e-11 (6.24e-10 ps, s2_CLK fall, point 3) | 8.67e-11 (8.07e-10 ps, s2_CLK rise, point 7) | 2.09e-10 (s2_CLK fall, point 3) | 8.35e-10 (s1_CLK fall, point 9) | 1.77e-10 (s2_CLK rise, point 6) | delivered |
| sdlclkp4_fan8_240um | q53 stress | 3.42e-11 (5e-10 ps, s1_CLK fall, point 3) | 5.99e-11 (2.96e-10 ps, s3_CLK fall, point 7) | 1.71e-10 (s1_CLK fall, point 3) | 6.96e-10 (s1_CLK fall, point 9) | 6.62e-11 (s8_CLK rise, point 6) | delivered |
| dlclkp2_loop_fan4_300um | q10 chosen | 1.1e-08 (2.11e-07 ps, s1_CLK rise, point 2) | 1.32e-08 (1.69e-07 ps, s4_CLK rise, point 1) | 5.48e-08 (s1_CLK rise, point 2) | 1.25e-06 (s1_CLK rise, point 3) | 1.56e-06 (s1_CLK rise, point 3) | delivered |
| dlclkp2_loop_fan4_300um | q30 stress | 2.86e-11 (4.18e-10 ps, s1_CLK fall, point 3) | 3.99e-11 (5.12e-10 ps, s3_GATE rise, point 4) | 1.43e-10 (s1_CLK fall, point 3) | 5.08e-10 (s1_CLK fall, point 9) | 2.48e-11 (s3_GATE rise, point 9) | delivered |
| dlclkp2_fan4_400um | q10 chosen | 1.59e-08 (2.11e-07 ps, s1_CLK rise, point 1) | 3.39e-08 (1.32e-06 ps, s2_CLK rise, point 3) | 7.97e-08 (s1_CLK rise, point 1) | 7.82e-06 (s1_CLK rise, point 3) | 8.31e-06 (s2_CLK rise, point 3) | delivered |
| dlclkp2_fan4_400um | q30 stress | 3.33e-11 (4.88e-10 ps, s1_CLK fall, point 3) | 4.44e-11 (6.25e-10 ps, s4_GATE rise, point 7) | 1.67e-10 (s1_CLK fall, point 3) | 6.07e-10 (s1_CLK fall, point 9) | 5.13e-11 (s4_GATE rise, point 3) | delivered |
| dlclkp2_fan8_500um | q18 chosen | 1.15e-09 (2.13e-08 ps, s2_CLK rise, point 1) | 1e-08 (2.22e-07 ps, s1_CLK rise, point 1) | 5.74e-09 (s2_CLK rise, point 1) | 3.26e-07 (s1_CLK rise, point 3) | 3.52e-07 (s1_CLK rise, point 3) | delivered |
| dlclkp2_fan8_500um | q53 stress | 7.25e-12 (1.95e-10 ps, s8_GATE fall, point 6) | 1.23e-11 (2.73e-10 ps, s8_GATE rise, point 7) | 3.63e-11 (s8_GATE fall, point 6) | 2.43e-10 (s1_CLK fall, point 9) | 1.29e-10 (s8_GATE rise, point 6) | delivered |
| sdlclkp4_fan6_700um | q14 chosen | 3.84e-09 (3.73e-08 ps, s2_CLK fall, point 1) | 1.08e-08 (4.83e-08 ps, s1_CLK fall, point 4) | 1.92e-08 (s2_CLK fall, point 1) | 2.51e-08 (s1_CLK rise, point 3) | 4.25e-08 (s2_CLK fall, point 1) | delivered |
| sdlclkp4_fan6_700um | q42 stress | 1.47e-11 (2.02e-10 ps, s1_CLK fall, point 3) | 1.84e-11 (2.18e-10 ps, s5_CLK rise, point 4) | 7.33e-11 (s1_CLK fall, point 3) | 2.33e-10 (s1_CLK fall, point 9) | 3.97e-11 (s6_CLK rise, point 9) | delivered |
| sdlclkp4_fan8_800um | q18 chosen | 6.37e-09 (6.22e-08 ps, s1_CLK fall, point 1) | 2.08e-08 (1.71e-07 ps, s1_CLK fall, point 2) | 3.19e-08 (s1_CLK fall, point 1) | 5.27e-07 (s1_CLK rise, point 9) | 5.5e-07 (s4_GATE rise, point 9) | delivered |
| sdlclkp4_fan8_800um | q54 stress | 3.58e-11 (1.25e-09 ps, s7_CLK rise, point 6) | 6.54e-11 (2.66e-09 ps, s7_CLK rise, point 6) | 1.79e-10 (s7_CLK rise, point 6) | 5.1e-10 (s1_CLK fall, point 9) | 8.74e-10 (s7_CLK rise, point 6) | delivered |
| dlclkp2_fan6_1000um | q14 chosen | 8.36e-07 (1.86e-05 ps, s3_CLK rise, point 1) | 1.03e-06 (2.76e-05 ps, s1_CLK rise, point 1) | 4.18e-06 (s3_CLK rise, point 1) | 9.16e-05 (s1_CLK rise, point 3) | 9.66e-05 (s1_CLK rise, point 2) | delivered |
| dlclkp2_fan6_1000um | q42 stress | 3.96e-11 (7.49e-10 ps, s1_CLK fall, point 3) | 3.97e-11 (1.06e-09 ps, s4_GATE rise, point 4) | 1.98e-10 (s1_CLK fall, point 3) | 7.78e-10 (s1_CLK fall, point 9) | 1.49e-10 (s4_GATE rise, point 3) | delivered |
| dlclkp2_fan2_1500um | q5 chosen | 4.24e-05 (0.000614 ps, s1_CLK fall, point 1) | 0.000174 (0.00198 ps, s2_CLK fall, point 7) | 0.000212 (s1_CLK fall, point 1) | 0.00181 (s1_CLK rise, point 2) | 0.00154 (s2_CLK rise, point 1) | delivered |
| dlclkp2_fan2_1500um | q9 multipoint | 1.09e-06 (2.85e-05 ps, s2_CLK rise, point 1) | 2.65e-06 (8.15e-05 ps, s1_CLK rise, point 1) | 5.46e-06 (s2_CLK rise, point 1) | 0.000497 (s1_CLK rise, point 1) | 0.000469 (s1_CLK rise, point 1) | delivered |
| dlclkp2_fan2_1500um | q13 stress | 3.94e-08 (1.03e-06 ps, s2_CLK rise, point 1) | 3.08e-07 (9.46e-06 ps, s2_CLK rise, point 1) | 1.97e-07 (s2_CLK rise, point 1) | 2.18e-06 (s1_CLK rise, point 3) | 1.7e-06 (s1_CLK rise, point 3) | delivered |
| sdlclkp4_fan4_2000um | q10 chosen | 1.28e-05 (0.000168 ps, s2_CLK fall, point 1) | 1.11e-05 (0.000116 ps, s4_CLK fall, point 1) | 6.38e-05 (s2_CLK fall, point 1) | 0.000577 (s1_CLK fall, point 3) | 0.000587 (s2_CLK fall, point 3) | delivered |
| sdlclkp4_fan4_2000um | q30 stress | 6.33e-11 (1.06e-09 ps, s2_CLK fall, point 3) | 1.07e-10 (4.05e-09 ps, s3_GATE rise, point 3) | 3.16e-10 (s2_CLK fall, point 3) | 6.93e-10 (s1_CLK rise, point 7) | 7.78e-10 (s4_CLK fall, point 6) | delivered |
| sdlclkp4_fan2_2800um | q5 chosen | 0.000789 (0.0154 ps, s2_CLK fall, point 1) | 0.00632 (0.111 ps, s1_CLK fall, point 7) | 0.00394 (s2_CLK fall, point 1) | 0.0611 (s1_CLK fall, point 6) | 0.0684 (s2_CLK fall, point 4) | delivered |
| sdlclkp4_fan2_2800um | q7 chosen at tt_025C_1v80 | 5.61e-06 (0.000159 ps, s2_CLK rise, point 1) | 3.2e-05 (0.000552 ps, s2_CLK fall, point 1) | 2.8e-05 (s2_CLK rise, point 1) | 0.000438 (s1_CLK fall, point 2) | 0.000546 (s1_CLK fall, point 2) | delivered |
| sdlclkp4_fan2_2800um | q13 stress | 8.53e-07 (1.81e-05 ps, s2_CLK fall, point 2) | 1.97e-06 (3.4e-05 ps, s2_CLK fall, point 1) | 4.26e-06 (s2_CLK fall, point 2) | 1.57e-05 (s1_CLK rise, point 1) | 1.99e-05 (s2_CLK fall, point 2) | delivered |
| sdlclkp4_fan6_3000um | q14 chosen | 5.81e-06 (7.1e-05 ps, s1_CLK fall, point 2) | 2.48e-05 (0.000472 ps, s3_CLK fall, point 1) | 2.9e-05 (s1_CLK fall, point 2) | 0.000607 (s1_CLK fall, point 3) | 0.000613 (s6_CLK fall, point 3) | delivered |
| sdlclkp4_fan6_3000um | q42 stress | 1.93e-10 (4.1e-09 ps, s1_CLK rise, point 1) | 4.8e-10 (2.95e-08 ps, s5_CLK rise, point 3) | 9.65e-10 (s1_CLK rise, point 1) | 4.42e-09 (s1_CLK rise, point 1) | 3.83e-09 (s4_GATE rise, point 7) | delivered |

No model missed its playback bound.

### Delay error histograms

Each sample is one sink's absolute delay error against the full net at one edge and point. A bin holds the
errors from its lower edge up to, not including, its upper edge, and each bar is scaled to the largest count
of its column, 10 # at most. The bound's 2 ps floor falls in the 2 to 5 ps bin. The deck measures each error
as the shift between the model's crossing and the full net's, which ngspice keeps to seven significant digits
of the shift itself rather than of the delay. Two copies of one circuit cross within 1e-21 s of each other
(the full net played against itself with the kit cells), which is the lowest edge.

By order, every net and corner with that order together, 8208 samples in all:

| Delay error (ps) | q5, 324 samples | q6, 216 samples | q7, 108 samples | q9, 108 samples | q10, 864 samples | q11, 108 samples |
|---|---|---|---|---|---|---|
| below 1e-09 | 0 | 188 ########## | 0 | 1 # | 200 ######### | 60 ########## |
| 1e-09 to 1e-08 | 0 | 26 ## | 0 | 5 ## | 248 ########## | 42 ####### |
| 1e-08 to 1e-07 | 0 | 2 # | 0 | 15 #### | 158 ####### | 6 # |
| 1e-07 to 1e-06 | 0 | 0 | 5 # | 47 ########## | 69 ### | 0 |
| 1e-06 to 1e-05 | 0 | 0 | 29 ###### | 38 ######### | 125 ###### | 0 |
| 1e-05 to 0.0001 | 16 ## | 0 | 52 ########## | 2 # | 61 ### | 0 |
| 0.0001 to 0.001 | 156 ########## | 0 | 22 ##### | 0 | 3 # | 0 |
| 0.001 to 0.002 | 22 ## | 0 | 0 | 0 | 0 | 0 |
| 0.002 to 0.005 | 50 #### | 0 | 0 | 0 | 0 | 0 |
| 0.005 to 0.01 | 52 #### | 0 | 0 | 0 | 0 | 0 |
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

Print resolution: seven significant digits of each error.

| Delay error (ps) | q13, 324 samples | q14, 1296 samples | q16, 108 samples | q18, 1296 samples | q30, 864 samples | q35, 324 samples |
|---|---|---|---|---|---|---|
| below 1e-09 | 31 #### | 396 ########## | 102 ########## | 686 ########## | 719 ########## | 300 ########## |
| 1e-09 to 1e-08 | 69 ####### | 222 ###### | 6 # | 436 ####### | 134 ## | 24 # |
| 1e-08 to 1e-07 | 100 ########## | 188 ##### | 0 | 138 ### | 11 # | 0 |
| 1e-07 to 1e-06 | 88 ######### | 201 ###### | 0 | 34 # | 0 | 0 |
| 1e-06 to 1e-05 | 32 #### | 182 ##### | 0 | 2 # | 0 | 0 |
| 1e-05 to 0.0001 | 4 # | 104 ### | 0 | 0 | 0 | 0 |
| 0.0001 to 0.001 | 0 | 3 # | 0 | 0 | 0 | 0 |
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

Print resolution: seven significant digits of each error.

| Delay error (ps) | q42, 972 samples | q53, 864 samples | q54, 432 samples |
|---|---|---|---|
| below 1e-09 | 749 ########## | 705 ########## | 308 ########## |
| 1e-09 to 1e-08 | 196 ### | 159 ### | 124 ##### |
| 1e-08 to 1e-07 | 25 # | 0 | 0 |
| 1e-07 to 1e-06 | 2 # | 0 | 0 |
| 1e-06 to 1e-05 | 0 | 0 | 0 |
| 1e-05 to 0.0001 | 0 | 0 | 0 |
| 0.0001 to 0.001 | 0 | 0 | 0 |
| 0.001 to 0.002 | 0 | 0 | 0 |
| 0.002 to 0.005 | 0 | 0 | 0 |
| 0.005 to 0.01 | 0 | 0 | 0 |
| 0.01 to 0.02 | 0 | 0 | 0 |
| 0.02 to 0.05 | 0 | 0 | 0 |
| 0.05 to 0.1 | 0 | 0 | 0 |
| 0.1 to 0.2 | 0 | 0 | 0 |
| 0.2 to 0.5 | 0 | 0 | 0 |
| 0.5 to 1 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 |
| 10 and over | 0 | 0 | 0 |

Print resolution: seven significant digits of each error.

By net and corner, every model of the net at that corner together:

tt_025C_1v80:

| Delay error (ps) | dlclkp2_fan4_60um, 144 samples | sdlclkp4_fan2_1200um, 72 samples | dlclkp2_fan2_20um, 72 samples | sdlclkp4_fan2_30um, 72 samples | dlclkp2_fan6_150um, 216 samples | sdlclkp4_fan8_240um, 288 samples |
|---|---|---|---|---|---|---|
| below 1e-09 | 112 ########## | 3 ## | 64 ########## | 72 ########## | 216 ########## | 288 ########## |
| 1e-09 to 1e-08 | 32 ### | 15 ###### | 8 ## | 0 | 0 | 0 |
| 1e-08 to 1e-07 | 0 | 18 ####### | 0 | 0 | 0 | 0 |
| 1e-07 to 1e-06 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1e-06 to 1e-05 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1e-05 to 0.0001 | 0 | 4 ## | 0 | 0 | 0 | 0 |
| 0.0001 to 0.001 | 0 | 26 ########## | 0 | 0 | 0 | 0 |
| 0.001 to 0.002 | 0 | 6 ### | 0 | 0 | 0 | 0 |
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

Print resolution: seven significant digits of each error.

| Delay error (ps) | dlclkp2_loop_fan4_300um, 144 samples | dlclkp2_fan4_400um, 144 samples | dlclkp2_fan8_500um, 288 samples | sdlclkp4_fan6_700um, 216 samples | sdlclkp4_fan8_800um, 288 samples | dlclkp2_fan6_1000um, 216 samples |
|---|---|---|---|---|---|---|
| below 1e-09 | 81 ########## | 76 ########## | 220 ########## | 134 ########## | 138 ########## | 99 ########## |
| 1e-09 to 1e-08 | 28 #### | 19 ### | 57 ### | 52 #### | 91 ####### | 26 ### |
| 1e-08 to 1e-07 | 32 #### | 42 ###### | 11 # | 28 ### | 42 #### | 32 #### |
| 1e-07 to 1e-06 | 3 # | 7 # | 0 | 2 # | 17 ## | 45 ##### |
| 1e-06 to 1e-05 | 0 | 0 | 0 | 0 | 0 | 14 ## |
| 1e-05 to 0.0001 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.0001 to 0.001 | 0 | 0 | 0 | 0 | 0 | 0 |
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

Print resolution: seven significant digits of each error.

| Delay error (ps) | dlclkp2_fan2_1500um, 108 samples | sdlclkp4_fan4_2000um, 144 samples | sdlclkp4_fan2_2800um, 108 samples | sdlclkp4_fan6_3000um, 216 samples |
|---|---|---|---|---|
| below 1e-09 | 3 # | 67 ########## | 0 | 77 ########## |
| 1e-09 to 1e-08 | 11 #### | 5 # | 0 | 28 #### |
| 1e-08 to 1e-07 | 8 ### | 0 | 12 ###### | 6 # |
| 1e-07 to 1e-06 | 28 ######## | 5 # | 10 ##### | 16 ### |
| 1e-06 to 1e-05 | 22 ####### | 38 ###### | 22 ########## | 36 ##### |
| 1e-05 to 0.0001 | 0 | 27 ##### | 18 ######### | 50 ####### |
| 0.0001 to 0.001 | 36 ########## | 2 # | 14 ####### | 3 # |
| 0.001 to 0.002 | 0 | 0 | 8 #### | 0 |
| 0.002 to 0.005 | 0 | 0 | 12 ###### | 0 |
| 0.005 to 0.01 | 0 | 0 | 4 ## | 0 |
| 0.01 to 0.02 | 0 | 0 | 6 ### | 0 |
| 0.02 to 0.05 | 0 | 0 | 2 # | 0 |
| 0.05 to 0.1 | 0 | 0 | 0 | 0 |
| 0.1 to 0.2 | 0 | 0 | 0 | 0 |
| 0.2 to 0.5 | 0 | 0 | 0 | 0 |
| 0.5 to 1 | 0 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 |
| 10 and over | 0 | 0 | 0 | 0 |

Print resolution: seven significant digits of each error.

ss_100C_1v60:

| Delay error (ps) | dlclkp2_fan4_60um, 144 samples | sdlclkp4_fan2_1200um, 72 samples | dlclkp2_fan2_20um, 72 samples | sdlclkp4_fan2_30um, 72 samples | dlclkp2_fan6_150um, 216 samples | sdlclkp4_fan8_240um, 288 samples |
|---|---|---|---|---|---|---|
| below 1e-09 | 16 ## | 2 # | 34 ######### | 60 ########## | 157 ########## | 189 ########## |
| 1e-09 to 1e-08 | 128 ########## | 6 ### | 38 ########## | 12 ## | 59 #### | 99 ###### |
| 1e-08 to 1e-07 | 0 | 14 ####### | 0 | 0 | 0 | 0 |
| 1e-07 to 1e-06 | 0 | 14 ####### | 0 | 0 | 0 | 0 |
| 1e-06 to 1e-05 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1e-05 to 0.0001 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.0001 to 0.001 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.001 to 0.002 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.002 to 0.005 | 0 | 16 ######## | 0 | 0 | 0 | 0 |
| 0.005 to 0.01 | 0 | 20 ########## | 0 | 0 | 0 | 0 |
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

Print resolution: seven significant digits of each error.

| Delay error (ps) | dlclkp2_loop_fan4_300um, 144 samples | dlclkp2_fan4_400um, 144 samples | dlclkp2_fan8_500um, 288 samples | sdlclkp4_fan6_700um, 216 samples | sdlclkp4_fan8_800um, 288 samples | dlclkp2_fan6_1000um, 216 samples |
|---|---|---|---|---|---|---|
| below 1e-09 | 79 ########## | 74 ########## | 54 ### | 126 ########## | 59 #### | 84 ########## |
| 1e-09 to 1e-08 | 34 ##### | 22 ### | 226 ########## | 49 #### | 158 ########## | 33 #### |
| 1e-08 to 1e-07 | 24 #### | 29 #### | 8 # | 37 ### | 52 #### | 41 ##### |
| 1e-07 to 1e-06 | 7 # | 19 ### | 0 | 4 # | 17 ## | 48 ###### |
| 1e-06 to 1e-05 | 0 | 0 | 0 | 0 | 2 # | 10 ## |
| 1e-05 to 0.0001 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.0001 to 0.001 | 0 | 0 | 0 | 0 | 0 | 0 |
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

Print resolution: seven significant digits of each error.

| Delay error (ps) | dlclkp2_fan2_1500um, 108 samples | sdlclkp4_fan4_2000um, 144 samples | sdlclkp4_fan2_2800um, 108 samples | sdlclkp4_fan6_3000um, 216 samples |
|---|---|---|---|---|
| below 1e-09 | 0 | 23 ###### | 2 # | 30 ##### |
| 1e-09 to 1e-08 | 12 #### | 38 ######### | 4 ## | 54 ######### |
| 1e-08 to 1e-07 | 26 ######### | 13 ### | 18 ######## | 25 ##### |
| 1e-07 to 1e-06 | 30 ########## | 12 ### | 10 ##### | 32 ###### |
| 1e-06 to 1e-05 | 4 ## | 44 ########## | 14 ###### | 60 ########## |
| 1e-05 to 0.0001 | 10 #### | 14 #### | 24 ########## | 15 ### |
| 0.0001 to 0.001 | 26 ######### | 0 | 0 | 0 |
| 0.001 to 0.002 | 0 | 0 | 2 # | 0 |
| 0.002 to 0.005 | 0 | 0 | 16 ####### | 0 |
| 0.005 to 0.01 | 0 | 0 | 6 ### | 0 |
| 0.01 to 0.02 | 0 | 0 | 10 ##### | 0 |
| 0.02 to 0.05 | 0 | 0 | 2 # | 0 |
| 0.05 to 0.1 | 0 | 0 | 0 | 0 |
| 0.1 to 0.2 | 0 | 0 | 0 | 0 |
| 0.2 to 0.5 | 0 | 0 | 0 | 0 |
| 0.5 to 1 | 0 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 |
| 10 and over | 0 | 0 | 0 | 0 |

Print resolution: seven significant digits of each error.

ff_n40C_1v95:

| Delay error (ps) | dlclkp2_fan4_60um, 144 samples | sdlclkp4_fan2_1200um, 72 samples | dlclkp2_fan2_20um, 72 samples | sdlclkp4_fan2_30um, 72 samples | dlclkp2_fan6_150um, 216 samples | sdlclkp4_fan8_240um, 288 samples |
|---|---|---|---|---|---|---|
| below 1e-09 | 144 ########## | 18 ####### | 48 ########## | 72 ########## | 216 ########## | 288 ########## |
| 1e-09 to 1e-08 | 0 | 16 ###### | 16 #### | 0 | 0 | 0 |
| 1e-08 to 1e-07 | 0 | 2 # | 8 ## | 0 | 0 | 0 |
| 1e-07 to 1e-06 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1e-06 to 1e-05 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1e-05 to 0.0001 | 0 | 2 # | 0 | 0 | 0 | 0 |
| 0.0001 to 0.001 | 0 | 28 ########## | 0 | 0 | 0 | 0 |
| 0.001 to 0.002 | 0 | 6 ### | 0 | 0 | 0 | 0 |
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

Print resolution: seven significant digits of each error.

| Delay error (ps) | dlclkp2_loop_fan4_300um, 144 samples | dlclkp2_fan4_400um, 144 samples | dlclkp2_fan8_500um, 288 samples | sdlclkp4_fan6_700um, 216 samples | sdlclkp4_fan8_800um, 288 samples | dlclkp2_fan6_1000um, 216 samples |
|---|---|---|---|---|---|---|
| below 1e-09 | 99 ########## | 87 ########## | 258 ########## | 163 ########## | 205 ########## | 112 ########## |
| 1e-09 to 1e-08 | 26 ### | 39 ##### | 27 ## | 45 ### | 61 ### | 19 ## |
| 1e-08 to 1e-07 | 17 ## | 12 ## | 3 # | 8 # | 22 ## | 36 #### |
| 1e-07 to 1e-06 | 2 # | 6 # | 0 | 0 | 0 | 37 #### |
| 1e-06 to 1e-05 | 0 | 0 | 0 | 0 | 0 | 10 # |
| 1e-05 to 0.0001 | 0 | 0 | 0 | 0 | 0 | 2 # |
| 0.0001 to 0.001 | 0 | 0 | 0 | 0 | 0 | 0 |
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

Print resolution: seven significant digits of each error.

| Delay error (ps) | dlclkp2_fan2_1500um, 108 samples | sdlclkp4_fan4_2000um, 144 samples | sdlclkp4_fan2_2800um, 108 samples | sdlclkp4_fan6_3000um, 216 samples |
|---|---|---|---|---|
| below 1e-09 | 4 ## | 61 ########## | 0 | 31 ##### |
| 1e-09 to 1e-08 | 10 ### | 11 ## | 0 | 77 ########## |
| 1e-08 to 1e-07 | 15 ##### | 0 | 2 # | 0 |
| 1e-07 to 1e-06 | 27 ######## | 8 ## | 21 ########## | 19 ### |
| 1e-06 to 1e-05 | 14 #### | 43 ######## | 23 ########## | 52 ####### |
| 1e-05 to 0.0001 | 2 # | 20 #### | 14 ####### | 37 ##### |
| 0.0001 to 0.001 | 36 ########## | 1 # | 12 ###### | 0 |
| 0.001 to 0.002 | 0 | 0 | 0 | 0 |
| 0.002 to 0.005 | 0 | 0 | 6 ### | 0 |
| 0.005 to 0.01 | 0 | 0 | 22 ########## | 0 |
| 0.01 to 0.02 | 0 | 0 | 6 ### | 0 |
| 0.02 to 0.05 | 0 | 0 | 2 # | 0 |
| 0.05 to 0.1 | 0 | 0 | 0 | 0 |
| 0.1 to 0.2 | 0 | 0 | 0 | 0 |
| 0.2 to 0.5 | 0 | 0 | 0 | 0 |
| 0.5 to 1 | 0 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 |
| 10 and over | 0 | 0 | 0 | 0 |

Print resolution: seven significant digits of each error.
