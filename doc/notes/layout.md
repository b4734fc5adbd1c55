# Slice-based cell layout

CML_BUF_1 and CML_BUF_2 are built from one unit slice each. lclayout lays out the slice, which holds one finger of every MOS device of the cell, and klayout.db places Nf slices side by side, joins their nets, draws the two load resistors beside them and finishes the cell with the row template. Nothing in the flow is drawn by hand, and every step reads the kit's rule values from `tech/rules.toml`.

## Flow

| Step | Command | Output |
|---|---|---|
| technology file | `python -m swingport.techgen` | `tech/lclayout_sg13g2.py` (committed) |
| slice netlist | `python -m swingport.slicenet CELL` | `build/lclayout/CELL_slice.sp` |
| slice layout | `python -m swingport.slice CELL` | `build/lclayout/CELL_slice.gds`, `cells/placements/CELL_slice.json` (committed) |
| array and finish | `python -m swingport.finish CELL` | `build/gds/CELL.gds`, rppd PCell runs in `build/lclayout/pcell` |
| fallback list | `python -m swingport.finish --fallback-list FILE` | `build/fallback.txt` |

`make layout` runs all of these for both cells in about 35 s, most of it in lclayout, in the kit's rppd PCell (one KLayout batch run of about 5 s per resistor size) and in the row search of the finishing step, and `make layout-test` runs the tests in about 65 s. These times were taken on a shared, busy machine. Both need `PYTHONPATH` set to the repository, which the Makefile fragment `mk/layout.mk` does for you. The tool paths are the variables `PYTHON`, `LCLAYOUT` and `LCLAYOUT_TIME_LIMIT` (300 s).

## Rule table

`tech/rules.toml` holds one rule a line, under the name that the kit's DRC deck outputs, with its value in um (areas in um2). The keys sit at the top level, so a generator that needs more rules appends them at the end under a comment line of its own. `swingport/rules.py` loads the table and stops with the file and rule name when a rule is missing or the file cannot be parsed. The test compares every value with the kit's rule values, read the way the deck reads them (the default file wins over the tech file), and with the value that the deck's message states where it states one. It also checks that every name is a rule the deck outputs, with the Metal2 to Metal5 and Via2 to Via4 names expanded from the deck's templates.

## Slice netlist

lclayout takes the channel type from the first letter of the model name and skips X lines, so the kit-named schematic cannot be given to it directly. `slicenet` reads `cells/CELL.spice`, checks that every MOS device has m equal to the cell's nf and one finger, and writes one M line per device with the models `nmos` and `pmos`. The rppd lines are set aside for the finishing step, which draws each of them once for the whole cell, so an rppd must have m = 1. Any other model stops the step with the device's name. Every net of the slice becomes a port, because every net is shared by all slices. The netlist is written beside its target and kept only when lclayout's own reader, run in `.venv-lclayout`, returns the same n and p counts, widths, lengths and nets as the schematic.

## Grid

The contacted gate pitch is 0.51 um, but the slice's gate pitch (`unit_cell_width`) is set by the routing instead. Each gate contact carries a 0.30 um Metal1 pad, and a Metal1 wire on a source/drain column must pass that pad with M1.b to spare, so half the gate pitch must be more than 0.08 + 0.18 + 0.15 = 0.41 um. lclayout counts a node exactly at the spacing margin as a conflict, so the technology file sets the gate pitch to 0.83 um, with the routing grid (`routing_grid_pitch_x` and `grid_offset_x`) at half of it, 415 nm. Gates then sit on even and source/drain contacts on odd multiples of 415 nm, there is no routing column on the slice outline, and the slice is (columns + 1) x 0.83 um wide. The longest `l*_um` key of `[device]` in `tech/sizing.toml` raises the pitch when its contacted pitch is larger, in steps of 10 nm (0.83 um up to a gate length of 0.45 um).

At this pitch, two pads on neighbouring columns would be closer than M1.b, and lclayout checks a via against the wires of other nets but never against their pads. The technology file therefore filters lclayout's routing graph so that pads occur only on a fixed set of positions:

- source/drain contacts only on the row of each active farther from its gate contacts (y 0.63 um for nMOS and 3.15 um for pMOS), one contact per terminal
- Via1 only on those contact positions and on the gate contact positions

The slice's Metal2 is no longer on the 0.48 um tracks. Only the cell's pins are, and the finishing step draws those.

Smaller pitches do not route as one piece. At 0.54 um and 0.60 um, lclayout either ran out of its 1,000 routing iterations or joined a net (COMMON, or the nMOS and pMOS halves of Y) only through its pin, so that its own LVS failed. At 0.82 um every vertical wire next to a gate pad sits exactly on the margin, and the slice routed only with split nets. A gate pitch near the contacted pitch would need gate pads narrower than M1.d allows, or the outputs routed on Metal3 by the finishing step.

