# Slice-based cell layout

CML_BUF_1 and CML_BUF_2 are built from one unit slice each. lclayout lays out the slice, which holds one finger of every device of the cell, and klayout.db places Nf slices side by side, joins their nets and finishes the cell with the row template. Nothing in the flow is drawn by hand, and every step reads the kit's rule values from `tech/rules.toml`.

## Flow

| Step | Command | Output |
|---|---|---|
| technology file | `python -m swingport.techgen` | `tech/lclayout_sg13g2.py` (committed) |
| slice netlist | `python -m swingport.slicenet CELL` | `build/lclayout/CELL_slice.sp` |
| slice layout | `python -m swingport.slice CELL` | `build/lclayout/CELL_slice.gds`, `cells/placements/CELL_slice.json` (committed) |
| array and finish | `python -m swingport.finish CELL` | `build/gds/CELL.gds` |
| fallback list | `python -m swingport.finish --fallback-list FILE` | `build/fallback.txt` |

`make layout` runs all of these for both cells in about 9 s, and `make layout-test` runs the tests in about 30 s. Both need `PYTHONPATH` set to the repository, which the Makefile fragment `mk/layout.mk` does for you. The tool paths are the variables `PYTHON`, `LCLAYOUT` and `LCLAYOUT_TIME_LIMIT` (300 s).

## Rule table

`tech/rules.toml` holds one rule a line, under the name that the kit's DRC deck outputs, with its value in um (areas in um2). The keys sit at the top level, so a generator that needs more rules appends them at the end under a comment line of its own. `swingport/rules.py` loads the table and stops with the file and rule name when a rule is missing or the file cannot be parsed. The test compares every value with the kit's rule values, read the way the deck reads them (the default file wins over the tech file), and with the value that the deck's message states where it states one. It also checks that every name is a rule the deck outputs, with the Metal2 to Metal5 and Via2 to Via4 names expanded from the deck's templates.

## Slice netlist

lclayout takes the channel type from the first letter of the model name and skips X lines, so the kit-named schematic cannot be given to it directly. `slicenet` reads `cells/CELL.spice`, checks that every device has m equal to the cell's nf and one finger, and writes one M line per device with the models `nmos` and `pmos`. Every net of the slice becomes a port, because every net is shared by all slices. The netlist is written beside its target and kept only when lclayout's own reader, run in `.venv-lclayout`, returns the same n and p counts, widths, lengths and nets as the schematic.

## Grid

The contacted gate pitch is 0.51 um, which is more than one 0.48 um site. The technology file therefore sets the gate pitch (`unit_cell_width`) to two sites, 0.96 um, and the routing grid to one site (`routing_grid_pitch_x` 480 nm, `grid_offset_x` 0). Gates then sit on even and source/drain contacts on odd multiples of 0.48 um, so every routing line of the slice is a multiple of 0.48 um, and the slice width, (columns + 1) x 0.96 um, is a whole number of sites. The finishing step places the first slice at x = 0.72 um, which moves every slice line onto a Metal2 track at 0.24 + 0.48 k um. A gate length above 0.58 um makes the pitch four sites, and the generator reads the longest `l*_um` key of `[device]` in `tech/sizing.toml`, so a longer pMOS gate is taken into account when its key appears.

| Row item | y (um) | Set by |
|---|---|---|
| nMOS active | 0.48 to 0.98 | tap pSD top 0.18 plus pSD.j |
| nMOS gate contact row | 1.20 | Cnt.e from the active |
| middle Metal1 row | 1.89 | rows a pad pitch (0.48 um) apart |
| pMOS gate contact row | 2.58 | Cnt.e from the active |
| pMOS active | 2.80 to 3.30 | pMOS pSD top 3.60 minus pSD.i |
| rail rows | 0 and 3.78 | where lclayout finds the supply terminals |

Metal1 pads are 0.30 um square, so that a pad alone meets M1.d. Via1 pads on Metal2 are one wire wide, and the finishing step adds the M2.c1 end cap along the track.

## Finishing

