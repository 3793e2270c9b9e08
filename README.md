# Nodred

Nodred reduces the extracted RC networks of gated clock branches to small models by the projection methods of model order reduction (Parasitic Extraction, Step 2: Model Order Reduction), and proves every figure against ngspice with the kit's sky130_fd_sc_hd transistor netlists. Each net runs from the GCLK pin of a clock gating cell (sky130_fd_sc_hd__dlclkp_2 or sky130_fd_sc_hd__sdlclkp_4) over a met1/met2 route to the clock pins of two to eight sequential cells, each pin taken from its cell's `clock : true` in the kit Liberty.

The nets are drawn and extracted by the project in Magic. `layout/cases.toml` lists them, `layout/route.tcl` places the kit's cells in rows and draws the route, and `nodred extract` extracts each net at the nominal, maximum and minimum RC corners into `tests/cases/NET.spice`. The resistors come from Magic's extresist. The capacitance that the route adds to the bare pins is spread over the route's nodes by extresist's area weights, because Magic 8.3.629's own ext2spice output with extresist lumps the net's substrate capacitance on one node and counts its coupling capacitance twice.

A net is stamped in one descriptor form: the driver pin is a voltage input, the other node voltages are the states, and the sink pins are current inputs and voltage outputs, so that E and G are symmetric positive definite and every pole is real and negative. Nodes without capacitance are eliminated first. Moments come from one sparse LU factorisation, the Elmore delay at a sink is its first moment, the admittance moments y1 to y3 at the driver give the pi model, and poles and residues come from the generalised eigenproblem of G and E.

| Stage | Command | Output |
|---|---|---|
| extract | `nodred extract` | `tests/cases/NET.spice`, committed |
| nets | `nodred run` | `build/nets/CORNER/NET.spice`, the RC corner paired with the corner and the sink terminations |
| analyse and prove | `nodred run` | `build/proofs/CORNER/`, one ngspice session per corner, `build/results.json` |
| models | `nodred run` | `build/models/CORNER/NET.json` for every net whose figures meet the limits |
| report | `nodred run` | `reports/release1.md` |
| sign off | `signoff run signoff/clock_nets.toml` | `build/signoff/clock_nets/` |

`corners.toml` pairs tt_025C_1v80 with nominal RC, ss_100C_1v60 with maximum RC and ff_n40C_1v95 with minimum RC, as the locked `signoff/clock_nets.limits.toml` does. Delay thresholds are read from each corner's kit Liberty header.

## Use

The EDA tools and the kit come with the machine: ngspice 45, Magic 8.3.629, OpenSTA 3.1.0, Yosys 0.69 and sky130A in `$PDK_ROOT`. These two commands do the rest of the set-up, each installing what it needs into `.venv` first:

    make        # the main job on the CI sample: nets, analysis, ngspice proofs, models, report
    make test   # the tests

`make full` runs every case of the table, and `make fixtures` draws and extracts every case again in Magic.

## Sign-off

The project needs `signoff`, the sign-off tool on this machine, which the project does not own. `signoff run signoff/clock_nets.toml` simulates the Elmore bench itself and runs the project's moment and pole benches at every corner. Only a last line of SIGNOFF PASS is signed off. `signoff/pending` lists every part of the specification that is not built or not met yet, and `.ci/run` prints it.

## Layout

| Path | Contents |
|---|---|
| `nodred/` | the package and its command line |
| `nodred/decks/` | ngspice deck templates |
| `layout/` | the case table and the Magic Tcl |
| `tests/cases/` | nets extracted by the project, and inputs that the tests write |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `reports/` | committed reports, each naming the run that made it |
| `doc/` | the design review table |