| Row item | y (um) | Set by |
|---|---|---|
| nMOS active | 0.48 to 0.98 | tap pSD top 0.18 plus pSD.j |
| nMOS contact row | 0.63 | Cnt.c from the active bottom |
| nMOS gate contact row | 1.20 | Cnt.e from the active |
| middle Metal1 row | 1.89 | rows a pad pitch (0.48 um) apart |
| pMOS gate contact row | 2.58 | Cnt.e from the active |
| pMOS contact row | 3.15 | Cnt.c from the active top |
| pMOS active | 2.80 to 3.30 | pMOS pSD top 3.60 minus pSD.i |
| rail rows | 0 and 3.78 | where lclayout finds the supply terminals |

Metal1 pads are 0.30 um square, so that a pad alone meets M1.d. Via1 pads on Metal2 are one wire wide, and the finishing step adds the M2.c1 end cap along the column.

## Finishing

The finishing step reads the slice's Activ, GatPoly, Cont, Metal1, Via1 and Metal2 and the Metal2 pin labels that lclayout writes. It drops the slice's rails, because the row template draws them across the whole cell. Each slice net gets its own Metal3 row on the 0.42 um tracks, and the Metal2 run from the net's pad along its column to the row must clear every other net's Metal2 by M2.b and leave no notch in its own. A Via2 on a row next to the top or bottom edge, and a Metal3 strap end next to a cell side, takes its end cap sideways so that metal stays 0.105 um inside the edge. A Via2 next to both has no room for either cap, so VBN never takes an edge row and a signal pin with an edge row never sits on the last track.

The slices alternate in orientation, so that neighbours meet with the same end column. Where that column can be shared, they overlap by one gate pitch and share its contact, pad and Metal2 run. A column can be shared when every shape that crosses it holds its own mirror image there, which joins only shapes of one net, and when the joined shapes near it keep every layer's spacing. The first slice is placed as far left as its Metal2 allows next to the bias tracks, both ways round, and the narrower cell is kept. Every slice shape keeps half its layer's spacing from the cell sides, and the cell is padded on the right to a whole number of 0.48 um sites.

Of the row assignments, shortest total run first, the finishing step keeps the first one that leaves the signal pins room among the slices, trying at most 300 of them. Only when none does are pin tracks added on the right.

| Port | Layer | Place |
|---|---|---|
| VBN | Metal2 | track at x 0.24 um, y 0.105 to 3.675 um |
| VBP | Metal2 | track at x 0.72 um, y 0.105 to 3.675 um |
| A, A_N | Metal2 | two adjacent free tracks among the slices, A on the left |
| Y, Y_N | Metal2 | two adjacent free tracks among the slices, Y on the left |
| VDD, VSS | Metal1 | rails of the row template |

The signal pins take the pair of free tracks that gives the longest pins.

klayout.db draws the following, which lclayout does not:

- VBN and VBP Metal2 tracks and pins on the first two tracks
- Metal2 end caps along the column at every Via1 of the slice
- Metal2 runs from each slice pin pad along its column to the strap of its net
- Metal3 straps and Via2 joining the nets of all slices
- Metal2 pins with labels for the signal ports, on free tracks among the slices
- the load rppd resistors, right of the slices (see Load resistors)
- tap strips, NWell, pSD, rails with their pins and labels, and the boundary (row template), in place of the slice's rails

## Load resistors

Each output carries an rppd from VDD (`XRY` and `XRYN`, w = 0.5 um, b = 0). lclayout cannot draw a resistor, so the finishing step draws both with the geometry of the kit's PCell, through the same code that draws the rppd of CML_BIAS (`KitResistors`, `resistor_slot` and `draw_resistor` in `swingport/draw.py`). Each resistor is laid flat in the lower row band, with EXTB.c (0.31 um) to the tap pSD and to the pMOS pSD, and takes a slot of whole sites to the right of the slices and their pins. The upper row above the resistors stays empty, because an rppd must keep EXTB.c from the pMOS implant. As in CML_BIAS, each Metal1 head is joined to the nearest Metal2 track, and the ends are wired from there.

| Resistor end | Joined by |
|---|---|
| VDD | Metal1 from the track straight up to the VDD rail |
| output (Y or Y_N) | a Via1 on the head's Metal2 track, a Metal2 run to the net's strap row, a Via2, and the net's Metal3 strap extended to it |

The second resistor is turned, so that the output ends of the two face each other between them, and the Y and Y_N straps reach equally far to within three tracks. The VDD ends are at the two outer ends. A load resistor must run from VDD to a net that has a strap, with its body on VSS and its w and l on the 5 nm grid, and each output takes one resistor. The finishing step stops with the resistor's name otherwise.