The finishing step reads the slice's Activ, GatPoly, Cont, Metal1, Via1 and Metal2 and the Metal2 pin labels that lclayout writes. Each slice net gets its own Metal3 row on the 0.42 um tracks, chosen so that the Metal2 run from the net's pad along its track to the row clears every other net's Metal2 by M2.b, with the shortest runs preferred. A Via2 on a row next to the top or bottom edge, and a Metal3 strap end next to a cell side, takes its end cap sideways so that metal stays 0.105 um inside the edge.

| Port | Layer | Place |
|---|---|---|
| VBN | Metal2 | track at x 0.24 um, y 0.105 to 3.675 um |
| VBP | Metal2 | track at x 0.72 um, y 0.105 to 3.675 um |
| A, A_N | Metal2 | two adjacent free tracks among the slices, A on the left |
| Y, Y_N | Metal2 | two adjacent free tracks among the slices, Y on the left |
| VDD, VSS | Metal1 | rails of the row template |

The signal pins take the pair of free tracks that gives the longest pins. When no pair is free among the slices, the pins go on tracks of their own right of the last slice.

klayout.db draws the following, which lclayout does not:

- VBN and VBP Metal2 tracks and pins on the first two tracks
- Metal2 end caps along the track at every Via1 of the slice
- Metal2 runs from each slice pin pad along its track to the strap of its net
- Metal3 straps and Via2 joining the nets of all slices
- Metal2 pins with labels for the signal ports
- tap strips, NWell, pSD, rails with their pins and labels, and the boundary (row template)

No cell of these two falls back to klayout.db drawing. The fallback list that `make fallback` writes gathers the `FALLBACK` entries of every Makefile fragment.

## Results

| Cell | Nf | Slices | Width (um) | lclayout run (s) | Kit DRC | LVS | Abutment | LEF | Original |
|---|---|---|---|---|---|---|---|---|---|
| CML_BUF_1 | 2 | 2 x 5.76 um | 12.48 | 2.8 | clean | match | pass | pass | pass |
| CML_BUF_2 | 4 | 4 x 5.76 um | 24.00 | 3.8 | clean | match | pass | pass | pass |

signoff's extraction (`--only pex`) also passes, with 18.6 fF of wiring capacitance in CML_BUF_1 and 42.7 fF in CML_BUF_2. The run times are for a slice with its stored placement. A fresh placement search takes about the same time, but it can return a mirrored placement, which is why the placements are committed. The kit DRC is `run_drc.py --no_density` (all rules but antennas and density), and the other columns are `signoff run build/h1.toml --only drc,lvs,abutment,lef,original` with the LEF that `swingport/lef.py` writes to `build/lef/`.

### DRC runs

1. A first slice (five devices) with square 0.29 um Via1 pads on Metal2 gave two M2.b errors between pads on neighbouring tracks, 0.206 um apart on a diagonal. lclayout checks Via1 against Metal2 nodes only, so it misses pad-to-pad spacing. The technology file now draws one-wire-wide Via1 pads and keeps room for the end cap, which the finishing step adds.
2. The next run was clean in DRC, but signoff's LVS found VDD and VSS unconnected, because the routing grid had no row inside the rails and lclayout had no supply terminal to route to. lclayout's own LVS did not see it. The rows at 0 and 3.78 um fixed it.
3. With the cell netlists (six devices, with the level device MS), the kit DRC was clean for both cells, and signoff's abutment check gave six M3.b errors where Metal3 strap ends came within 0.095 um of a cell side. Strap ends next to a side now take their end cap on the top and bottom, and the next run passed every check above.

## Workarounds in lclayout 0.0.18

- It returns the placed transistors as a set ordered by object identity, so the routing of a stored placement changed from run to run. The generated technology file replaces `Cell.get_transistor_locations` with a version in position order, and `swingport/slice.py` also fixes `PYTHONHASHSEED`.
- Its minimum-area fixer reports an unsatisfiable problem for the Metal2 pads, which are meant to be short, and then leaves them. The finishing step grows every pad's run to M2.d, and the kit DRC judges the rest.
- Its own LVS passes a slice whose supplies are not routed (see the second DRC run above), so only signoff's LVS is trusted.
