Row template
============

Every amplegate cell sits on a row 5.04 um high, which is 12 Metal1 pitches of 0.42 um. The row has its own site, AmplegateSite, 0.48 x 5.04 um with SYMMETRY Y and CLASS CORE, so you cannot abut amplegate cells with sg13g2_stdcell cells in one row. The cells are tapless. A separate TAP cell ties the wells and is also the end cap of every row.

Coordinates are in um, with y = 0 on the VSS rail centre of an unflipped row and x = 0 on the left edge of the cell. Rows are flipped in the usual way, so neighbouring rows share a rail and the NWell and pSD bands of two rows meet at the VDD rail. Because NWell and pSD reach past both side edges, a row may end on any cell.

Template numbers
----------------

The numbers below are those that the generator draws. Rule names are those of the SG13G2 layout rules, section 5.1 (NWell), 5.5 (Activ), 5.8 (GatPoly), 5.10 (pSD), 5.14 (Cont), 5.16 (Metal1), 5.17 (Metal2), 5.19 (Via1) and 7.2 (latch-up). Wp is the PMOS finger width.

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - Item
     - Value (um)
     - Rule kept
   * - Row height
     - 5.04, 12 Metal1 pitches of 0.42
     -
   * - Site
     - AmplegateSite, 0.48 x 5.04, SYMMETRY Y, CLASS CORE
     -
   * - Cell width
     - whole sites of 0.48
     -
   * - Metal1 tracks
     - horizontal, pitch 0.42, offset 0
     -
   * - Metal2 tracks
     - vertical, pitch 0.48, offset 0.24
     -
   * - VSS and VDD rails
     - Metal1 0.48 wide, centred on y = 0 and y = 5.04, over the full cell width
     -
   * - NMOS Activ
     - y = 0.30 to 0.30 + Wf
     - Act.b to the mirrored row
   * - PMOS Activ
     - y = 4.72 - Wp to 4.72, with Wp = 1.5 Wf on the 5 nm grid
     - NW.c, pSD.i
   * - NWell
     - y = 2.52 to 5.04, and 0.24 past the left and right edges
     - NW.c, NW.d at a row end
   * - pSD
     - y = 2.52 to 5.04, and 0.08 past the left and right edges, cut away around the NWell tie of TAP
     - pSD.c, pSD.i, pSD.j, pSD.d1
   * - Diffusion contacts
     - 0.16 square at a pitch of 0.34, as many as fit inside the Activ with 0.07 enclosure, centred in the space left
     - Cnt.a, Cnt.b, Cnt.c
   * - Diffusion straps
     - Metal1 0.16 wide over each contact column, with an end cap of 0.05 beyond the last contact. A strap on a rail runs into it. A strap off the rail ends 0.18 from the rail edge, so its contacts start at y = 0.47 on the NMOS side and end at y = 4.57 on the PMOS side. A column whose net has no other piece in the cell (an internal node of a series stack in one shared column) has no contacts and no strap, because no current flows through them and at narrow Wf such a strap is under M1.d.
     - M1.b, M1.c1, M1.d
   * - Routing channel
     - between the NMOS and PMOS Activ, y = 1.30 to 3.22 at Wf 1.00
     -
   * - Channel track wire
     - Metal1 0.21 wide (Via1 0.19 with 0.01 enclosure each side), so a Via1 can land anywhere on it
     - V1.a, V1.c
   * - Channel tracks
     - Metal1 tracks whose 0.21 wire keeps 0.18 from the ends of the NMOS and PMOS straps (1.68, 2.10, 2.52 and 2.94 at Wf 1.00)
     - M1.b
   * - Gate pads
     - GatPoly 0.30 tall (a 0.16 contact with 0.07 enclosure), centred on a Metal1 track at least 0.22 from both Activ regions (half the contact and 0.14). A pad on 1.68 needs Wf of 1.16 or less.
     - Cnt.d, Cnt.e
   * - Gate pitch, contact between
     - 0.51 (GatPoly 0.13, twice 0.11 and a contact of 0.16)
     - Cnt.f
   * - Gate pitch, pads on one track
     - 0.48 (pad 0.30 and 0.18)
     - Gat.b
   * - Gate pitch, pads on different tracks
     - 0.435, where the corners of pads on neighbouring tracks are 0.18 apart
     - Gat.b
   * - Split column
     - an NMOS and a PMOS with different gates under one x, with their pads at least two tracks apart (for example 1.68 and 2.52). Each half runs from its own Activ to its pad. The generator takes Wf of 1.15 or less for such cells, because the 1.68 channel track ends there (listed in signoff/pending)
     - Gat.b
   * - Left and right edges
     - each layer keeps half its spacing rule from the edge: Activ 0.105, GatPoly 0.09, Metal1 0.09, Metal2 0.105
     - Act.b, Gat.b, M1.b, M2.b
   * - Metal2 in a cell
     - vertical, as jumpers from a strap to a channel track and as bridges between the NMOS and PMOS straps of one column. A piece lies on a Metal2 track where the strap's Via1 can move there within 0.145 of its column, and over the column otherwise. Horizontal, 0.20 wide over a net's own channel track, on one row in a cell and only where another net's Metal1 takes that track (see Horizontal Metal2). Every piece is OBS in the LEF.
     - M1.b, M2.a, M2.b
   * - Via1 on a strap
     - pitch 0.41 or more, the strap widened to 0.21 where a via lands, the same contact rows with and without Metal2 straps. The landing is 0.29 long (the via and its end caps) at the channel end of the strap. Where strap and landing together would hold less than 0.09 um2, the landing is 0.43 long and starts 0.18 from the rail edge, so it reaches past a short strap toward the channel (Wf 0.40 to 0.735 on the NMOS side).
     - V1.b, V1.c, V1.c1, M1.d
   * - Pins
     - Metal1, each with at least two Via1 access points on a Metal1 track and a Metal2 track, along the net's channel track or on a vertical pin. An access point needs 0.145 of Metal1 either side of the Metal2 track, and its Metal2 stub and Via2 landing (0.20 x 0.29) keep M2.b from the cell's own Metal2. A vertical pin is Metal1 0.21 wide on the Metal2 track nearest its column within the pin offset, and spans two channel tracks. The pin offset keeps M1.b to the next metal (0.08 at the tightest columns, 0.04 more for each spread step) and is at most 0.185, half the track wire plus half the strap, so that the pin touches or overlaps the strap or stub of its own column. Each pin carries one name.
     - V1.c1, M2.b
   * - TAP cell
     - 0.96 wide, NWell tie to VDD and substrate tie to VSS, both inside the row, the NWell tie at least 0.12 from the side edges and no higher than y = 4.70
     - NW.e, NW.f, pSD.a, pSD.c1, pSD.d1
   * - Tap spacing
     - every Activ lies within 20 of a tie of its own well, with a TAP at both ends of each row and at a spacing that keeps every point within 20 of a TAP in its own row
     - LU.a, LU.b

The CP-SAT router draws the Metal2 inside a cell, and a strap carries a Via1 only where a jumper or a bridge starts. Vias along the whole strap come with the Metal1 plus Metal2 strap option, which the generator refuses in this release (``--strap m1m2``). The router draws the two halves of a split column, each from its own Activ to its pad.

