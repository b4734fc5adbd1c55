Cell wiring
===========

A CML stage's delay goes as 0.69 x dV x c / J, where c is the capacitance per micron of tail width. The devices set part of c, and the cell's own wiring sets the rest, so every cell carries a wiring budget as well as its device sizes. This page gives the wiring rules that the finished cells follow, the strap model that sets each pin's budget, and the wiring tables measured on ``signoff extract`` netlists.

Layout
------

A finished buffer holds, from left to right, the VBN and VBP pins, the nf lclayout slices and the two load resistors, one above the other. The slices alternate in orientation and share their end columns. The true output's rppd lies in the resistor band of the lower half (its centre at y 0.97 um) and the complement's above it (y 2.29 um), both with their output ends towards the slices. The pMOS half's pSD and NWell are cleared over the loads, and the NWell keeps only the strip that holds the VDD tie (from y 3.39 um). Every net of the slice has a Metal3 strap, and each signal pin is a short Metal2 line on a free track among the slices.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Figure (signoff extract, this layout against the one before)
     - CML_BUF_1 before
     - CML_BUF_1 now
     - CML_BUF_2 before
     - CML_BUF_2 now
   * - Width (um)
     - 53.76
     - 32.16
     - 41.76
     - 30.72
   * - wiring_fF, all Cw lines (fF)
     - 26.44
     - 21.09
     - 37.73
     - 37.84
   * - Cw on A / A_N (fF)
     - 3.13 / 2.72
     - 2.18 / 1.92
     - 7.46 / 7.01
     - 7.08 / 6.09
   * - Cw on Y / Y_N (fF)
     - 3.40 / 4.64
     - 2.62 / 3.49
     - 5.43 / 5.33
     - 7.81 / 9.24
   * - Cw on VBN / VBP (fF)
     - 4.03 / 3.86
     - 3.18 / 3.50
     - 8.06 / 6.94
     - 7.31 / 8.13

The figures before are from ``signoff extract`` of the layouts that the operating-point change left, and the figures now from ``make wiring`` on this one. CML_BUF_1 loses 40% of its width and 20% of its wiring, but CML_BUF_2 keeps its wiring, because its eight straps run over four slices (19.9 um) side by side on adjacent rows, where Magic couples them by 0.21 fF/um. Of the 21.09 fF of CML_BUF_1, 5.6 fF is the two rppd bodies to the substrate and 2.6 fF is the rails, which no change of the straps can remove.

Rules
-----

