# Scaling of the linear analysis

Synthetic nets of 100, 1,000, 10,000 and 100,000 nodes are built in two shapes from seed 2024, each with a driver pin and 4 sinks. A tree grows one node at a time, joined to the node before it with probability 0.9 and otherwise to a random earlier node, and its sinks are leaves drawn at random. A ladder is one chain with its sinks at even taps, the last at the far end. Segment resistors are drawn uniformly from 2 to 40 Ohm, and every node has a grounded capacitance drawn uniformly from 0.05 to 1 fF. Each net is written in the fixture format under `build/scaling/` and timed through netlist read and check (load), the descriptor stamp with open sinks (stamp), the moments with the Elmore delays (moments) and the dense generalised eigenproblem (poles), each run 3 times with the least time kept.

ngspice runs one transient per net with one thread and KLU. The driver pin is driven by a ramp of 10 steps, the stop time is 5 times the net's largest Elmore delay and the step limit is 1/1,000 of the stop time, and every run accepted 1,011 timepoints. The wall-clock time covers the whole ngspice process, netlist parsing included, and the analysis time is the transient analysis time that ngspice's rusage prints.

Poles are run up to 2,000 states, because the dense eigenproblem holds two full matrices and its work grows with the cube of the state count. They were not run on the nets of 10,000 and 100,000 nodes. Every other stage ran on every net.

The figures were made by `.venv/bin/python bench/scaling.py` at commit 0cc3c05 on 2026-12-19, on a machine with 8 cores and a load average of 0.28 at the start, with ngspice-45.

| Net | Nodes | Load | Stamp | Moments | Poles | ngspice wall clock | ngspice analysis | Nodred over ngspice |
|---|---|---|---|---|---|---|---|---|
| tree_100 | 100 | 20.7 | 35.6 | 5.96 | 32.6 | 402 | 283 | 0.155 |
| tree_1000 | 1,000 | 21.3 | 21.2 | 1.76 | 372 | 276 | 248 | 0.16 |
| tree_10000 | 10,000 | 24.8 | 16.6 | 0.961 | not run | 545 | 530 | 0.0776 |
| tree_100000 | 100,000 | 27.6 | 21.8 | 0.841 | not run | 628 | 611 | 0.0799 |
| ladder_100 | 100 | 16.5 | 29.8 | 5.04 | 25.2 | 288 | 211 | 0.178 |
| ladder_1000 | 1,000 | 12.4 | 16.4 | 1.16 | 335 | 291 | 263 | 0.103 |
| ladder_10000 | 10,000 | 25.9 | 12.8 | 0.489 | not run | 357 | 343 | 0.11 |
| ladder_100000 | 100,000 | 24.2 | 19.8 | 0.536 | not run | 475 | 458 | 0.0937 |

Times are in microseconds per node. The last column is the time of load, stamp and moments over the ngspice wall-clock time.