The name of a pin is placed on one pin box, at its first access point, and the other shapes of the pin carry none. Magic made no port of a net that was named on two overlapping pin boxes.

Numbers at three finger widths
------------------------------

The numbers that depend on Wf are listed below at the default and at both limits. Contact positions are the bottom edges of the contacts.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Item
     - Wf 0.40
     - Wf 1.00
     - Wf 1.20
   * - PMOS finger width
     - 0.60
     - 1.50
     - 1.80
   * - NMOS Activ
     - 0.30 to 0.70
     - 0.30 to 1.30
     - 0.30 to 1.50
   * - PMOS Activ
     - 4.12 to 4.72
     - 3.22 to 4.72
     - 2.92 to 4.72
   * - NMOS contacts, column on VSS
     - 0.42
     - 0.38, 0.72, 1.06
     - 0.48, 0.82, 1.16
   * - NMOS contacts, other column
     - 0.47
     - 0.60, 0.94
     - 0.53, 0.87, 1.21
   * - PMOS contacts, column on VDD
     - 4.34
     - 3.38, 3.72, 4.06, 4.40
     - 3.06, 3.40, 3.74, 4.08, 4.42
   * - PMOS contacts, other column
     - 4.30
     - 3.34, 3.68, 4.02, 4.36
     - 3.02, 3.36, 3.70, 4.04, 4.38
   * - Top of the NMOS straps and landings
     - 0.85
     - 1.27
     - 1.42
   * - Bottom of the PMOS straps and landings
     - 4.19
     - 3.29
     - 2.97
   * - Routing channel
     - 0.70 to 4.12
     - 1.30 to 3.22
     - 1.50 to 2.92
   * - Channel tracks
     - 1.26, 1.68, 2.10, 2.52, 2.94, 3.36, 3.78
     - 1.68, 2.10, 2.52, 2.94
     - 2.10, 2.52
   * - Gate pad tracks
     - 1.26, 1.68, 2.10, 2.52, 2.94, 3.36, 3.78
     - 1.68, 2.10, 2.52, 2.94
     - 2.10, 2.52

Finger width
------------

Every transistor of a cell has the same NMOS finger width Wf, and each PMOS finger is 1.5 Wf on the 5 nm grid, which keeps the P/N ratio of the kit's cells. The default Wf is 1.00. You can give a cell its own Wf with the ``wf`` key in library/cells.toml or with ``--wf`` on ``amplegate build``, from 0.40 to 1.20 on the 5 nm grid. A value outside that range or off the grid stops the generator with a message that names it.

The lower limit comes from the NMOS drain contact. A strap that is not on the VSS rail must end 0.18 (M1.b) from the rail edge at 0.24, and with its end cap of 0.05 (M1.c1) the lowest drain contact starts at 0.47. A contact of 0.16 with an Activ enclosure of 0.07 (Cnt.c) then needs the NMOS Activ to reach 0.70, which is Wf 0.40.

The upper limit of 1.20 was set where the channel keeps three Metal1 tracks. That count holds for a minimum-width wire of 0.16 on 1.68, which just keeps 0.18 from NMOS straps that stop at 1.42. The template draws channel wires 0.21 wide so that a Via1 can land on them, and with that wire the channel holds three tracks only up to Wf 1.15 and two (2.10 and 2.52) from 1.155 to 1.20. The three-track case at Wf 1.20 is an expected failure in tests/test_template.py.

.. list-table:: Channel tracks of the drawn 0.21 wire
   :header-rows: 1
   :widths: 30 40 30

   * - Wf
     - Channel tracks
     - Count
   * - 0.40 to 0.47
     - 1.26 to 3.78
     - 7
   * - 0.475 to 0.735
     - 1.26 to 3.36
     - 6
   * - 0.74 to 0.75
     - 1.68 to 3.36
     - 5
   * - 0.755 to 1.085
     - 1.68 to 2.94
     - 4
   * - 1.09 to 1.15
     - 1.68, 2.10, 2.52
     - 3
   * - 1.155 to 1.20
     - 2.10, 2.52
     - 2

Three channel tracks do not route every three-input cell, because each pin also needs two access points (see Pins). The table gives what builds in each band of Wf, from the wf grid stage and from two one-off runs of commit f815191 outside CI. The first built INV, BUF, NAND2, NOR2, NAND3, AOI21, OAI21 and AOI22 at drives 1, 2 and 4 and Wf 0.45 to 1.15 between the grid's points, and the second NOR3, NAND4, NOR4, AOI211 and OAI22 at drives 1 and 2 and Wf 1.10 and 1.15.

.. list-table:: Cells that build by Wf
   :header-rows: 1
   :widths: 20 15 65

   * - Wf
     - Tracks
     - Cells
   * - 0.40 to 1.085
     - 7 to 4
     - every function and drive that was built, each clean
   * - 1.09 to 1.15
     - 3
     - INV, BUF, TIE, NAND2 and NOR2 at every drive that was built, NAND3 at drives 1 and 4, AOI21 at drives 1, 2 and 4. NAND3 at drive 2, OAI21 and AOI22 at drives 1, 2 and 4 end INFEASIBLE at 1.10 and 1.15 and are refused with a message. NOR3, NAND4 and NOR4 build at drive 1 and end INFEASIBLE at drive 2, and AOI211 and OAI22 end INFEASIBLE at drives 1 and 2.
   * - 1.155 to 1.20
     - 2
     - INV and BUF. Every other function ends INFEASIBLE at 1.20, and NAND2 at drive 2 at every step from 1.155.

A cell that ends INFEASIBLE stops with a message that gives the Metal1 tracks and Metal2 rows of its Wf and the tracks that its nets need at one slot. The cells above need three at 1.10 and 1.15, which the channel holds. In a copy whose pin rule asks for no access point each of them routes with one break in three tracks and the Metal2 row, so the two access points of every pin are what they lack.

An inverter needs two tracks, one for its output and one for its gate pin. tests/test_views.py lays out INV_8 at Wf 0.40, 0.74, 1.10 and 1.20 and INV_2 and INV_1 at Wf 1.00. At the tightest column positions the single finger of INV_1 leaves three columns, which are too few for two access points on both pins. With its columns spread (see Placement and routing) its pins reach Metal2 tracks further out, and it builds at 1.44 x 5.04. A signoff run of drc, lvs and lef on INV_1 with TAP, made outside CI, passed. INV_1 is not a cell of the library, and CI only builds it.

Finger count
------------