The rules hold for every row cell, whether the finishing step arrays lclayout slices (CML_BUF_1, CML_BUF_2) or klayout.db draws the cell whole (CML_BIAS). Places are given from the cell's lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 6 24 46

   * - Rule
     - Item
     - Convention
   * - W1
     - Metal2 tracks
     - Vertical, at x = 0.48 k um for k from 1 to the number of sites less one, which is the tech LEF's Metal2 grid in a row whose sites start on it. No pin lies on a track at the cell's edge, and every layer keeps half its spacing from the cell's sides.
   * - W2
     - VBN and VBP pins
     - Metal2 on the first two tracks (x 0.48 and 0.96 um), each running the whole pin band. Their length costs a bias net about 0.2 fF, which loads no signal, and lets the router reach them from any Metal3 row.
   * - W3
     - Pin band
     - Every pin lies between y 0.43 and 3.35 um, which clears the rails' band (0.22 um from each edge) by the Metal2 space of 0.21 um. A PDN via stack on a rail, whose Metal2 pad reaches 0.145 um into the row, then never meets a pin, and pins of abutting rows never meet.
   * - W4
     - Signal pins
     - Metal2 on a free track among the slices, X directly left of X_N, on the pair of tracks that lengthens the two straps least. A pin is its strap's Via2 landing grown evenly to the Metal2 area rule (0.72 um), because the rows beside the strap carry other straps and a longer pin would give the router no further access.
   * - W5
     - Metal3 straps
     - Horizontal, on the tech LEF's Metal3 grid (y = 0.42 j um), so that a strap takes exactly one of the router's tracks. Nets with a pin use rows j = 2 to 7, whose Via2 landings stay in the pin band. Inner nets (a buffer's tail and common source) may use rows 1 and 8, whose landings reach 0.275 um from the edge.
   * - W6
     - What is strapped
     - Only nets that span slices. A strap runs from its leftmost to its rightmost Via2 (slice pad, pin or load end). Among the row orders, the finishing step takes the narrowest cell, then the least sum of strap lengths with each run beside an adjacent strap counted four times where a signal is involved.
   * - W7
     - True and complement straps
     - Never on adjacent rows.
   * - W8
     - Loads
     - Right of the slices in two lanes, output ends towards the slices, so that Y and Y_N straps end at the same column. Each output's strap row lies on its lane's side of the row's middle, because both loads' Metal2 runs share one track.
   * - W9
     - LEF
     - A signal or bias pin is every Metal2 shape of its net that touches the pin and the part of the Metal3 strap joined to it by a Via2 that lies within 0.96 um of that Metal2. No metal of a pin's own net lies beside it as an obstruction. Beyond the 0.96 um the strap carries on as an obstruction, end to end with the pin's part, because the detailed router's pin access tries pairs of access points along a pin and took over 15 minutes on CML_BIAS's 131 um VBN strap. All other metal, including a pin net's Metal2 inside the slices, is an obstruction, which keeps the router off it. Obstructions on Metal3 are exactly the drawn straps less the pins' parts.
   * - W10
     - Coupling
     - The coupling of X and of X_N to VBN, VBP, VDD and VSS is measured per pin in the wiring table, and each pair should agree within 20%. The rules do not make it equal (see the misses below).

The block that routes these cells sets its Metal2 tracks at a 0.48 um pitch from a site edge and its Metal3 tracks at a 0.42 um pitch from a row edge, which are the tech LEF's grids, so the core's origin must lie on both. It joins the rails to a core ring outside the rows, so that no PDN via stack lands on a cell. An inner strap on row 1 or 8 comes within 0.32 um (Metal3) and 0.275 um (its Metal2 landing) of a row edge, and a PDN via stack on a rail over a buffer would short to it, so a block with the ORFS platform's TopMetal1 stripes must keep them off the CML cells. At 0.2 mA per row and 160 um of rail fed from both ends, the rails of such a ring-fed block drop about 1 mV.

A cell may be placed flipped (SYMMETRY X Y). X then lies right of X_N, and VBN sits 0.48 um from the cell's right edge, which the router handles like any other pin.

Strap model
-----------

The strap model gives the capacitance of each piece of a pin's wiring from extractions of small test structures, and each pin's budget is the sum of the pieces that the rules above allow it. ``python -m swingport.strapmodel`` (or ``make strap-model``) draws the structures with klayout.db on the kit's layers at the rule table's widths, extracts them with Magic and the kit's technology as ``signoff extract`` does, with every coupling kept, and writes ``study/strap_model.csv`` and ``study/pin_budget.csv``. It takes about 12 s on one core.

Every line is drawn 10.56, 21.12 and 42.24 um long. The per-um value comes from the two shorter lines and the end value from what is left of the shortest, and the two longer lines must give the same per-um value within 5%. The lone Metal2 and Metal3 lines must also agree within 5% with the kit's Magic values (width times the area capacitance plus twice the perimeter capacitance), and they agree to 0.01%. The Metal1 fill stands for a slice's Metal1. Its lines are 0.30 um wide, as the slice's Metal1 columns are, at a pitch of 1.76 um, which gives the 17.1% of Metal1 that the CML_BUF_1 slice holds between y 0.43 and 3.35 um. Every line is a whole number of fill pitches long.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 12

   * - Structure
     - Total (fF/um)
     - Coupling (fF/um)
     - End (fF)
   * - Metal2 pin (0.20 um) alone over the substrate
     - 0.0732
     -
     - 0.0070
   * - Metal2 pin pair on the 0.48 um pitch, each line
     - 0.2046
     - 0.1639
     - 0.0070
   * - Metal3 strap (0.20 um) alone over the substrate
     - 0.0651
     -
     - 0.0063
   * - Metal3 strap alone over the Metal1 fill
     - 0.0699
     -
     - 0.0064
   * - Metal3 straps one track apart (0.42 um) over the substrate, each line
     - 0.2441
     - 0.2093
     - 0.0063
   * - Metal3 straps one track apart over the Metal1 fill, each line
     - 0.2477
     - 0.2093
     - 0.0064
   * - Metal3 straps two tracks apart (0.84 um) over the Metal1 fill, each line
     - 0.1036
     - 0.0628
     - 0.0063
   * - Middle of three Metal3 straps one track apart over the Metal1 fill
     - 0.4255
     - 0.4187
     - 0.0064
   * - Via2 landing with its Metal2 and Metal3 end caps, alone (a lump)
     -
     -
     - 0.0660

Total is the whole capacitance of the line with every other conductor held, and coupling is the part of it to the other line (to both neighbours for the middle strap). The differential-mode load of each line of a Metal2 pin pair, its ground part plus twice the coupling, is 0.369 fF/um. Note that Magic couples two straps one track apart by 0.209 fF/um, three times the whole capacitance of a lone strap, so a strap's neighbours set most of its load. The Metal1 fill adds only 0.005 fF/um.

A pin's budget is the wiring that the rules allow it:

   B = nf w c\ :sub:`s` + 2 e\ :sub:`s` + n C\ :sub:`v` + L\ :sub:`p` c\ :sub:`p` + 2 e\ :sub:`p` + L\ :sub:`o` c\ :sub:`r` + L\ :sub:`m` c\ :sub:`m` + L\ :sub:`r` c\ :sub:`r`

.. list-table::
   :header-rows: 1
   :widths: 12 60

   * - Term
     - Meaning
   * - nf w
     - The strap over the cell's nf slices, with w the width of the slice's outline in its lclayout GDS (4.98 um)
   * - c\ :sub:`s`, e\ :sub:`s`
     - Per um and end value of a Metal3 strap over the Metal1 fill, as the middle of three straps one track apart
   * - n C\ :sub:`v`
     - One Via2 landing for each slice, and one more at an output's load end
   * - L\ :sub:`p` c\ :sub:`p`, e\ :sub:`p`
     - The Metal2 pin as a line of a pin pair: 0.72 um for a signal pin (W4, a Via2 landing grown to the area rule) and 2.92 um for VBN and VBP (W2, the pin band)
   * - L\ :sub:`o`
     - An output's strap past the slices to the output end of its load (W8), the distance from the edge of the load's slot to its output column (0.72 um)
   * - L\ :sub:`m` c\ :sub:`m`
     - An output's Metal2 from its lane's centre line to the farthest strap row on its side (0.71 um), as a lone Metal2 line
   * - L\ :sub:`r`
     - The run of VBN or VBP from its pin to the first signal track, where the slices begin
   * - c\ :sub:`r`
     - Per um value of a Metal3 strap over the substrate with a neighbour one track away, for L\ :sub:`o` and L\ :sub:`r`

The budget gives each strap the neighbours that W5 and W7 allow it. A strap over the slices has a strap of another net on the track above and below for its whole length, and a bias run has the other bias strap beside it. The alone figure is the same sum for lone lines, the least that the rules can give. ``python -m swingport.wiring`` holds each pin's Cw sum against its budget.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 12 12 14 14

   * - Cell
     - Pin
     - Strap (um)
     - Pin (um)
     - Run or load end (um)
     - Budget (fF)
     - Alone (fF)
   * - CML_BUF_1
     - A, A_N
     - 9.96
     - 0.72
     - 0.00
     - 4.544
     - 1.002
   * - CML_BUF_1
     - Y, Y_N
     - 9.96
     - 0.72
     - 0.72
     - 4.838
     - 1.167
   * - CML_BUF_1
     - VBN
     - 9.96
     - 2.92
     - 0.96
     - 5.228
     - 1.515
   * - CML_BUF_1
     - VBP
     - 9.96
     - 2.92
     - 0.48
     - 5.111
     - 1.484
   * - CML_BUF_2
     - A, A_N
     - 19.92
     - 0.72
     - 0.00
     - 8.914
     - 1.831
   * - CML_BUF_2
     - Y, Y_N
     - 19.92
     - 0.72
     - 0.72
     - 9.207
     - 1.996
   * - CML_BUF_2
     - VBN
     - 19.92
     - 2.92
     - 0.96
     - 9.598
     - 2.343
   * - CML_BUF_2
     - VBP
     - 19.92
     - 2.92
     - 0.48
     - 9.481
     - 2.312

The alone budgets of the six pins of CML_BUF_1 add up to 7.34 fF (study/pin_budget.csv), above the target of 7.05 fF before any rail, inner net, resistor body or neighbouring strap is counted. The target therefore leaves no room in Magic's model for a cell with rppd loads, whose bodies alone carry 5.6 fF to the substrate.

Wiring tables
-------------

``python -m swingport.wiring CELL ...`` reads the netlist that ``signoff extract signoff/cml.toml CELL`` writes to ``build/extracted/CELL.spice``, copies it to ``build/wiring/CELL/`` and writes a page for each cell ("CML_BUF_1 wiring", "CML_BUF_2 wiring" and "CML_BIAS wiring" in ``doc/wiring/``). ``make wiring`` extracts the three cells and runs it, in about 20 s on two cores. The page's first line names the netlists that it was written from.

Each pin's capacitance comes from simulations of three netlists: the schematic, the extracted netlist, and the extracted netlist without its Cw lines. One copy of the cell is biased as signoff biases it. A buffer gets a CML_BIAS with 60 uA into IREF and its inputs at VDD and VDD - 0.50 V, and CML_BIAS gets 60 uA into IREF. A second copy has every pin driven by a voltage source that follows the first copy's pin, so it sits at the same operating point, and an AC magnitude of 1 V on one pin at a time gives C = Im(I) / (2 pi f). The other pins are AC grounds, as for a library's pin capacitance, and the one VBP node of the fixture cannot feed the pMOS loads' transconductance back into the figure. A buffer's figures are the mean of its two input states. The runs are at tt (25 C) and at 1 MHz. The buffers' figures move by less than 0.6% from 0.1 MHz to 1 GHz, but the amplifiers of CML_BIAS move its VBN by 5% (schematic) and 12% (extracted) at 100 MHz, while between 0.1 and 10 MHz they hold within 0.2%.

.. list-table::
   :header-rows: 1
   :widths: 50 30

   * - Figure
     - Target
   * - Total wiring of CML_BUF_1 (the sum of its Cw lines, signoff's CML_BUF_1.wiring_fF), per two tail fingers
     - At most 7.05 fF
   * - Cw sum of each pin of CML_BUF_1 and CML_BUF_2
     - At most its budget
   * - Node wiring of a true and complement pair, and its coupling to each of VBN, VBP, VDD and VSS
     - \|a - b\| / max(a, b) at most 0.20
   * - Cw by simulation against the Cw sum of each pin
     - Within 10% (a cross-check)
   * - Schematic VBN of CML_BUF_1 against the hand calculation
     - Within 25%

The wiring of a pin is the extracted netlist's capacitance less the schematic's, and it splits into the part that the extracted devices bring by themselves and the part of the Cw lines. The extracted devices carry their drawn drain areas and pre_layout=0, with which the kit's model shortens the gate overlap by 9 nm (8.85 nm in the pMOS), so each finger loses 0.07 to 0.08 fF of overlap on each side against the schematic. A pin whose Cw lines reach only held nets sees exactly their sum. A pin coupled to an inner node that follows it sees less, as Y of CML_BUF_2 does to the common source, which follows Y through an input device at the edge of saturation. A pin coupled to a node that moves against it sees more, as VBN of a buffer does to the tail that it sets and IREF of CML_BIAS does to VREF, the output of its mirror. Such a pin is listed under the page's cross-check with both figures, and it is no miss.

The hand calculation takes VBN of CML_BUF_1, the gate of its tail fingers, which sit in saturation with their source on VSS. The gate formula gives each finger 2/3 W L C\ :sub:`ox` of channel and W C\ :sub:`ov` of overlap on each side, with C\ :sub:`ox` and C\ :sub:`ov` from the kit's toxo, toxovo and lov at tt (a schematic's pre_layout=1). Two fingers give 2.243 fF against 2.435 fF simulated, a ratio of 1.086.

The generator stops with an error on a missing, empty or garbled netlist, a Cw line that it cannot read, a pin missing from either netlist, an extracted port order that differs from the schematic's, a buffer with no budget, a hand calculation out of its bound and a simulation that does not run. It prints every miss with its figure and writes it on the page, but it does not fail on one, so that the pending list can carry it. ``make wiring-test`` runs the tests of both generators, in about 20 s.

Misses
------

Every miss below stands in ``signoff/pending`` with its figure from the pages of ``make wiring``.

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Target
     - Found
   * - CML_BUF_1.wiring_fF at most 7.05 fF per two tail fingers
     - 21.09 fF, of which 5.6 fF is the rppd bodies and 2.6 fF the rails
   * - True and complement node wiring within 20%
     - CML_BUF_1 Y 2.26 against Y_N 3.32 fF (31.7%), CML_BUF_2 Y 7.08 against Y_N 9.13 fF (22.4%)
   * - Coupling of each pair to VBN, VBP, VDD and VSS within 20%
     - 6 of the 8 coupling pairs of CML_BUF_1 and 7 of the 8 of CML_BUF_2 miss, for example A_N couples 0.53 fF to VBN and A 0.03 fF
   * - Each pin within its budget
     - Y_N of CML_BUF_2 holds 9.24 fF against 9.21 fF

The coupling misses follow from the row order. Eight nets fill the eight rows over the slices, so each strap has two neighbours, and X and X_N cannot both have the same ones. Equal coupling needs either fewer strapped nets, for instance a tail and common source of their own in each slice, or a shield row between each pair and its neighbours, which the row height does not hold.
