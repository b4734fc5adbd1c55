# swing-port

swing-port is a MOS current-mode logic (CML) cell library for IHP SG13G2, built on the kit's 1.2 V devices `sg13_lv_nmos` and `sg13_lv_pmos`. It serves an optical-link retimer and 2:1 multiplexer that must run at the least energy per bit the process allows.

A cell is a differential pair or a stack of pairs, with an nMOS tail and, on each output, a pMOS load at VBP beside a kit rppd resistor that carries most of the current. Every switching and tail device runs at one current density J, and a cell grows only by its finger count Nf at a fixed finger width and gate length (`tech/sizing.toml`). The swing is the tail current times the load resistance. CML_BIAS holds that product at IREF times its swing-reference rppd, so the swing follows the rppd's corner and temperature and stays within the sizing table's band at tt, ss and ff. One replica loop sets the tail bias VBN, and a second sets the load bias VBP. Every CML signal is a pair (X and X_N), and every CML cell takes VBN and VBP on its own Metal2 tracks.

Layouts are generated, never drawn by hand. lclayout places and routes one unit slice of each cell from a technology file that is generated from the kit's rule values (`tech/rules.toml`). klayout.db then places Nf slices side by side, joins their nets with Metal3 straps on the tech LEF's grid, draws the two load resistors from the kit's PCell in two lanes right of the slices, and adds the bias pins, the taps, the boundary and short Metal2 pins on the tech LEF's Metal2 tracks. `doc/wiring.rst` gives the wiring rules, the strap model and each cell's wiring table. A cell that lclayout cannot produce is drawn by klayout.db, and `make` prints that fallback list with the reason for each cell.

## Cells

| Cell | Function | Ports |
|---|---|---|
| CML_BIAS | VBN and VBP from a reference current | IREF, VBN, VBP, VDD, VSS |
| CML_BUF_1 | Y = A, tail 2 x Wf x J | A, A_N, Y, Y_N, VBN, VBP, VDD, VSS |
| CML_BUF_2 | Y = A, twice the tail fingers of CML_BUF_1 | A, A_N, Y, Y_N, VBN, VBP, VDD, VSS |

Each buffer carries a level device, an nMOS with its gate at VDD between the tail and the pair, so that its tail sees the V_DS of the tallest stack, which the bias replicas copy. The block sources IREF = nf x Wf x J = 60 uA into CML_BIAS from VDD. J and the swing scale with IREF, so IREF must stay within +4.9% and -3.9% of 60 uA. Both bounds are set at ff (-40 C, 1.32 V), where the sign-off run with exactly 60 uA gives J = 0.0629 mA/um against its upper limit of 0.066 mA/um and a swing of 0.442 V against the band's 0.425 V. Any error of the IREF source counts against this range. The IREF pin sits at 0.54 V at tt and 0.65 V at ss, where a pMOS source of 16 x 2/2 um delivers IREF within 1.3% (`benches/bias_iref.cir`).

The central block (`doc/block.rst`, `block/`) places and routes every row cell with OpenROAD, one CML_BIAS feeding trees of CML_BUF_1 and CML_BUF_2 beside a few kit cells, on the tech LEF's Metal2 and Metal3 grids and with port buffering, repair and clock tree synthesis left out. `make block` builds it into `build/block/` in about 15 s on two cores, fails on any routing violation, and compares the routed netlist with `block/central.v`, allowing only fill. `make block-stress` routes the same netlist at 80% utilisation and `make block-probe` a block of 89 cells at 65%, both as records that never fail CI.

The device study (`doc/device_study.rst`) measured the kit's lv devices and the buffer's energy per bit, and fixed J at 0.06 mA/um. The operating-point study (`doc/operating_point.rst`) fixed dV at 0.50 V, the load and the bias device sizes. The other cells of the plan, the serializer block and the Liberty and Verilog views are not built yet. `signoff/pending` lists each of them, and the figures that are not met yet.

## Getting started

You need a machine of the project's kind, with the EDA tools and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`). Two commands do all the set-up and the work on a fresh machine:

```
make          # build the library: both Python environments, every cell's GDS and LEF, the fallback list
make test     # build, route the central block, run the project's tests, then the sign-off
```

`make` creates two environments. `.venv` holds the project's own code with KLayout 0.30. `.venv-lclayout` holds lclayout 0.0.18 with KLayout 0.29, because lclayout 0.0.18 crashes in notch filling with KLayout 0.30. The finished layouts go to `build/gds/` and the abstracts to `build/lef/`. After a change that moves a cell, run `make views` and commit `lef/`, since the sign-off compares the committed LEF with the rebuilt one.

`make layout-scan` checks every layout and committed LEF for the row height, whole sites, the VBN and VBP tracks, the pin band, the pins on the 0.48 um Metal2 grid and the true and complement pin pairs. `make wiring` extracts every cell with `signoff extract` and rewrites its wiring table in `doc/wiring/`, and `make strap-model` remeasures the strap model behind each pin's budget (`study/strap_model.csv`, `study/pin_budget.csv`). `make bias-dc` runs the CML_BIAS DC test on the schematic at tt and ss, and `make review-cases` reruns the simulations behind the design review's second set of cases. `make study` reruns the device study and rewrites `study/` (about half an hour on 8 cores, not part of CI); `tests/test_study.py` re-simulates one point of each kind and compares it with the committed CSV files. `make oppoint` reruns the operating-point studies (load, feasibility, bias mismatch, finger count; about 35 minutes, not part of CI).

CI runs `.ci/run`, which installs what it uses and calls `make test`. It prints each stage's wall time.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines. It judges DRC, abutment, LVS, extraction, LEF, originality, the routed block, logic, Liberty, arcs, the project's benches, committed views and faults. The project repeats none of these checks.

```
signoff run signoff/cml.toml
```

Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed items, each of which stands in `signoff/pending` with its reason. That file also lists every cell, view, bench, fault and study of the plan that is not built yet, so no release is made while it holds a row.

`signoff/cml.limits.toml` is the locked specification. It is a copy that signoff compares with the lock itself, so you must never edit it here.

## Repository

| Path | Contents |
|---|---|
| tech/ | rule table, sizing table, generated lclayout technology file |
| cells/ | one SPICE netlist for each cell (the LVS schematic), stored lclayout placements |
| swingport/ | Python package: rule table, generators, layout finishing, LEF writer, simulation runner |
| benches/ | ngspice decks |
| signoff/ | cml.toml, the locked cml.limits.toml, and pending |
| lef/ | committed LEF abstracts |
| study/ | the device and operating-point studies' CSV data and plots, written by `make study` and `make oppoint` |
| doc/ | design review table, device study, operating point and notes |
| block/ | the central block's netlist generator and Verilog, the OpenROAD script and the GDS writer |
| tests/ | pytest tests, tests/cases/ (own inputs), tests/fixtures/ (files from elsewhere), tests/faults/ (patches) |
