# CML_BIAS layout

CML_BIAS holds a kit rppd resistor, which lclayout cannot draw, so the whole cell is drawn by klayout.db from its schematic (swingport/draw.py, run by swingport/bias_layout.py). The drawer reads the device list from cells/CML_BIAS.spice each time, so a change of the schematic needs no change of the drawer. It is on the fallback list for that reason.

## Floor plan

The cell is one row of the kit's height (3.78 um) on the 0.48 um site. The row template draws the rails, taps, NWell, implants and boundary. Every MOS finger is a device of its own, placed in a slot of three sites (five or seven for longer gates, always an odd count so that the gate lands on the middle Metal2 track). nMOS slots and rppd slots form the lower row, below the NWell, and pMOS slots form the upper row, inside it. The first sites hold the Metal2 pins, and a one-site rail tap slot is added at the right end when a supply net has to be routed.

| Item | Lower row (nMOS) | Upper row (pMOS) |
|---|---|---|
| Activ, w = 0.5 um | y 0.48 to 0.98 | y 2.80 to 3.30 |
| Source and drain contacts | y 0.73 | y 3.05 |
| Gate contact and Via1 | y 1.20 | y 2.58 |

The Activ edges follow from the template's implants and from pSD.j and pSD.i (0.30 um from the tap pSD and inside the pMOS pSD). A finger takes its source on the slot's first Metal2 track, its gate on the middle one and its drain on the last, each through a Metal1 bar or pad with a Via1. A source or drain on its own rail (an nMOS on VSS, a pMOS on VDD) goes straight to the rail in Metal1.

The rppd comes from the kit's PCell (SG13_dev, run once per size by `klayout -zz` in build/bias/pcell) and is laid flat in the lower row, centred between the tap pSD and the pMOS pSD with EXTB.c (0.31 um) to both. With w = 0.5 um it is 0.90 um tall, and the band is 0.96 um. Its Metal1 heads are joined to the nearest Metal2 track. Only straight resistors (b = 0) fit the row, so give the full l in the schematic.

## Wiring

Wiring uses three layers.

| Layer | Use |
|---|---|
| Metal1 | device bars and pads, rail ties, joins between neighbouring fingers |
| Metal2 | vertical risers on the 0.48 um tracks, and the signal pins |
| Metal3 | horizontal tracks at y 0.25 + 0.42 j (eight tracks, j = 0 to 7) |

Metal1 does as much as it can before the router starts. A drain or source that meets the same net at the next finger is joined by a Metal1 bridge, and only one of the two terminals is routed. A gate or resistor end on the far rail (an nMOS gate at VDD, for example) runs straight up in Metal1 when the other row leaves that track free. Any other supply terminal is routed to the rail tap slot.

A net whose terminals all lie on one Metal2 track gets a single riser and no Metal3. Every other net gets one Metal3 track, with a riser at each of its Metal2 tracks. Nets are taken in left-edge order, the one with the fewest free tracks first, and each takes its cheapest free track (the shortest risers). A choice that leaves another net no track is undone. Risers of two nets on one Metal2 track must keep M2.b apart, which means that an nMOS terminal's net must lie at least two tracks below the pMOS terminal's net on the same track.

Before routing, the fingers of each row are reordered and turned (source and drain exchanged) and the pMOS row is slid along the nMOS row, keeping the changes that lower the most nets over one place, then the total net length plus the cell width. When the tracks do not hold the nets, the pMOS row is shifted right one site at a time, which removes shared Metal2 tracks and finally widens the cell.

Every inner Metal2 and Metal3 end stays 0.105 um inside the top and bottom edges. A Metal3 end that would come nearer the left or right side than that takes its end cap above and below the via instead.

## Pins

| Port | Layer | Place |
|---|---|---|
| VBN | Metal2 | first track (x 0.24), y 0.105 to 3.675 |
| VBP | Metal2 | second track (x 0.72), y 0.105 to 3.675 |
| IREF | Metal2 | third track (x 1.20), y 0.105 to 3.675 |
| VDD, VSS | Metal1 | the template's rails |

Other signal ports, in a netlist that has them, take the next tracks in port order.

## Result for the current schematic

The schematic of 31 devices (72 MOS fingers and two rppd of l = 12.85 um, sized for IREF = 60 uA) gives a cell of 177 sites, 84.96 um wide (`make build/gds/CML_BIAS.gds`). With the rppd of l = 15.48 um that IREF = 50 uA needed, it was 184 sites. The drawer adds 4 sites for the pins and the rail tap. The compensation capacitors sit in the pMOS row, which has room. All eight Metal3 tracks carry nets, and the routing depends on the order of the device lines, which the netlist keeps grouped by loop.

| Check (signoff/cml.toml) | Result |
|---|---|
| drc | no violation |
| lvs | 31 devices and 5 ports match |
| abutment | no violation |
| lef | size, pins and cover pass |
| original | differs from all 168 kit cells |

The lower row sets the width. An rppd with its bulk on VDD could in principle sit in the NWell, but the template's pMOS implant covers the whole upper half and the drawer keeps every EXTBlock 0.31 um (EXTB.c) from pSD, so it does not offer that.

## Schematic requirements

The drawer accepts X or M lines of sg13_lv_nmos, sg13_lv_pmos and rppd, with w and l as lengths (0.5u or 0.5e-6) and m, ng and b as counts. A value may also name a .param of the file or of the subcircuit, in braces or quotes, with + - * and /. It stops with a message naming the file and line for any other model, an ideal element, a missing .ends, a value that is not a number, or a body that is not the row's own (VSS for nMOS and rppd, VDD for pMOS). Finger widths from 0.30 to about 0.8 um fit.

## Building and testing

You build the cell with `make build/gds/CML_BIAS.gds` (or `make bias-layout`), which runs

    PYTHONPATH=. .venv/bin/python -m swingport.bias_layout --netlist cells/CML_BIAS.spice --out build/gds/CML_BIAS.gds

and takes about 6 s, most of it the placement search and the PCell run. The drawer's tests run with `make bias-test` in about 12 s. Two of them run the kit's PCell and one draws cells/CML_BIAS.spice, so the kit, the klayout binary and the schematic must be present.

The sign-off checks run on build/h2.toml in about 20 s:

    signoff run build/h2.toml --only drc,lvs,abutment,lef,original

The LEF that the lef check reads is written by swingport/lef.py (`make build/lef/CML_BIAS.lef`, then copied to lef/CML_BIAS.lef as `make views` does).

## Rules added to the rule table

The drawer reads every rule through swingport/rules.py. It needed one rule that the table lacked, EXTB.c (EXTBlock space to pSD, 0.31 um), which is appended under `# rules for drawn devices`.