Only straight resistors (b = 0) fit the band. A resistor slot takes about l + 2.1 um, that is 38 sites (18.24 um) at l = 16.1 um and 21 sites (10.08 um) at l = 7.98 um, so the two resistors make up most of each cell's width.

## Fallback

No cell of these two falls back to klayout.db drawing. The fallback list that `make fallback` writes gathers the `FALLBACK` entries of every Makefile fragment.

## Results

| Cell | Nf | Slices | Load rppd l (um) | Width (um) | Kit DRC | LVS | Abutment | LEF | PEX wiring (fF) |
|---|---|---|---|---|---|---|---|---|---|
| CML_BUF_1 | 2 | 2 x 4.98 um, overlapping by 0.83 um | 2 x 16.1 | 46.08 | clean | 8 devices match | pass | pass | 24.3 |
| CML_BUF_2 | 4 | 4 x 4.98 um, overlapping by 0.83 um | 2 x 7.98 | 37.92 | clean | 8 devices match | pass | pass | 36.7 |

Without the load resistors, the slices and pins took 9.60 um and 17.76 um, with 14.1 fF and 30.3 fF of wiring capacitance, and signoff's original check passed. That check has not been run on the cells with resistors. The cells were 12.48 um and 24.00 um wide on the earlier grid of two sites (0.96 um), where every slice line fell on a Metal2 track. The extraction also reports the body of each rppd as a floating net (as in CML_BIAS), with about 2.1 fF to VSS. lclayout takes 2 to 6 s per slice with its stored placement, depending on the load of the machine. A fresh placement search takes about the same time, but it can return a mirrored placement, which is why the placements are committed. The DRC, LVS, abutment, LEF and PEX columns come from `signoff run CONFIG --only drc,lvs,abutment,lef,pex` (the kit's DRC deck without antenna and density rules) with the LEF that `swingport/lef.py` writes to `build/lef/`. The load resistors did not change the slices, so the committed placements still hold.

When a cell netlist gains or loses a MOS device, the stored placement no longer matches, and lclayout stops with "Placement for some transistors is not defined". Delete `cells/placements/CELL_slice.json`, run `make layout` to search again, and commit the new file. The flow was also run on two trial variants of the netlists, built under `build/`, one without the level device (7.68 um and 14.40 um) and one with a 0.50 um pMOS gate (10.08 um and 18.72 um), each with a fresh placement, and both passed the signoff checks of that time except pex, which was not run.

### DRC runs

1. A first slice (five devices) with square 0.29 um Via1 pads on Metal2 gave two M2.b errors between pads on neighbouring tracks, 0.206 um apart on a diagonal. lclayout checks Via1 against Metal2 nodes only, so it misses pad-to-pad spacing. The technology file now draws one-wire-wide Via1 pads and keeps room for the end cap, which the finishing step adds.
2. The next run was clean in DRC, but signoff's LVS found VDD and VSS unconnected, because the routing grid had no row inside the rails and lclayout had no supply terminal to route to. lclayout's own LVS did not see it. The rows at 0 and 3.78 um fixed it.
3. With the cell netlists (six devices, with the level device MS), the kit DRC was clean for both cells, and signoff's abutment check gave six M3.b errors where Metal3 strap ends came within 0.095 um of a cell side. Strap ends next to a side now take their end cap on the top and bottom, and the next run passed every check above.
4. A first slice on the 0.83 um grid gave M1.b errors between a contact pad on the row next to the gate and the gate pad of the next column (0.135 um apart on a diagonal), and between a Via1 pad and a contact pad on neighbouring columns. The technology file now keeps pads on their positions (see Grid). Its next run gave Cnt.b errors, because lclayout had put a second contact on the near row of one terminal, which the same filter now prevents.
5. signoff's abutment check then found M2.b and M3.b errors where a signal pin on the last track had its strap on the top row, so that neither the Via2's Metal2 nor its Metal3 had room for an end cap. Such pins now move off the last track, or the cell gains a site.
6. The variant without the level device gave an M2.b notch where a run's sideways end cap faced a horizontal Metal2 wire of its own net. Runs are now checked for notches as well.

## Workarounds in lclayout 0.0.18

- It returns the placed transistors as a set ordered by object identity, so the routing of a stored placement changed from run to run. The generated technology file replaces `Cell.get_transistor_locations` with a version in position order, and `swingport/slice.py` also fixes `PYTHONHASHSEED`.
- It checks a via against the wires of other nets but not against their pads (see Grid). The generated technology file replaces `create_routing_graph_base_v2` in `lclayout.router` with a version that drops the Via1 and diffusion contact edges off the pad positions.
- Its minimum-area fixer reports an unsatisfiable problem for the Metal2 pads, which are meant to be short, and then leaves them. The finishing step grows every pad's run to M2.d, and the kit DRC judges the rest.
- Its own LVS passes a slice whose supplies are not routed (see the second DRC run above), so only signoff's LVS is trusted.