Drive X gives every transistor of a stage a total width of at least X kit unit inverters (0.74 NMOS, 1.12 PMOS, from the kit's sg13g2_inv_1). The finger count is Nf = ceil(X * 0.74 / Wf), the same for every transistor of the stage, and each schematic line carries the total width with ng = Nf.

The cells are tapless, so a cell must be narrow enough that its middle lies within 20 (LU.a) of the tie of a TAP on either side. The TAP's ties end 0.33 from its side edge, so a cell may be at most 38.88 wide (81 sites). Before it solves, the generator takes the narrowest row that can hold every gate finger of the cell, one gate column a finger between diffusion columns with no break. If that row is wider than 38.88, the generator stops with a message that names the largest drive of the function at that Wf. A cell whose solved placement comes out wider, because of breaks or spread steps, is refused after the solve. At Wf 1.00 the largest drives are 101 for INV and 33 for AOI21.

.. list-table:: Finger counts at Wf 1.00
   :header-rows: 1
   :widths: 12 12 18 18 40

   * - Drive
     - Nf
     - NMOS width
     - PMOS width
     - Cells
   * - 8
     - 6
     - 6.00
     - 9.00
     - INV_8, output stage of BUF_8
   * - 4
     - 3
     - 3.00
     - 4.50
     - NAND2_4, AOI21_4, OAI21_4

Placement and routing
---------------------

The placer and router solve a one-stage cell as one CP-SAT model of OR-Tools, so the placement and the routing are chosen together. The cell is a row of slots at a pitch of 0.255, in which diffusion columns and gate columns alternate, and a diffusion break takes a gap slot of its own. Each slot lies at the smallest x that the spacings below allow from the slots one and two before it, and the first diffusion column lies 0.255 from the left edge. The cell width is that extent rounded up to whole sites. The drawer puts every column where these spacings leave it, so removing one of them moves the drawn columns.

.. list-table:: Column spacings
   :header-rows: 1
   :widths: 14 26 12 12 36

   * - Name
     - Between
     - Slots apart
     - Value (um)
     - Made up of
   * - Cnt.f
     - diffusion and gate
     - 1
     - 0.255
     - half the gate (0.065), Cnt.f and half the contact
   * - Act.b
     - diffusion and gap
     - 1
     - 0.255
     - half the sum of a contact, twice Cnt.c and Act.b
   * - Cnt.b
     - two diffusion columns
     - 2
     - 0.34
     - a contact and Cnt.b
   * - M1.b
     - two diffusion columns
     - 2
     - 0.34
     - a strap and M1.b
   * - Gat.b
     - two gates
     - 2
     - 0.395
     - half the gate, Gat.b and half a gate pad
   * - overlap
     - diffusion and gate
     - 1
     - 0.145
     - half the gate and half the contact
   * - overlap
     - diffusion and gap
     - 1
     - 0.08
     - half the contact
   * - spread
     - two diffusion columns
     - 2
     - 0.51 + 0.04 N
     - the tightest diffusion pitch and N spread steps, used only where no break count routes at N - 1 steps
   * - M1.b
     - diffusion and split gate
     - 1
     - 0.47
     - twice the 0.145 that a wire reaches past its column, and M1.b, so a stub of one net keeps M1.b from the other net's pad wire beside it

The generator lists the candidate placements of a cell, and the model picks exactly one of them. A candidate is a finger pattern, an order of the input pairs and a flip of every NMOS and PMOS. An input that drives one NMOS and one PMOS takes whole gate columns. Transistors left alone on their gates are paired NMOS with PMOS, in schematic order, into split columns, and a cell whose lone NMOS and PMOS do not pair up is refused with a message. In the grouped pattern the fingers of each transistor share one poly comb, and in the mirrored pattern each leg holds one finger of every transistor. Candidates are grouped by their number of diffusion breaks and solved from the fewest. If the model of one break count is proved INFEASIBLE, the next count is solved. Within one count the objective minimises the routed tracks (the Metal1 channel tracks in use and the row of horizontal Metal2, if any), then the width in sites, then twice the Metal2 pieces plus the vertical pins plus the slots of horizontal Metal2. Wire length is not in the objective. In one-off runs on an 8-core machine, made while the finger-width grid was brought in, NAND4 drive 2 at Wf 0.40 took 44 s to prove its optimum with wire length and 5.5 s without it. In the grid run of commit 313b548, NAND4 drive 8 at Wf 0.40 had stopped FEASIBLE at the conflict limit after 2,065 s. Every trunk is instead cut back, when the layout is read out, to the slots that its pieces, pads, shifted jumpers, vertical pins and chosen access points need. No rule of the model is broken by a shorter trunk. Candidates of one count whose columns lie at different positions are solved as models of their own, one for each set of positions. Their objective values have different scales, so the best of them is chosen by comparing (breaks, tracks, width in sites, the rest of the objective) as a tuple.

The router first tries the tightest column positions at every break count. If every model at every break count ends INFEASIBLE, the diffusion columns two slots apart are kept one more step of 0.04 further apart (the spread spacing above), up to 8 steps, and all break counts are tried again. A cell therefore takes more breaks before it takes a spread step. ``make library`` prints ``columns spread N steps`` for a cell with N above 0, and if 8 steps do not route the cell, the build stops with a message that names the cell. No cell of the library needs a spread step. The fault drop_gate_contact_spacing of signoff's faults check removes Cnt.f in a copy of the project. NAND2_4 then builds at the tightest columns, INV_8, AOI21_4 and OAI21_4 route only with their columns spread 3 steps, and drc rejects the layout (Design review, DR-4).

Every pin and every net of two or more pieces is routed on one trunk, which lies on one channel track and spans an interval of slots. At each slot the trunk is Metal1, horizontal Metal2 over the track, or both, joined by a Via1. A diffusion piece reaches its trunk in one of three ways:

* a Metal1 stub from its strap,
* a Metal2 jumper, with a Via1 on the strap, vertical Metal2 and a Via1 that lands on the trunk's Metal1, or no second via where it meets the trunk's horizontal Metal2,
* a Metal2 bridge that joins the NMOS and PMOS straps of its column.

Each poly comb has one gate pad, on the track of its trunk, at one of its gates or between two of them. Each half of a split column has a pad of its own on its net's trunk track, and the PMOS half's track lies at least 0.84 (two tracks) above the NMOS half's (Design review, DR-3). Two slots less than 0.47 apart (twice the 0.145 that a wire reaches past its last column, and M1.b) must not carry different nets on one track, which at the pitch of 0.255 means neighbouring slots. The Metal2 of two nets in one column is kept one track band apart (M2.b). A jumper or bridge that lies on a Metal2 routing track blocks one track of the block router instead of two. The limit on moving its Via1 keeps the via's 0.21 Metal1 at M1.b from the next strap.

A vertical pin keeps the Metal1 of other nets off the tracks just past its ends, in its own slot and in a slot beside it whose wire ends (0.145 past the column) or pin come within M1.b across. Beside a split column the slots are far enough apart for a pin there, which TIEHL needs for its second access point below Wf 0.74 and above 1.04. A vertical pin lies on the Metal2 track nearest its column within the pin offset (see the Pins row of Template numbers), which is at most 0.185, half the track wire plus half the strap. The pin then touches or overlaps the strap or stub of its own column and leaves no Metal1 notch. Without that cap, the first spread build of INV_1 had a notch of 0.01 (M1.b) between its Y pin and its Y stub. The library cells are unchanged by the cap.

Horizontal Metal2
~~~~~~~~~~~~~~~~~

Where a net's trunk would cross another net's Metal1 on its track, for example the stub of a PMOS piece on its way to a lower track, the trunk can leave Metal1 and run over it in horizontal Metal2 on the same track's row. The model holds these rules, and the enumerator checks each of them again:

* Two slots side by side that a trunk covers share a layer, so a change of layer is a slot with both, and a Via1 joins them there. Two such vias keep V1.b (0.41 centre to centre, so not on slots side by side), and a jumper's Via1 onto Metal1 keeps V1.b from the trunk vias of its own net.
* The Metal1 under a trunk via holds M1.d: the trunk's Metal1 runs on to the next slot, or a stub or a vertical pin of the net meets it there.
* A run of horizontal Metal2 is 0.20 wide and ends 0.145 past the centre of its last slot. It spans 0.43 or more between its end slots, so that it holds M2.d (0.72 x 0.20).
* Each run passes, at a slot where it has no Metal1 of its own, another net's Metal1 on its track at that slot or beside it. A net takes horizontal Metal2 only where its Metal1 would not route.
* The horizontal Metal2 of two nets on one row keeps M2.b (slots less than 0.50 apart), and it keeps M2.b from another net's vertical Metal2 within 0.455 in x on its own row and the rows beside it. A net's own jumper or bridge near its run either meets the run or keeps M2.b from it. A jumper that meets a run over a Metal2 track off its column needs the run on over that track.
* No horizontal Metal2 of any net lies within 0.455 in x of an access point on the access point's row or the rows beside it, so the access point's Metal2 stub and Via2 landing keep M2.b from it.
* A pad lands on the trunk's Metal1, and an access point along the trunk needs Metal1 over the slots that hold its via.
* A cell uses one row of horizontal Metal2 at most, and only once every Metal1 channel track is in use. The row counts as a routed track, so a cell takes it only where it saves a break or width, or makes the cell routable at all.
* The row is tried at the tightest column positions only. A cell whose columns spread routes in Metal1 alone. With the row at every spread step, AOI22_1 at Wf 0.80, which routes only with its columns spread 2 steps, took 180.6 s to build in a one-off grid run of the working tree after commit 9b7f934, against 90.9 s with the row at the tightest positions only (one-off run on an 8-core machine), and the faults check, whose Cnt.f fault spreads INV_8, AOI21_4 and OAI21_4 by 3 steps, took 746 s in a one-off signoff run of the same tree. Metal2 rows at spread steps are listed in signoff/pending.

The router solves each set of column positions with Metal1 alone first, where a candidate whose track bound passes the Metal1 tracks is left out. Only where a set of positions is INFEASIBLE that way, and no set of fewer breaks routes, is it solved again with the Metal2 row. Because a Metal2 row needs every Metal1 track in use and one more, a layout with it never beats one without at the same break count, so the result is the same as one solve with the row allowed.

tests/test_route.py checks that NAND2_4, which routes in three Metal1 tracks, takes no horizontal Metal2 in a model that allows it; that without the row the break-free OAI21_4 is INFEASIBLE and with it OPTIMAL; that of a break-free candidate that needs the row and a two-break candidate that does not, in either order, the solver takes the break-free one, and with no Metal2 row the other; that no Metal2 of a library cell comes within M2.b of an access point; and that every horizontal run of a library cell passes another net's Metal1. It also checks the geometry helpers just past each limit (M2.d, the 0.455 reach, the rows beside, V1.b).

The model takes the cut density as a lower bound on the tracks, and the router reports it. The cut density is the largest number of nets crossing a cut between two columns, where a gate pad counts the nets passing its column plus its own track.

Before any model is built, each candidate gets a second lower bound that holds at every spread step. A routed net must cover its diffusion pieces and one gate of each of its combs, so it covers at least the span from its outermost pieces, stretched to the nearest gate of any comb outside it. A net of a lone comb covers one gate of its choice, which adds one to the fewest other nets across that comb. A candidate whose bound exceeds the routed tracks (the channel tracks and one row of horizontal Metal2) is dropped, and if every candidate is dropped the build stops at once with a message that gives the bound, without a spread step. The model also requires the tracks in use to reach the bound of the candidate it picks. At Wf 1.20 the channel gives two tracks and the Metal2 row a third, and the bound is at most 3 at every grid point, so the bound refuses none of them; they end INFEASIBLE in the model (see Finger-width grid).

The solver runs with one worker, a seed of 1 and a limit of 2,000,000 conflicts. The limit is set in conflicts and not in seconds, so the result does not depend on the speed of the machine. A status other than OPTIMAL stops the build of that cell with a message that names the cell and the status, and no layout is written. test_small_conflict_limit_leaves_no_layout in tests/test_route.py solves AOI21_4 with a limit of one conflict and checks that the build stops with a message naming FEASIBLE or UNKNOWN and writes no GDS or LEF.

Before the model of a set of column positions is built, the router tries to prove it INFEASIBLE with a proof model of the same routing (route.ProofModel). In the proof model the choice of one candidate is replaced by the contents of each column, which an automaton holds to the column sequences of the candidates, and there is no objective. Every solution of the full model is also a solution of the proof model, so a set of positions that the proof model ends INFEASIBLE is refused without its full model. A set that it does not refuse is built and solved in full as before, so the layout that is chosen does not change. The proof model runs with the same worker, seed and conflict limit, without the linear relaxation, because it has no objective to bound, and without presolve, which took most of its time (7 of 9 s on AOI22_8 at Wf 0.40). Where the model has no Metal2 row, every horizontal Metal2 slot of the proof model is the constant 0 and the rules that only such a slot can break are left out, as the full model's row count forces them to 0 too. That took the proof of AOI22_8 at Wf 0.40 from about 830,000 constraints to 206,000 (test_proof_without_a_metal2_row_leaves_out_its_rules). The proofs reason about columns that many candidates share, rather than about each candidate. On one core AOI22 drive 1 at Wf 0.80 builds in 14 s with them, and took 115 s without them, most of it in proving the Metal2-row models of two and three breaks INFEASIBLE. tests/test_route.py checks the automaton, that the proof model refuses AOI22_1 where its full model is INFEASIBLE and keeps the layout that routes, that it keeps the pin-to-strap clearance of the rail straps, and that INV_1, NAND2_2, NOR2_2 and AOI21_1 get the same layout with the proofs as without them, with no full model left INFEASIBLE.

.. list-table:: Placements in the library build
   :header-rows: 1
   :widths: 14 12 18 10 10 12 12

   * - Cell
     - Pattern
     - Inputs, left to right
     - Breaks
     - Tracks
     - Metal2 rows
     - Build (s)
   * - INV_8
     - grouped
     - A
     - 0
     - 2
     - 0
     - 0.06
   * - NAND2_4
     - grouped
     - B A
     - 0
     - 3
     - 0
     - 0.16
   * - AOI21_4
     - grouped
     - A2 A1 B1
     - 0
     - 4
     - 0
     - 0.42
   * - OAI21_4
     - grouped
     - A1 A2 B1
     - 0
     - 5
     - 1
     - 2.51
   * - BUF_8
     - two stages
     - A A_B
     - 0
     - 2
     - 0
     - 0.18
   * - TIEHL
     - split
     - HI/LO
     - 0
     - 3
     - 0
     - 0.01
   * - NAND4_2
     - grouped
     - A B C D
     - 1
     - 4
     - 0
     - 1.28
   * - NOR3_2
     - grouped
     - C B A
     - 1
     - 4
     - 0
     - 0.42
   * - AOI22_2
     - grouped
     - B2 B1 A1 A2
     - 2
     - 4
     - 0
     - 8.70

The build times are of the placement and routing solve alone, from one run of this table on an 8-core machine of the code of commit d5598d9. The tracks count the Metal2 row. TIEHL's input column gives the NMOS and PMOS gate nets of its split column.

Every cell of the library routes at spread 0. OAI21_4 routes without a break over one row of horizontal Metal2: its output Y runs in Metal2 on the top channel track past the PMOS stubs of the pull-up node, and in Metal1 where its access points lie. With Metal1 alone no break-free placement gives every pin two access points in four tracks, and it took two breaks and 6.24 um (31.45 um2). No other cell of the library takes horizontal Metal2.

Pins and straps
~~~~~~~~~~~~~~~

The strap ends follow Wf, while the channel tracks stay on the 0.42 pitch, so the gap between a strap and the Metal1 on the nearest track changes from one Wf to the next. Each such spacing is a named entry of the clearance table in amplegate/template.py, which the template, the model and the exhaustive enumeration read:

.. list-table:: Clearances across the channel
   :header-rows: 1
   :widths: 25 15 60

   * - Kinds
     - Rule
     - Kept by
   * - strap and rail
     - M1.b
     - the template, which starts the contact rows and Via1 landings of an off-rail strap 0.18 from the rail edge, with the end cap
   * - track wire and strap
     - M1.b
     - the template, which takes only tracks whose 0.21 wire keeps 0.18 from every strap end
   * - vertical pin and strap
     - M1.b
     - the model, which keeps a vertical pin off every rail strap, strap and Via1 landing that its end would come within 0.18 of, by the kit's Euclidean measure
   * - gate pad and Activ
     - Cnt.e
     - the template, which takes as pad tracks only those whose gate contact lies 0.14 from both Activ regions

A vertical pin reaches 0.145 past its tracks (a Via1 with its end caps), which is 0.04 further than a track wire. From Wf 0.675 to 0.735 the first track is 1.26 and the VSS rail strap ends at 0.94 to 0.965, so a pin that starts at 1.115 lay 0.15 to 0.175 from it, and INV_1, NAND2_2 and six other cells at Wf 0.70 failed M1.b in the kit's DRC before the second entry existed. The model now keeps the pin off the straps that it would come near, or moves it to another track, at every Wf. Where no placement keeps the entry, the build stops with a message that names the Wf and the rule. A strap of the pin's own net that a stub joins to its trunk merges with the stub and is exempt.

The pin entry binds at 50 of the 161 widths on the 5 nm grid: 0.425 to 0.47 and 0.705 to 0.75 on the PMOS side, 0.675 to 0.735 on the NMOS side, 1.035 to 1.085 on the PMOS side and 1.08 to 1.15 on the NMOS side, where a pin straight over a strap would come within 0.18 of it. tests/test_route.py fixes the pins of INV_1 at Wf 0.72 as a model without the entry places them (0.155 from a VSS rail strap) and shows that the model keeps that placement with the entry at 0.155 and refuses it at 0.160. It also builds INV_1 at every step from 0.675 to 0.735 and runs a Euclidean M1.b space check of KLayout on the drawn Metal1.

Stage by stage
~~~~~~~~~~~~~~

A cell of more than one stage is split into one schematic for each stage, whose ports are the stage's inputs and its output (BUF_8: ``A_B`` from ``A``, then ``X`` from ``A_B``). Each stage is placed and routed as a cell of its own, in the order of the topology, and must end OPTIMAL. Any other status stops the build with a message that names the stage, for example ``BUF_8 stage 1 of 2 (A_B from A): the placement and routing solve ended UNKNOWN``, and no layout is written. The stage placements are then put side by side, each as placed or turned, with a shared diffusion column where the ends of two stages are equal and with a break in any case. These joins are grouped by their breaks and routed like the candidates of a one-stage cell, so a break is taken before a spread step, and the solve must also end OPTIMAL. The two stages of BUF_8 share a rail column, so BUF_8 has no break. When only the best shared join was routed, BUF_1 needed 5 spread steps where the whole-cell enumeration found one break and no spread. test_stopped_stage_solve_names_the_stage_and_leaves_no_layout in tests/test_stages.py stops the first stage of BUF_8 at one conflict.

The enumeration check searches the whole of such a cell, every join of every stage's candidates, so it also shows where placing stage by stage costs a break or a track.

Exhaustive enumeration
~~~~~~~~~~~~~~~~~~~~~~

amplegate/enumerate.py searches the same placement and routing model without CP-SAT, as a check on the least breaks and tracks that the solver reports. It takes the candidates, the column positions and the geometry helpers of the placer and the router, and states the rules of the model again as checks of its own. It refuses a cell of more than six transistors (schematic lines) with a message.

The enumeration walks every spread step, break count, finger pattern, order and flip, in the order of the solver. At each break count it asks whether any candidate routes in at most N tracks in use, for N from the least cut density up to the routed tracks (the Metal1 tracks alone at a spread step), and the first N at which one routes is the answer. A candidate denser than N fails at once. The others are searched in turns of 5,000 search steps, every other turn going to the first candidate still searching and the turns between going round all of them, and the walk at N stops as soon as one candidate routes. Whether any candidate routes does not depend on the order of the searches, so the turns change the steps walked and never the answer. They matter because a failing proof can cost a million steps: NOR3_2 walked 9.9 million steps when each candidate was proved to fail before the next began, and 1.5 million in turns. For each candidate it searches the routing slot by slot from the left. At each slot it chooses which routed nets cover the slot, with the trunk track chosen where a net's cover starts and the layers on the trunk's row (Metal1, horizontal Metal2 or both), then the pads, the stub, jumper or bridge of each diffusion column, and the vertical pins. The rules that read the whole of a slot (shared layers, vias, runs, landings) are judged once the slot is filled. An access point is counted once the search has passed every slot that it depends on. A branch is cut only where a rule of the model is already broken, or where a pin can no longer reach two access points. A net covers a slot that nothing needs only where a pin, a pad, a jumper or a run of horizontal Metal2 can still use it, because metal there can only block. A cover, pad or pin option that must clash with metal already placed (another net's Metal1 on its row at the slot or beside it, more tracks or Metal2 rows than the limit, a pad off the net's cover) is left out before it takes a step, because the slot would refuse it. A state after a stage that failed before fails again, if it has as many access points found and no more tracks in use. test_failed_states_change_no_answer checks on NOR2_1 that forgetting the failed states gives the same answers.

Horizontal Metal2 made the search larger. Three things keep it within CI's budget. The limits are counted up, so a candidate that routes nowhere is searched only up to the least limit at which another routes, never at every larger one. The proofs at the top limit, with the Metal2 row, are the costliest (up to 1.4 million steps a candidate of AOI21_1 against 1,000 to 12,000 at three tracks), so counting down from the top would walk more. Below the routed tracks no slot is given horizontal Metal2, because the row needs every Metal1 track in use and one more. And the layers of a slot are only those that the slot's own rules can still pass: after Metal1 alone comes Metal1 (with or without Metal2), after Metal2 alone comes Metal2, and a run that has not yet held M2.d runs on. An option left out would fail when the slot is judged, or reach the same state as one kept, where a stub, pad or pin adds the Metal1 later. test_layer_options_left_out_change_no_answer compares the answers with every layer tried, at the routed tracks and one below, on the first two break-free candidates of OAI21_3 at Wf 0.80 (which route only over the Metal2 row) and the four of NAND2_1.

A vertical pin keeps the pin-to-strap clearance as the model does. The rail straps and the straps of other nets are fixed by the candidate and are judged when the pin is placed. A strap of the pin's own net, which a stub exempts, and a Via1 landing are judged once their column is decided, at the pin's slot or at the next slot. A pin can come near a strap only in its own slot or the slot beside it at every column pitch of the placer, and a geometry where it reaches further stops the enumeration with a message.

The search walks the M1.b and M2.b rules between one net's runs only between slots side by side, which holds at every column pitch of the placer (0.255 or more). Column positions closer than that stop the enumeration with a message (test_runs_across_a_slot_are_refused).

The search stops after 50,000,000 search steps, a count and not seconds. Reaching that limit is a failure with a message that ends "so it proves nothing", never a result. The enumeration reports the least breaks, the least tracks at those breaks, and the spread steps.

``make enumeration`` compares the solver's (breaks, tracks, spread) with the enumerator's for every logic cell of library/cells.toml of at most six transistors, and for every case of tests/cases/enumeration.toml: NAND3, NOR2 and AOI21 at Nf 1, 2 and 3 (drives 1 to 3 at Wf 1.00), and cells at other finger widths, among them OAI21_3 at Wf 0.80, which routes without a break only over a row of horizontal Metal2, and NAND3_1 at Wf 1.20, which routes in neither. A case that disagrees stays in with a ``miss`` key and is listed in signoff/pending. A miss with ``solver`` and ``enumerator`` figures must hold exactly those, and a miss without them must still disagree.

The cases run as parallel jobs with ``make -j`` over the cores, each in its own run folder under build/enumeration/run/. The ten longest cases start first, in a fixed order, and the others follow seven to a process. ``python -m amplegate.enumeration collect`` then judges every result and writes the whole table to build/enumeration.md in the order of the library and the case file. A case with no result, a garbled result or a crash fails the stage and shows as "no result" in the table. The stage prints the CPU seconds of the cases and of the unit tests beside its wall time. tests/test_enumeration.py tests the jobs, the collect step and its judgement. tests/test_enumerate.py holds the enumerator's own tests, which run as two jobs beside the cases:

* each break-free candidate of NOR2_2 and NAND2_4 solved alone by CP-SAT and by the enumerator,
* the refusal of 7 and 8 transistors, of an empty network and of a port that reaches no transistor,
* the step limit (test_step_limit_is_a_failure),
* the least tracks of two candidates, found in either order,
* turns of 1, 86, 87, 88 and 20,000 steps around a routing found at step 87, and the answers of the walk in turns against a plain walk on five small cells,
* the options left out, which change no answer at any limit on NOR2_2, NAND2_1 and TIEHL at Wf 0.60.

The solver and the enumerator agree on every case, so no case carries a ``miss`` key. OAI21_4 and OAI21_3_WF080 route without a break over the Metal2 row, in five tracks in both. Every case routes at spread 0 except INV_1 and BUF_1_WF120, which both place with their columns spread 7 and 2 steps. The break-free candidates of NOR3_2 are denser than its five routed tracks and fail at once, and its 1-break candidates must be shown to fail at four tracks before one routes. Input swaps, such as A, B and C of NOR3, give no smaller search, because the schematic's series stack fixes the order of the inputs: no two candidates of NOR3_2, NAND3_2, AOI21_1 or OAI21_4 are the same columns under another naming of the inputs. The left-right mirror of a candidate is not used either, because the column positions are packed from the left edge and several rules are read left to right.

.. list-table:: Solver and enumeration in the CI run of commit 1b7fdfd (build/enumeration.md)
   :header-rows: 1

   * - Case
     - From
     - Nf
     - Solver breaks, tracks, spread
     - Enumerator breaks, tracks, spread
     - Candidates walked
     - Search steps
     - Solver (s)
     - Enumeration (s)
   * - INV_8
     - library
     - 6
     - (0, 2, 0)
     - (0, 2, 0)
     - 4
     - 2020
     - 0.2
     - 0.1
   * - NAND2_4
     - library
     - 3
     - (0, 3, 0)
     - (0, 3, 0)
     - 8
     - 83222
     - 0.4
     - 1.8
   * - AOI21_4
     - library
     - 3
     - (0, 4, 0)
     - (0, 4, 0)
     - 8
     - 417340
     - 0.7
     - 10.3
   * - OAI21_4
     - library
     - 3
     - (0, 5, 0)
     - (0, 5, 0)
     - 8
     - 1390299
     - 5.4
     - 25.6
   * - BUF_8
     - library
     - 2 + 6
     - (0, 2, 0)
     - (0, 2, 0)
     - 1
     - 6583
     - 0.3
     - 0.1
   * - TIEHL
     - library
     - 1
     - (0, 3, 0)
     - (0, 3, 0)
     - 4
     - 1222
     - 0.0
     - 0.0
   * - NOR3_2
     - library
     - 2
     - (1, 4, 0)
     - (1, 4, 0)
     - 68
     - 1466114
     - 0.9
     - 31.1
   * - NAND3_1
     - tests/cases
     - 1
     - (0, 4, 0)
     - (0, 4, 0)
     - 4
     - 119160
     - 0.2
     - 1.7
   * - NAND3_2
     - tests/cases
     - 2
     - (1, 4, 0)
     - (1, 4, 0)
     - 68
     - 980595
     - 0.7
     - 17.1
   * - NAND3_3
     - tests/cases
     - 3
     - (0, 4, 0)
     - (0, 4, 0)
     - 8
     - 491372
     - 0.7
     - 8.9
   * - NOR2_1
     - tests/cases
     - 1
     - (0, 3, 0)
     - (0, 3, 0)
     - 4
     - 30597
     - 0.1
     - 0.6
   * - NOR2_2
     - tests/cases
     - 2
     - (0, 3, 0)
     - (0, 3, 0)
     - 8
     - 12140
     - 0.2
     - 0.2
   * - NOR2_3
     - tests/cases
     - 3
     - (0, 3, 0)
     - (0, 3, 0)
     - 8
     - 37719
     - 0.3
     - 0.8
   * - AOI21_1
     - tests/cases
     - 1
     - (1, 4, 0)
     - (1, 4, 0)
     - 60
     - 2395801
     - 1.1
     - 41.0
   * - AOI21_2
     - tests/cases
     - 2
     - (1, 4, 0)
     - (1, 4, 0)
     - 68
     - 1048202
     - 0.7
     - 17.9
   * - AOI21_3
     - tests/cases
     - 3
     - (0, 4, 0)
     - (0, 4, 0)
     - 8
     - 417340
     - 0.7
     - 8.2
   * - INV_1
     - tests/cases
     - 1
     - (0, 2, 7)
     - (0, 2, 7)
     - 32
     - 96082
     - 0.1
     - 1.7
   * - NAND2_1
     - tests/cases
     - 1
     - (0, 3, 0)
     - (0, 3, 0)
     - 4
     - 14616
     - 0.1
     - 0.2
   * - TIEHL_WF060
     - tests/cases
     - 2
     - (0, 4, 0)
     - (0, 4, 0)
     - 4
     - 14022
     - 0.1
     - 0.2
   * - TIEHL_WF110
     - tests/cases
     - 1
     - (0, 3, 0)
     - (0, 3, 0)
     - 4
     - 510
     - 0.0
     - 0.0
   * - BUF_4_WF080
     - tests/cases
     - 1 + 4
     - (0, 3, 0)
     - (0, 3, 0)
     - 1
     - 11757
     - 0.3
     - 0.2
   * - BUF_8_WF080
     - tests/cases
     - 2 + 8
     - (0, 2, 0)
     - (0, 2, 0)
     - 1
     - 8490
     - 0.5
     - 0.2
   * - BUF_1
     - tests/cases
     - 1 + 1
     - (1, 3, 0)
     - (1, 3, 0)
     - 17
     - 154656
     - 0.3
     - 2.6
   * - BUF_1_WF120
     - tests/cases
     - 1 + 1
     - (1, 2, 2)
     - (1, 2, 2)
     - 51
     - 102947
     - 0.2
     - 1.9
   * - BUF_4_WF120
     - tests/cases
     - 1 + 3
     - (1, 2, 0)
     - (1, 2, 0)
     - 17
     - 13595
     - 0.2
     - 0.2
   * - OAI21_3_WF080
     - tests/cases
     - 3
     - (0, 5, 0)
     - (0, 5, 0)
     - 8
     - 1390299
     - 4.0
     - 27.1
   * - NAND3_1_WF120
     - tests/cases
     - 1
     - none
     - none
     - 3456
     - 1063811
     - 0.9
     - 16.7
   * - INV_1_WF072
     - tests/cases
     - 2
     - (0, 2, 0)
     - (0, 2, 0)
     - 4
     - 5594
     - 0.1
     - 0.1
   * - NOR2_1_WF072
     - tests/cases
     - 2
     - (0, 3, 0)
     - (0, 3, 0)
     - 8
     - 41273
     - 0.5
     - 1.1
   * - NAND2_1_WF110
     - tests/cases
     - 1
     - (0, 3, 0)
     - (0, 3, 0)
     - 4
     - 5461
     - 0.1
     - 0.1

TAP cell
--------

TAP is 0.96 wide (two sites) and is drawn at the default Wf of 1.00. Its LEF class is CORE WELLTAP, and signoff takes it as both the tap and the end cap.

The NWell tie is N+ Activ 0.30 wide, centred at x = 0.48 from y = 3.22 to 4.70, so it lies 0.33 from each side edge. The pSD band is cut away around it with 0.03 of clearance (pSD.d1), from y = 3.19 to 4.73. The tie stops 0.34 below the row edge (pSD.a and pSD.d1), so the pSD above the cut is 0.31 wide on its own, whatever the TAP of the flipped row draws beside it. When the cut ran to the row edge, the abutment check of signoff found a pSD sliver 0.12 wide (pSD.a) where a TAP met a TAP of the flipped row at an offset of 0.48. The substrate tie is P+ Activ of the same width over the NMOS band (y = 0.30 to 1.30), in its own pSD with 0.03 of enclosure (pSD.c1). Both ties carry the contact rows of a rail column and are tied to their rails by Metal1 straps, the NWell tie to VDD and the substrate tie to VSS.

You must place a TAP at both ends of every row and often enough that every point of the row lies within 20 um of a TAP in that row (LU.a, LU.b).

Finger-width grid
-----------------

Every value of function, drive and Wf that the generator accepts must give a clean cell or a listed miss, so ``make check`` builds a fixed grid of cells over the ends and the middle of each range and judges them in the kit's DRC and LVS. The grid is tests/cases/wf_grid.toml, and its cells are named FUNCTION_DRIVE_Wnnn with nnn the Wf in hundredths (NAND4_8_W040), or Wnnnn in thousandths for a Wf off the 0.01 grid (NAND3_2_W0735).

.. list-table:: Points of the grid
   :header-rows: 1
   :widths: 30 30 40

   * - Functions
     - Drive
     - Wf
   * - INV, NAND2 to NAND4, NOR2 to NOR4, AOI21, AOI22, AOI211, OAI21, OAI22
     - 1
     - 0.40, 0.80, 1.20
   * - the same
     - 2
     - 0.40, 0.60, 0.80, 1.00, 1.20
   * - the same
     - 8
     - 0.40, 1.20
   * - NAND3 and NOR3
     - 2
     - 0.475, 0.48, 0.735 and 0.74, on both sides of each change of the Via1 landings
   * - TIE
     - 1
     - 0.40, 0.80, 1.15, and 1.20, which must be refused
   * - BUF
     - 1, 2 and 8
     - 0.80 at drive 1, and 0.40, 0.80 and 1.20 at drives 2 and 8
   * - INV and AOI21
     - 101 and 33, and 102 and 34, which must be refused
     - 1.00
   * - DFRQ
     - 2, which must be refused
     - 1.00
   * - NOR2 at drive 1, OAI21, AOI22 and BUF at drive 2, BUF at drives 1 and 4
     - as given
     - 0.70, where a sweep between the grid's points found them dirty (see Pins and straps under Placement and routing)
   * - AOI22
     - 1
     - 0.85, 0.90, 0.95, 1.00 and 1.05
   * - NAND3, OAI21 and AOI22
     - 2
     - 1.10 and 1.15, the widest Wf with three channel tracks
   * - INV (sweep)
     - 1
     - every 5 nm step from 0.40 to 1.20
   * - NAND2 (sweep)
     - 2
     - every 5 nm step from 0.40 to 1.20

INV_1 and NAND2_2 carry the geometry that every cell shares: the rails, the straps of both kinds, the contact rows, the gate pads and pins on each channel track. A spacing that changes with Wf can break between any two steps, so they are built at every step. The grid gives them as ``[[sweep]]`` tables with a function, a drive and the first and last Wf, and a step that is also a point of the grid is built once, as that point.

``make grid`` writes one make target for each costly grid point, one for each group of cheap grid points and one for each batch of 12 sweep points, and runs them with ``make -j`` and the core count. The cost of a point is estimated from its schematic alone (columns times nets times the factorial of the inputs), the targets are listed costliest first so that the long builds start first, and grid points of a cost under 6,000 share a process, up to 12 of them. A costly point is built by ``amplegate.grid one`` into its own run folder under build/grid/run/, and a group or batch is built by ``amplegate.grid batch``, which builds its points one after another in one process, each into its own run folder, because a small cell builds in about 0.1 s and a process takes about 0.65 s to start. Each build writes result.json in its run folder with the status, the build time and the figures of the build. A point that must be refused passes only if the generator stops with a message that contains the words given in the grid. A failed build is printed with its message and has no layout. ``amplegate.grid collect`` then copies every built cell and a TAP into build/grid/, writes build/grid/builds.md and prints the tables and the build times. ``signoff run signoff/wfgrid.toml --only drc,lvs,lef`` judges every cell that must build, each placed between TAP cells, and a cell without a layout fails all three checks. Every such miss is a row of signoff/pending. ``amplegate.grid report`` reads signoff's report.json and prints the grid and the sweeps by Wf as clean, dirty, without a layout and refused, into build/grid/judged.md.

signoff/wfgrid.toml is written from the grid by ``python -m amplegate.grid config``, and tests/test_grid.py fails when the committed file differs from what it writes. Edit the grid and run it again rather than editing the configuration.

The tables below are from the wf grid stage of the CI run of commit 1b7fdfd (a fresh clone with an empty HOME, held to 2 cores), as build/grid/judged.md gives them. The CI run of commit 21e5939 gave the same tables. The grid's points at Wf 1.00 and 1.20 that are refused are the drives past the tap rule and DFRQ. Every built cell passed drc, lvs and lef, and no cell was dirty.

.. list-table:: Grid by Wf
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Wf
     - Points
     - Clean
     - Dirty
     - No layout
     - Refused
   * - 0.40
     - 39
     - 39
     - 0
     - 0
     - 0
   * - 0.475
     - 2
     - 2
     - 0
     - 0
     - 0
   * - 0.48
     - 2
     - 2
     - 0
     - 0
     - 0
   * - 0.60
     - 12
     - 12
     - 0
     - 0
     - 0
   * - 0.70
     - 6
     - 6
     - 0
     - 0
     - 0
   * - 0.735
     - 2
     - 2
     - 0
     - 0
     - 0
   * - 0.74
     - 2
     - 2
     - 0
     - 0
     - 0
   * - 0.80
     - 28
     - 28
     - 0
     - 0
     - 0
   * - 0.85
     - 1
     - 1
     - 0
     - 0
     - 0
   * - 0.90
     - 1
     - 1
     - 0
     - 0
     - 0
   * - 0.95
     - 1
     - 1
     - 0
     - 0
     - 0
   * - 1.00
     - 18
     - 15
     - 0
     - 0
     - 3
   * - 1.05
     - 1
     - 1
     - 0
     - 0
     - 0
   * - 1.10
     - 3
     - 0
     - 0
     - 3
     - 0
   * - 1.15
     - 4
     - 1
     - 0
     - 3
     - 0
   * - 1.20
     - 39
     - 5
     - 0
     - 33
     - 1

The sweeps of INV_1 and NAND2_2 count the grid's own points of those cells too.

.. list-table:: Sweeps by Wf
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Wf
     - Points
     - Clean
     - Dirty
     - No layout
     - Refused
   * - 0.40 to 1.15
     - 302
     - 302
     - 0
     - 0
     - 0
   * - 1.155 to 1.20
     - 20
     - 10
     - 0
     - 10
     - 0

Above Wf 1.15 NAND2_2 ends INFEASIBLE at every step for its pins, as at 1.20, and INV_1 builds. Each point without a layout is a row of signoff/pending.

Six points route only over the row of horizontal Metal2, with fewer breaks or less width than with Metal1 alone in the CI run of commit c71e4a7:

.. list-table:: Grid points with the Metal2 row
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Breaks and tracks before
     - Breaks and tracks now
     - Width before and now (um)
   * - NAND4_1_W040
     - 1, 4
     - 0, 8
     - 5.28, 4.80
   * - NOR4_1_W040
     - 1, 4
     - 0, 8
     - 5.28, 4.80
   * - AOI211_1_W040
     - 1, 5
     - 0, 8
     - 5.28, 4.80
   * - AOI211_2_W040
     - 1, 4
     - 0, 8
     - 9.60, 9.12
   * - AOI211_2_W080
     - 3, 4, spread 1 step
     - 2, 5
     - 6.72, 5.76
   * - AOI211_2_W100
     - 3, 4, spread 1 step
     - 2, 5
     - 6.72, 5.76

At Wf 1.20 only INV and BUF build. The channel there holds two Metal1 tracks and the Metal2 row a third, and every other function ends INFEASIBLE at every drive of the grid. In a one-off run of commit d5598d9, in a copy whose pin rule asks for no access point, drive 1 of every function and NAND2 and NOR2 at drives 2 and 8 route, so the two access points of every pin are what they lack; the other 18 points end INFEASIBLE even then. signoff/pending lists the 33 points with these reasons.

The build times of that run, each build a process on one core with two at a time, were under 20 s for all but eight points:

.. list-table:: Builds over 20 s
   :header-rows: 1
   :widths: 30 20 25 25

   * - Cell
     - Build (s)
     - Breaks, spread
     - Metal2 rows
   * - AOI211_2_W080
     - 68.18
     - 2, 0
     - 1
   * - AOI211_2_W100
     - 64.78
     - 2, 0
     - 1
   * - AOI211_8_W040
     - 58.98
     - 0, 0
     - 0
   * - NAND4_8_W040
     - 50.40
     - 0, 0
     - 0
   * - NOR4_8_W040
     - 46.68
     - 0, 0
     - 0
   * - OAI22_8_W040
     - 24.77
     - 0, 0
     - 0
   * - AOI22_8_W040
     - 24.06
     - 0, 0
     - 0
   * - AOI211_2_W040
     - 20.40
     - 0, 0
     - 1

AOI22 at drive 1 from Wf 0.80 to 1.05 and OAI22 at drive 1 at Wf 0.80 route only with their columns spread two steps, so every break count is first proved INFEASIBLE at the tighter positions. The proof model (see Placement and routing) brought AOI22_1 from 86 to 138 s to 13 to 16 s at those widths and OAI22_1_W080 from 118 s to 15 s, against ``make grid`` of commit 033d1d5 with 4 jobs on an 8-core machine. AOI211 at drive 2 at Wf 0.80 and 1.00 spends its time in the full model of two breaks with the Metal2 row, which routes. Each point over 20 s is a row of signoff/pending. In the CI run of commit 1b7fdfd the wf grid stage took 611 s, against 679 s in that of commit 21e5939, and is over its budget of 540 s on 2 cores (listed in signoff/pending). The builds took about 475 s of it and signoff's drc, lvs and lef 136 s. The eight slowest builds spend most of their time in the full model's search for its optimum, which was left as it is so that no layout changes (AOI211_8_W040 took 46,573 conflicts, AOI211_2_W080 72,050). By their builds (90 s on one core), the start of their 27 batch processes and their share of signoff's drc, lvs and lef (314 of 472 cells), the sweeps take about 140 s of it.
