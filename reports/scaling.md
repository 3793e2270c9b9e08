# Scaling of the linear analysis

Synthetic nets of 100, 1,000, 10,000 and 100,000 nodes are built in two shapes from seed 2024, each with a driver pin and 4 sinks. A tree grows one node at a time, joined to the node before it with probability 0.9 and otherwise to a random earlier node, and its sinks are leaves drawn at random. A ladder is one chain with its sinks at even taps, the last at the far end. Segment resistors are drawn uniformly from 2 to 40 Ohm, and every node has a grounded capacitance drawn uniformly from 0.05 to 1 fF. Each net is written in the fixture format under `build/scaling/` and timed through netlist read and check (load), the descriptor stamp with open sinks (stamp), the moments with the Elmore delays (moments) and the dense generalised eigenproblem (poles), each run 3 times with the least time kept.

ngspice runs one transient per net with one thread and KLU. The driver pin is driven by a ramp of 10 steps, the stop time is 5 times the net's largest Elmore delay and the step limit is 1/1,000 of the stop time, and every run accepted 1,011 timepoints. The wall-clock time covers the whole ngspice process, netlist parsing included, and the analysis time is the transient analysis time that ngspice's rusage prints.

Poles are run up to 2,000 states, because the dense eigenproblem holds two full matrices and its work grows with the cube of the state count. They were not run on the nets of 10,000 and 100,000 nodes. Every other stage ran on every net.

The figures were made by `.venv/bin/python bench/scaling.py` at commit 3f1c5c0-dirty on 2026-12-19, on a machine with 8 cores and a load average of 1.32 at the start, with ngspice-45.

| Net | Nodes | Load | Stamp | Moments | Poles | ngspice wall clock | ngspice analysis | Nodred over ngspice |
|---|---|---|---|---|---|---|---|---|
| tree_100 | 100 | 19.6 | 35.2 | 6.23 | 32.8 | 360 | 265 | 0.17 |
| tree_1000 | 1,000 | 10.7 | 10.7 | 0.976 | 273 | 159 | 143 | 0.141 |
| tree_10000 | 10,000 | 16.4 | 12.5 | 0.534 | not run | 269 | 254 | 0.109 |
| tree_100000 | 100,000 | 22.7 | 21 | 0.859 | not run | 663 | 643 | 0.0674 |
| ladder_100 | 100 | 12.4 | 20.8 | 3.74 | 20.3 | 275 | 197 | 0.134 |
| ladder_1000 | 1,000 | 18.9 | 21.6 | 1.14 | 342 | 272 | 248 | 0.153 |
| ladder_10000 | 10,000 | 21.3 | 18.7 | 0.45 | not run | 336 | 315 | 0.12 |
| ladder_100000 | 100,000 | 26.6 | 22.8 | 0.829 | not run | 491 | 472 | 0.102 |

Times are in microseconds per node. The last column is the time of load, stamp and moments over the ngspice wall-clock time.
