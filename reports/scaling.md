# Scaling of the linear analysis

Synthetic nets of 100, 1,000, 10,000 and 100,000 nodes are built in two shapes from seed 2024, each with a driver pin and 4 sinks. A tree grows one node at a time, joined to the node before it with probability 0.9 and otherwise to a random earlier node, and its sinks are leaves drawn at random. A ladder is one chain with its sinks at even taps, the last at the far end. Segment resistors are drawn uniformly from 2 to 40 Ohm, and every node has a grounded capacitance drawn uniformly from 0.05 to 1 fF. Each net is written in the fixture format under `build/scaling/` and timed through netlist read and check (load), the descriptor stamp with open sinks (stamp), the moments with the Elmore delays (moments) and the dense generalised eigenproblem (poles), each run 3 times with the least time kept.

ngspice runs one transient per net with one thread and KLU. The driver pin is driven by a ramp of 10 steps, the stop time is 5 times the net's largest Elmore delay and the step limit is 1/1,000 of the stop time, and every run accepted 1,011 timepoints. The wall-clock time covers the whole ngspice process, netlist parsing included, and the analysis time is the transient analysis time that ngspice's rusage prints.

Poles are run up to 2,000 states, because the dense eigenproblem holds two full matrices and its work grows with the cube of the state count. They were not run on the nets of 10,000 and 100,000 nodes. Every other stage ran on every net.

The figures were made by `.venv/bin/python bench/scaling.py` at commit 63d0c06 on 2026-12-19, on a machine with 8 cores and a load average of 0.47 at the start, with ngspice-45.

| Net | Nodes | Load | Stamp | Moments | Poles | ngspice wall clock | ngspice analysis | Nodred over ngspice |
|---|---|---|---|---|---|---|---|---|
| tree_100 | 100 | 17.1 | 31.5 | 5.85 | 33.7 | 496 | 412 | 0.11 |
| tree_1000 | 1,000 | 40.2 | 20.8 | 2.16 | 328 | 295 | 268 | 0.214 |
| tree_10000 | 10,000 | 16.7 | 12.3 | 0.584 | not run | 313 | 294 | 0.0943 |
| tree_100000 | 100,000 | 22.2 | 20.8 | 0.87 | not run | 602 | 578 | 0.0729 |
| ladder_100 | 100 | 18.5 | 30.9 | 5.6 | 29.6 | 382 | 284 | 0.144 |
| ladder_1000 | 1,000 | 20.2 | 21.2 | 1.17 | 364 | 210 | 183 | 0.203 |
| ladder_10000 | 10,000 | 29.4 | 21.9 | 0.819 | not run | 372 | 352 | 0.14 |
| ladder_100000 | 100,000 | 22.6 | 19.6 | 0.454 | not run | 464 | 444 | 0.0918 |

Times are in microseconds per node. The last column is the time of load, stamp and moments over the ngspice wall-clock time.
