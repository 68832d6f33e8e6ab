tunedslice reference manual
===========================

Slice frame
-----------

A slice is two rows of the kit's core site stacked as a mirrored pair: the bottom row has its VSS
rail on the bottom edge, the top row has its VSS rail on the top edge, and both share the VDD rail on
the middle line. NMOS devices sit next to the VSS edges and PMOS devices next to VDD, in one NWell band
that runs from the left edge to the right edge. Each row is drawn in the same row coordinates (VSS at 0,
VDD at 3.78 um), and the top row is mirrored about the middle line.

Every number of the frame is read from ``spec/template.toml``. slicegen refuses the file when a key is
missing, unknown or garbled, when a length is off the 5 nm grid, when a track is off its pitch, and
when a frame number breaks a kit rule that holds for the frame alone (Cnt.c and pSD.c1 around the
substrate ties, pSD.j between their pSD and the NMOS gates, NW.e around the NWell tie, pSD.d1 and
Cnt.g1 between the PMOS pSD and the NWell tie, pSD.i above the PMOS gates).

.. list-table:: Frame
   :header-rows: 1

   * - Item
     - Value
   * - Pitch
     - 0.48 um; the partial-product and ripple-carry families are 16 pitches (7.68 um) wide, the width
       that PP_AND_FA's devices need (doc/sizing.rst, section Family width)
   * - Height
     - 7.56 um, 18 Metal3 pitches of 0.42 um
   * - Rails
     - Metal1, 0.44 um wide: VSS centred on the bottom and top edges, VDD on the middle line
   * - NWell
     - 2.08 um each side of the middle line, edge to edge
   * - pSD of the PMOS
     - from 0.18 um to 2.08 um each side of the middle line
   * - NWell tie
     - Activ 0.30 um high under VDD, 0.24 um short of each side, contacted along its length
   * - Substrate tie
     - under each VSS rail, drawn as the kit's cells draw theirs: Activ 0.30 um high and pSD 0.36 um
       high, both centred on the edge, the full width, pSD 0.07 um past each side, contacts on the
       half-pitch points under the rail
   * - NMOS
     - Activ from 0.48 um above the VSS edge
   * - PMOS
     - Activ up to 0.58 um short of the middle line
   * - Boundary
     - prBoundary on the outline

The substrate ties and the rails cross the top and bottom edges, so abutted slices, and kit rows abutted
to a slice, share one tie band and one rail. Each slice joins its two VSS rails with a Metal2 strap
that lands on Metal1 tabs through Via1, 0.30 um in from each edge, so that a tile has one VSS net
through its metal alone. signoff's LVS does not show this, because Magic also joins the rails through
the substrate. The metal-join check, described below, fails a rail that only the substrate joins.

The template also holds the port plan of each family under ``[ports.FAMILY]``: the family's width (a
key of ``[widths]``), its slices, and for each edge the port on each track, named by the track's key.
Every track that a family uses on one edge it also uses on the opposite edge. slicegen refuses a plan
that breaks this, names an unknown track or a track of the other kind of edge, or gives a port name
that is no identifier, and a test draws every slice and compares its pins with its family's plan. The
slice check reads the same plan.

Ripple-carry port plan
----------------------

.. list-table:: Ports of the ripple-carry family
   :header-rows: 1

   * - Port
     - Direction
     - Layer and track
     - Edges
   * - A
     - through
     - Metal2, tA = 0.96 um
     - top and bottom
   * - X
     - input, through
     - Metal2, tC = 3.84 um
     - top and bottom
   * - Y
     - input
     - Metal2, tS = 4.80 um
     - top
   * - S
     - output
     - Metal2, tS = 4.80 um
     - bottom
   * - CI
     - input
     - Metal3, yC = 2.52 um
     - right
   * - CO
     - output
     - Metal3, yC = 2.52 um
     - left
   * - VDD, VSS
     - supply
     - Metal1 rails
     - left and right

Each pin is a 0.20 um wide shape on the pin purpose of its layer, 0.48 um deep from its edge, with a
text label of the port name.

Devices and wiring
------------------

Devices are drawn as strips. A strip is a row of gate columns whose GatPoly runs from below the NMOS
Activ through the channel to above the PMOS Activ, with contacted diffusion or shared diffusion between
neighbouring gates. A contacted node lies 0.255 um from each gate centre. Where a gate is wider than its
neighbour across a contact, its Activ reaches 0.23 um beyond its gate (Act.c) and the narrower device's
diffusion steps down after that.

The channel between NMOS and PMOS holds four Metal1 lanes, 0.21 um high at a pitch of 0.39 um (row
heights 1.15, 1.54, 1.93 and 2.32 um). The lane nearest the NMOS joins the NMOS copies of a node that
appears twice in a strip, and the lane nearest the PMOS does the same for the PMOS. The middle lanes
carry the gate inputs. Two gates of one input that are neighbours across a contact are joined by a poly
bridge at a lane, with one contact on the bridge.

Inner wiring uses Metal1 and Via1, Metal2 columns off the reserved tracks, and short Metal3 jogs off the
reserved Metal3 tracks. A jog is used where a Metal2 column must cross another column, and it never
reaches an edge, so it meets nothing in a neighbouring slice.

A slice places its Metal2 columns after its strips. The template's tracks and the drains that carry a
via are taken first. Each inner column then goes on the first free pitch column within the reach of its
lanes, searched from the end nearer its gates, where free means at least 0.41 um (Metal2 width and
Mn.b) from every taken column. The VSS strap also keeps that distance from every NMOS lead that does not
go to the rail, because its Metal1 tabs reach the rails.

slicegen records the net of every piece of Metal1, Metal2 and Metal3 that it draws and refuses a slice
in which two nets touch or come nearer than M1.b or Mn.b, in which two pieces of one net come nearer
than that without touching, in which a joined piece of one net is smaller than M1.d, M2.d or M3.d, in
which two vias come nearer than V1.b or Vn.b, in which one net falls into pieces, or in which two strips
of one row come nearer than Act.b. The error names the template key of the track that
a conflicting shape lies on (for example ``metal2.tC = 1.44 um``), or the key from which the conflicting
strip or column was placed. A template whose edge track meets a slice's own wiring therefore never
yields a drawn slice.

FA_MIRROR
---------

FA_MIRROR is the 28-transistor mirror adder, with the CI, X and Y devices of its carry stage drawn as two
fingers each (34 transistors). The bottom row holds the CO inverter and the carry stage with the S
inverter at its end, and the top row holds the sum stage. The carry stage stands as near the CO
inverter as Act.b allows, because its fingers leave it no room to put the S drain on tS.

.. list-table:: FA_MIRROR strips
   :header-rows: 1

   * - Row
     - Gates, left to right
   * - bottom, from 0.31 um
     - COn (CO inverter)
   * - bottom, from 1.33 um
     - CI, CI, X, Y, Y, X, X, Y (carry stage), Sn (S inverter)
   * - top, from 1.84 um
     - CI, COn, CI, X, Y (series chain), Y, X (sum stage)

.. list-table:: FA_MIRROR inner Metal2 columns and Metal3 jogs
   :header-rows: 1

   * - Net
     - Column
     - Between
   * - CO
     - 0.46 um
     - the CO inverter's drains and the via to Metal3 on yC
   * - COn
     - 1.48 um and 2.50 um, the carry stage's two COn drains
     - the carry stage's drains, and (from 2.50 um) the sum stage's COn gate
   * - CI
     - 1.99 um, over the node between the two CI fingers
     - yC and the CI lanes of both rows
   * - Sn
     - 3.01 um (the sum stage's drain) and 6.72 um (the free pitch column nearest the S inverter), jog on
       Metal3 at 4.20 um
     - the sum stage's drains and the S inverter's gate
   * - Y
     - 4.80 um (tS) and 4.32 um (the free pitch column nearest the carry stage's Y bridge), jog on Metal3
       at 6.30 um
     - the top edge and the Y lanes of both rows
   * - S
     - 6.04 um (the S inverter's drain) and 4.80 um (tS), jog on Metal3 at 0.42 um
     - the S inverter and the bottom edge
   * - VSS
     - 7.20 um, the free pitch column nearest the right edge
     - the bottom and top rails

The widths are those of ``spec/sizes.toml`` (doc/sizing.rst): the carry stage 0.45 um NMOS and 0.63 um
PMOS, its CI, X and Y devices in two fingers, the sum stage's parallel group and COn device 0.30 um and
0.42 um, its series chain 0.45 um and 0.63 um, and the output inverters 0.45 um and 0.63 um in one
finger. All devices are 0.13 um long.

FA_AMA2
-------

FA_AMA2 is the approximate mirror adder 2 (Exploring Techniques for Optimizing the Energy Efficiency of
Multiplier Circuits, section 4.1) as a ripple-carry slice. Its X, Y and CI are the adder's A, B and Cin,
in that order, so CO = X and S = CI.(X' + Y). The order keeps the carry from rippling. With A on X, the
carry of each slice is its own X, and CI reaches only the sum stage. With A on CI, CO would follow CI,
and a row's first carry would pass through every slice's two inverters. The order is fixed in the
drawing: abutment gives X from the CO and Y from the SD of the partial-product row above, and CI from
the right. If bwmodel (not written yet) finds another order better for the ripple row of a tile, that
order needs a slice of its own, with its own array and sign-off.

.. list-table:: FA_AMA2 ports
   :header-rows: 1

   * - Port
     - Adder input or output
     - Function
     - Layer and track
   * - A
     - none
     - passes through, joins no device
     - Metal2, tA, top and bottom
   * - X
     - A
     - input, passes through
     - Metal2, tC, top and bottom
   * - Y
     - B
     - input
     - Metal2, tS, top
   * - CI
     - Cin
     - input
     - Metal3, yC, right
   * - S
     - Sum
     - CI.(X' + Y)
     - Metal2, tS, bottom
   * - CO
     - Cout
     - X
     - Metal3, yC, left
   * - VDD, VSS
     - supply
     -
     - Metal1 rails

The slice is 16 pitches wide (7.68 um), the family width, and 7.56 um high. It holds the X inverter, the
CO inverter, a six-transistor sum stage that drives Sn from CI, COn and Y, and the S inverter, 12
transistors, with the X inverter drawn in two fingers (14 transistors). The bottom half holds the CO
inverter at the left edge, where CO leaves, and the X inverter, placed with its first rail node two
contacted pitches right of tS. The top half holds the sum stage, whose Sn drain stands on the first free
pitch column right of the COn column, and the S inverter, whose S drain stands on the first free pitch
column left of the sum stage.

.. list-table:: FA_AMA2 strips
   :header-rows: 1

   * - Row
     - Gates, left to right
   * - bottom, from 0.31 um
     - COn (CO inverter)
   * - bottom, from 5.16 um
     - X, X (X inverter)
   * - top, from 3.21 um
     - Sn (S inverter)
   * - top, from 4.56 um
     - Y, COn, CI (sum stage)

.. list-table:: FA_AMA2 inner Metal2 columns and Metal3 jogs
   :header-rows: 1

   * - Net
     - Column
     - Between
   * - CO
     - 0.46 um
     - the CO inverter's drains and the via to Metal3 on yC
   * - S
     - 3.36 um, jog on Metal3 at 0.42 um to tS
     - the S inverter's drains and the bottom edge
   * - COn
     - 5.82 um, the X inverter's COn drain
     - the bottom half's COn lane to the CO inverter and the sum stage's COn gate
   * - Sn
     - 6.24 um, the sum stage's Sn drain
     - its NMOS and PMOS drains and the Sn lane to the S inverter's gate
   * - CI
     - 6.72 um
     - yC and the sum stage's CI gate
   * - Y
     - 4.80 um (tS), top half only
     - the top edge and the sum stage's Y gate
   * - VSS
     - 7.20 um, the free pitch column nearest the right edge
     - the bottom and top rails

The sum stage's NMOS node between its Y and COn devices goes to VSS, and its PMOS node there joins only
the two PMOS in series, so its Metal1 covers the contacts and stays out of the channel, under which the
Sn lane runs. The widths are those of ``spec/sizes.toml`` (doc/sizing.rst, section FA_AMA2 sizing): the
inverters 0.45 um NMOS and 0.63 um PMOS, the sum stage's CI devices 0.45 um, and its COn and Y devices
0.45 um NMOS and 0.63 um PMOS. All devices are 0.13 um long.

Partial-product slices
----------------------

PP_AND_FA and PP_NAND_FA each hold a partial-product gate and FA_MIRROR's mirror adder, and both are
drawn by one generator. In PP_AND_FA a NAND2 of A and B and an inverter give PP = A.B (34
transistors). In PP_NAND_FA the NAND2 alone gives PP = NOT (A.B) (32 transistors). PP drives the
adder's X input and SI its Y input, and the adder gives CO and SO. Rows of a tile are numbered from
the top and columns from the left, with the least significant column on the right. SO of slice (i, j)
leaves through its right edge, enters the right neighbour as SD, runs down that slice's tS column and
becomes SI of the slice below it. SD joins no device.

.. list-table:: Ports of the partial-product family
   :header-rows: 1

   * - Port
     - Direction
     - Layer and track
     - Edges
   * - A
     - input, through
     - Metal2, tA = 0.96 um
     - top and bottom
   * - B
     - input, through
     - Metal3, yB = 1.26 um
     - left and right
   * - CI
     - input
     - Metal2, tC = 3.84 um
     - top
   * - CO
     - output
     - Metal2, tC = 3.84 um
     - bottom
   * - SI
     - input
     - Metal2, tS = 4.80 um
     - top
   * - SD
     - input, through
     - Metal2, tS = 4.80 um, and Metal3, yS = 2.52 um
     - bottom (Metal2) and left (Metal3)
   * - SO
     - output
     - Metal3, yS = 2.52 um
     - right
   * - VDD, VSS
     - supply
     - Metal1 rails
     - left and right

The tS column and the yS track each carry two nets inside the slice: SI comes down tS from the top
edge to a Metal3 jog at 6.30 um, and SD runs from the bottom edge up to yS. On yS, SD runs from the
left edge to tS, and SO from the S inverter's drain to the right edge, 0.21 um (Mn.b) apart. CI and CO
share tC in the same way. Every pin faces its partner on the opposite edge on the same track, so the
slices abut themselves and each other on all four sides. The frame (rails, wells, ties and the VSS
strap) is that of every slice.

The adder is FA_MIRROR's with one finger on every device of its carry stage and CO inverter, because
the partial-product rows pass their carries down a column of the tile, off the critical path. Its carry
stage stands so far right of tS that SO's Via2 on yS keeps Mn.b from SD's. The NAND2 follows the sum
stage in the top row and shares its last rail node, and PP_AND_FA's inverter stands right of the carry
stage. PP_NAND_FA is PP_AND_FA without the inverter, and it keeps the inverter's drain column free, so
that the strips and columns of both variants line up.

.. list-table:: Partial-product strips
   :header-rows: 1

   * - Row
     - Gates, left to right
   * - bottom, from 0.31 um
     - COn (CO inverter)
   * - bottom, from 2.12 um
     - CI, PP, SI, SI, PP (carry stage), Sn (S inverter)
   * - bottom, from 5.66 um, PP_AND_FA only
     - PPN (inverter)
   * - top, from 2.12 um
     - CI, COn, CI, PP, SI (series chain), SI, PP (sum stage), A, B (NAND2)

.. list-table:: Partial-product Metal2 columns and Metal3 jogs
   :header-rows: 1

   * - Net
     - Column
     - Between
   * - CO
     - 0.46 um (the CO inverter's drain) and tC from the bottom edge, jog on Metal3 at 0.84 um
     - the CO inverter and the bottom edge
   * - CI
     - tC from the top edge and 1.92 um (the free pitch column nearest the carry stage's CI gate), jog
       on Metal3 at 6.72 um
     - the top edge and the CI lanes of both rows
   * - COn
     - 2.78 um, the carry stage's COn drain
     - the carry stage's drains, the sum stage's COn gate and, along the bottom row's lane, the CO
       inverter's gate
   * - Sn
     - 3.29 um (the sum stage's drain) and 6.24 um, jog on Metal3 at 4.20 um
     - the sum stage's drains and the S inverter's gate
   * - SI
     - tS from the top edge and 4.32 um, jog on Metal3 at 6.30 um
     - the top edge and the SI lanes of both rows
   * - SD
     - tS from the bottom edge up to yS, and yS from the left edge
     - the left and bottom edges
   * - SO
     - 5.30 um (the S inverter's drain), and yS to the right edge
     - the S inverter and the right edge
   * - A
     - tA, the full height, and 5.28 um, jog on Metal3 at 5.04 um
     - both edges and the NAND2's A gate
   * - B
     - yB, the full width, and 7.20 um
     - both edges and the NAND2's B gate
   * - PP
     - 5.81 um (the inverter's drain) in PP_AND_FA, 6.715 um (the NAND2's output drain) in PP_NAND_FA
     - the X lanes of both rows
   * - PPN, PP_AND_FA only
     - 6.715 um, the NAND2's output drain
     - the NAND2 and the inverter's gate
   * - VSS
     - 1.44 um, the free pitch column nearest the right edge, because every one right of it is taken
     - the bottom and top rails

The adder's widths are FA_MIRROR's (doc/sizing.rst), with one finger. The partial-product gates are
given in ``spec/sizes.toml``, from the sweep of doc/sizing.rst (section Partial-product gate sizing).
The NAND2's A device is the one next to VSS. All devices are 0.13 um long.

.. list-table:: Partial-product gate widths
   :header-rows: 1

   * - Devices
     - NMOS
     - PMOS
   * - PP_AND_FA NAND2, MN/MP_NAND_A, _B
     - 450 nm
     - 420 nm
   * - PP_AND_FA inverter, MN/MP_PP
     - 450 nm
     - 630 nm
   * - PP_NAND_FA NAND2, MN/MP_NAND_A, _B
     - 450 nm
     - 420 nm

Both slices are 16 pitches (7.68 um) wide and 7.56 um high, 58.06 um2 inside the outline. The area
that signoff reports (62.56 um2) is that of the drawn shapes, which include the rails and ties that
reach past the outline. A template in which a track meets the partial-product wiring is refused with
the track's key, as for FA_MIRROR, and so is a yS that does not lie between the S inverter's contacts,
where SO leaves its drain.

Metal-join check
----------------

``decks/metal_joined.lvs`` extracts a slice twice with KLayout. The tied pass uses the kit's own
connectivity, built as the kit's LVS deck builds it: the metal stack with its vias and Cont, GatPoly,
the source and drain diffusion of every device (Activ outside its gates), the NWell tie joined to the
NWell, and the substrate tie joined to a substrate layer that spans the whole cell. Labels on the text
purpose of each metal name the nets, and labels of the same name are joined, as a slice's neighbours
join the pins of one port. The metal pass uses the metal stack, its vias and Cont alone. GatPoly is not
part of it, so two pieces of metal that only a poly line joins are two nets there. In both passes a
metal is its drawing (0) and filler (22) purposes less its slit purpose (24), and the pin purpose (2) is
never used.

.. list-table:: Metal stack of both passes
   :header-rows: 1

   * - Metal
     - Layer
     - Via to the metal above
     - Layer
   * - Metal1
     - 8
     - Via1
     - 19
   * - Metal2
     - 10
     - Via2
     - 29
   * - Metal3
     - 30
     - Via3
     - 49
   * - Metal4
     - 50
     - Via4
     - 66
   * - Metal5
     - 67
     - TopVia1
     - 125
   * - TopMetal1
     - 126
     - TopVia2
     - 133
   * - TopMetal2
     - 134
     -
     -

Cont joins Metal1 to diffusion and GatPoly. The labels are read from text purpose 25 of each metal.

Only the labels of the cell itself are used. Labels in its subcells are ignored, so an array of slices placed as instances is judged by its own top-level labels, and a net without
one is named by a point on its metal. The deck is run once for each cell.

A net of the tied pass fails when its metal belongs to more than one net of the metal pass. Every net
that holds metal is judged. The check finds a rail that only a tie joins, a port whose pins lie on
separate pieces of metal, and two pieces of metal that only a diffusion or GatPoly joins. An open
between two pieces that nothing else joins gives two nets in both passes, so it is not found here.
signoff's LVS finds it against the schematic.

.. list-table:: Results of the metal-join check
   :header-rows: 1

   * - Output
     - Exit status
     - Meaning
   * - ``metal_joined CELL: PASS (N nets)``
     - 0
     - each of the N nets that hold metal is one piece
   * - ``metal_joined CELL: FAIL (k of N nets split)``, then ``metal_joined CELL NET: FAIL (m pieces of
       metal)`` for each split net
     - 3
     - k nets are split, and the report holds each piece of metal as one item of the category
       ``metal_joined``
   * - ``metal_joined:`` and the reason, on standard error
     - 2
     - the check cannot run: no ``input`` or ``cell`` variable, a missing, unreadable or garbled file, a
       cell that is not in the file, a cell with no metal, a cell with no labels in itself or its
       subcells, a label on no drawn metal, one net that carries labels of two names, a report that cannot be deleted or written, a top cell whose
       own labels cannot be told from those of its subcells (a name such as ``FA*``, which the deck
       reads as a pattern), or a layer that the deck does not model (NBuLay, DigiSub, the PWell block,
       RES, PolyRes, the resistor marker of every metal, MIM, Vmim, IND and its pin purpose, the diode
       recognition layer, and labels on NWell)

The report given by ``report`` is deleted before any input is checked, so a run that ends with status
2 leaves no report.

``make metal-joined`` runs the deck on every ``[[cell]]`` of ``signoff/tunedslice.toml`` and writes each
report to ``build/decks/CELL/metal_joined.lyrdb``. It stops when ``build/gds`` holds a layout that is
no ``[[cell]]``, because that layout would go unchecked. ``make metal-joined-test`` runs the cases of
``tests/cases/test_metal_joined.py``, which are made from the drawn FA_MIRROR at test time, arrays of it
included. The GDS of every case is written first. The deck runs of all cases then go in parallel, one
for each processor, and each writes its own report.

Arrays
------

``ARR4X4_SLICE`` is a 4 x 4 array of one slice with an end-cap column on its right. slicegen writes it
beside the slice in ``slicegen views`` for every slice that it draws: FA_MIRROR and FA_AMA2
(ripple-carry family), PP_AND_FA and PP_NAND_FA (partial-product family). All four arrays are
``[[cell]]`` entries and pass signoff's drc, lvs, pex, lef, original and logic checks and the
metal-join deck. Their LVS compares the flattened layout with a CDL written from the port plan, so it
shows that every pin of a slice meets its partner across each inner edge of the array.

Placement
~~~~~~~~~

The top cell places the slice as one array reference of 4 columns by 4 rows, with a column step of
the slice width (7.68 um) and a row step of the slice height (7.56 um), neither mirrored nor turned.
A slice is symmetric about its own middle line, so abutted rows share the VSS rail and the substrate tie
on their common edge. Rows are numbered from the top and columns from the left, and the least
significant column is column 3 on the right. The end-cap cell is placed as a second array reference
of one column by 4 rows at x = 30.72 um, one copy at the right end of each row. The array's outline is
31.20 um by 30.24 um (943.49 um2), with prBoundary drawn on it.

.. list-table:: Array outline
   :header-rows: 1

   * - Array
     - Slice width
     - Outline
     - State
   * - ARR4X4_FA_MIRROR, ARR4X4_FA_AMA2, ARR4X4_PP_AND_FA, ARR4X4_PP_NAND_FA
     - 7.68 um
     - 31.20 um by 30.24 um (943.49 um2)
     - drawn and signed off

End cap
~~~~~~~

The rows' VDD rails run on the middle line of each row and do not meet, because a slice's NWell never
reaches its top or bottom edge. signoff's LVS needs VDD as one net and the metal-join check needs it as
one piece of metal, so the end cap joins them. ENDCAP_FA (ripple-carry family) and ENDCAP_PP
(partial-product family) are one pitch (0.48 um) wide and carry the slice frame of ``frame.rs``: both
VSS rails and the VDD rail, the NWell band, the pSD bands and the substrate ties. The NWell tie is left
out, because its inset of 0.24 um from each side leaves no Activ in one pitch, and the NWell of each
row is tied inside the slices. A Metal2 strap, 0.20 um wide on the end cap's middle line, runs from its
bottom edge to its top edge and lands on the VDD rail through Via1, so the four stacked end caps form
one strap across every VDD rail. The end cap carries the Metal3 tracks of its family's right edge
(yC for CI in the ripple-carry family, yB for B and yS for SO in the partial-product family) to the
array's edge, where the array's pins sit on its outer edge. It holds no device.

The end cap stands on the right because the carry and sum inputs of both families enter on that side,
where a later end cap that ties inputs in a tile will also stand. One pitch is the least width on the
pitch grid. Its Metal3 pieces cover 0.096 um2 alone, under M3.d (0.144 um2), and hold the rule only
joined to the slice's wire on the same track, so slicegen checks the slice and its end cap as one piece
of wiring (spacing, pieces, least areas and vias, as for a slice) before it writes an array. The end
cap has no VSS strap. Each slice joins its own two VSS rails, and a second strap does not fit beside
the VDD strap in one pitch (two 0.20 um straps and the 0.21 um Metal2 space need 0.61 um).

Edges and pins
~~~~~~~~~~~~~~

Every open input at an array edge is a port of the array, and no input is tied. signoff's logic check
can then drive every input of every edge slice, and a block that uses the array chooses its own ties.
Each port is a pin shape on the pin purpose of its metal with a text label of the port name, in the top
cell, exactly over the edge pin of the slice or end cap beneath it. Ports on the top and bottom edges
are numbered by column, ports on the left and right edges by row. The VDD rails (four) and VSS rails
(five) are pin shapes across the whole array, each labelled at its left end.

slicegen takes the nets from the array's logical netlist, which it builds from the family's port plan
alone. Before it writes an array it refuses one in which a signal pin of the slice on an inner edge
meets no pin of the same layer and span on the neighbour, in which two pins that meet are on
different nets of the netlist, in which the end cap carries a track where the slice has no right-edge
pin of the same name and span, in which a pin on the array's edge is on an inner net, or in which a
port has no pin.

.. list-table:: Ports of a ripple-carry array (ARR4X4_FA_MIRROR, ARR4X4_FA_AMA2)
   :header-rows: 1

   * - Port
     - Direction
     - Edge and track
     - Net
   * - A0 to A3
     - input
     - top and bottom, Metal2 tA of column j
     - passes down column j and joins no device
   * - X0 to X3
     - input
     - top and bottom, Metal2 tC of column j
     - the X input of every slice of column j
   * - Y0 to Y3
     - input
     - top, Metal2 tS of column j
     - the Y input of row 0; the S of row i is the Y of row i+1
   * - CI0 to CI3
     - input
     - right, on the end cap, Metal3 yC of row i
     - the CI of column 3; the CO of a slice is the CI of its left neighbour
   * - S0 to S3
     - output
     - bottom, Metal2 tS of column j
     - the S of row 3
   * - CO0 to CO3
     - output
     - left, Metal3 yC of row i
     - the CO of column 0
   * - VDD, VSS
     - supply
     - Metal1 rails, left and right
     -

In ARR4X4_FA_MIRROR each row adds X to the row above, so with every CI at 0 the sums S are Y plus
four times X, modulo 16, and CO of row i is the carry out of row i. ARR4X4_FA_AMA2 has the same nets
with the function of AMA2 in every slice.

.. list-table:: Ports of a partial-product array (ARR4X4_PP_AND_FA, ARR4X4_PP_NAND_FA)
   :header-rows: 1

   * - Port
     - Direction
     - Edge and track
     - Net
   * - A0 to A3
     - input
     - top and bottom, Metal2 tA of column j
     - the A input of every slice of column j
   * - B0 to B3
     - input
     - left, and right on the end cap, Metal3 yB of row i
     - the B input of every slice of row i
   * - CI0 to CI3
     - input
     - top, Metal2 tC of column j
     - the CI of row 0; the CO of row i is the CI of row i+1
   * - SI0 to SI3
     - input
     - top, Metal2 tS of column j
     - the SI of row 0
   * - SD0 to SD3
     - input
     - left, Metal3 yS of row i; SD3 also at the bottom of column 0, Metal2 tS
     - passes down column 0 as SD and is the SI of row i+1 there
   * - CO0 to CO3
     - output
     - bottom, Metal2 tC of column j
     - the CO of row 3
   * - SO0 to SO3
     - output
     - right, on the end cap, Metal3 yS of row i
     - the SO of column 3
   * - SB1 to SB3
     - output
     - bottom, Metal2 tS of column j
     - the SO of row 3, column j-1, after its SD feedthrough in column j
   * - VDD, VSS
     - supply
     - Metal1 rails, left and right
     -

In a partial-product array the SO of slice (i, j) enters slice (i, j+1) on its left edge as SD, leaves
its bottom edge and is the SI of slice (i+1, j+1).

Views
~~~~~

``slicegen views`` writes ``build/gds/ARR4X4_SLICE.gds`` (the slice, the end cap and the array),
``build/lef/ARR4X4_SLICE.lef``, and ``build/cells/ARR4X4_SLICE.cdl`` and ``.v``. ``make update-views``
copies the LEF to ``lef/`` and the CDL and Verilog to ``cells/``, where they are committed, and the
``[[rebuilt]]`` entries of ``signoff/tunedslice.toml`` compare them with the rebuilt ones in every
sign-off run.

The CDL holds one subcircuit with the 16 slice instances (``XR<row>C<column>``) on the nets of the
logical netlist. It is written from that netlist, never from the layout. The slice's own subcircuit is
not repeated, and signoff finds it in the slice's ``[[cell]]``. The Verilog model places the slice
modules on the same nets. The slice models have no supply ports, and neither has the array's. signoff's
logic check compiles every file that the cell's ``verilog`` key names with Icarus, so the array's
``[[cell]]`` gives a list, such as ``verilog = ["cells/{cell}.v", "cells/FA_MIRROR.v"]``.

The LEF abstract is CLASS BLOCK with the array's pins as drawn. Metal1, Metal2 and Metal3 are
obstructed over the whole outline except the pin shapes of each layer, cut into rectangles.

``make flattening`` compares the array that geom places (``slicegen flat``, every rectangle flattened
by geom) with KLayout's flattening of the written GDS. On every layer the XOR of the two merged regions
must be empty. The comparison is made again with one slice instance moved by 5 nm, which must differ, so
a comparison that cannot see a placement never passes. Its cases in ``tests/cases/test_compare_flat.py``
cover a dropped rectangle, a moved instance, a flattened top cell, and missing and garbled inputs.

Vectors and settling time
~~~~~~~~~~~~~~~~~~~~~~~~~

signoff's logic check runs an array on the ``vectors`` list of its ``[[cell]]`` entry, every input
starting at 0, and judges each output at 0.9 of ``step_ns`` after each vector. ``slicegen vectors
ARRAY`` writes the list from the logic model of the slices. The first vector holds every input at 0.
Each next vector changes one to three of the inputs that reach a slice's logic, chosen for the most
edges not yet seen, then for the deepest change (the most slices on the longest path that changes an
output), then for the first in order. The edges counted are the rise and the fall of every output and
of every input that reaches a slice's logic, so the logic check drives each gate of the edge slices
too, the partial-product gates included. The list ends once each of them has risen and fallen. The
lists hold 10 vectors for ARR4X4_FA_MIRROR and ARR4X4_FA_AMA2, 14 for ARR4X4_PP_AND_FA and 15 for
ARR4X4_PP_NAND_FA. A test reads the lists from ``signoff/tunedslice.toml`` and fails when a list leaves
an output or a logic input still in either direction, holds more than 16 vectors, holds a word that is
not PIN=0 or PIN=1 of an input, or differs from the generator's.

``step_ns`` is 6 ns for every array. The settling bench ``bench/arrays/settle.py`` (``[[bench]]
settle_ARR4X4_SLICE``) simulates the array's extracted netlist with 2 fF on each output on the
states of ``slicegen steps ARRAY``: the vector list, then for each logic input the state of the others
in which its rise and fall are deepest in the logic model, then that rise and fall. It takes the last
crossing of half the supply by any output after each timed change and checks every output against the
model at the end of each 10 ns window. The row ``ARR4X4_SLICE_settle`` of each array holds the slowest
settling to at most 4 ns, so that ``step_ns`` stays 1.5 times the limit.

.. list-table:: Slowest settling of each array in the sign-off run of ``make test`` on commit 1067631
   :header-rows: 1

   * - Array
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - ARR4X4_FA_MIRROR
     - 1.70 ns
     - 2.79 ns
   * - ARR4X4_FA_AMA2
     - 0.59 ns
     - 0.95 ns
   * - ARR4X4_PP_AND_FA
     - 1.40 ns
     - 2.27 ns
   * - ARR4X4_PP_NAND_FA
     - 1.30 ns
     - 2.14 ns

The slowest change of ARR4X4_FA_MIRROR, at both corners, is the vector that lowers X0 and X1 and
raises CI0, whose deepest path runs through 7 slices. The bench leaves ngspice's time step free between
edges and sets the tolerances of slicechar's comparison decks (reltol 1e-4, trtol 1). Its slow-corner deck from
``signoff sim signoff/tunedslice.toml settle_ARR4X4_FA_MIRROR`` on commit d88c160 (the same vectors up
to that change) was run once more outside CI with the print step set to 10 ps, which caps the time
step there. Every timed change read within 0.2 % of the capped run, and the slowest was the same change
at 2.788 ns free against 2.785 ns capped. The free run took 1 min 43 s for both corners with the
extraction, and the capped one 7 min 40 s for one corner. As a hand check, the 7 slices of the deepest
path (three carries and four sums) at the slow corner's measured figures of FA_MIRROR in
doc/kit_comparison.rst (a quarter of the 1012.7 ps four-bit ripple per carry, and the 587.2 ps slowest
single-input change per sum, each with 5 fF on the outputs) give 3.11 ns.

Slice check
-----------

``decks/slice_qa.drc`` checks that a slice keeps the frame and the port plan of ``spec/template.toml``,
so that it abuts every slice of its family on all four sides. The kit's DRC judges a slice alone and
cannot see this. The deck reads every frame number from the template, and the kit's manufacturing grid
and spaces from the kit's rule values (``sg13g2_tech_default.json`` of the kit's KLayout DRC). No number
of either is written into the deck. The frame it expects is the family's width by the slice height, with the origin
at the lower left corner.

.. list-table:: Rules of the slice check
   :header-rows: 1

   * - Rule
     - Fails where
   * - outline
     - prBoundary is not one box from the origin to the family's width and the slice height
   * - rails
     - the Metal1 pin shapes are not exactly the VSS rails centred on the bottom and top edges and the
       VDD rail on the middle line, each ``rails.width`` high and the slice's width long; a rail is not
       drawn in full on Metal1; Metal1 within one grid step of a side edge is not exactly the three rails'
       spans; a rail carries no label, a label of the other supply, or a Metal1 label lies on no rail
   * - pins
     - the pin shapes of Metal2 and Metal3 differ from the plan's (Metal2 on the plan's top and bottom
       tracks, ``metal2.pin_width`` wide and ``metal2.pin_depth`` deep from the edge, Metal3 on its left
       and right tracks); a pin shape is not over drawn metal of its layer; a pin carries no label, two
       labels or another port's name; a label lies on no pin; another layer holds pins or labels; the
       pins' names and VDD and VSS are not exactly the ports of the cell's subcircuit in its CDL
   * - crossing
     - a shape of any layer reaches past the outline, other than the outer halves of the VSS rails and
       of the substrate ties (Metal1, Activ, Cont) and the ties' pSD with its overhang
   * - keep_out
     - Activ, GatPoly, Cont, a metal or a via from Metal1 to TopMetal2 lies nearer to an edge than half
       the kit's least space of its layer (Act.b, Gat.b, Cnt.b, M1.b, V1.b, Mn.b, Vn.b, TV1.b, TM1.b,
       TV2.b, TM2.b), or a Metal1 to Metal5 line wider than M1.e's or Mn.e's width lies nearer than half
       of M1.e or Mn.e, other than the rails, the drawn pins and the substrate ties
   * - wells
     - NWell is not exactly the band ``wells.nwell_reach`` each side of the middle line from edge to
       edge; pSD between the substrate ties is not exactly the two PMOS bands from ``wells.psd_inner``
       to ``wells.psd_outer`` each side of the middle line
   * - ties
     - the NWell tie's Activ is not exactly the template's box under VDD, lies outside NWell or under
       pSD, or has no contact; a substrate tie's Activ is not exactly the full-width band on its VSS
       edge, its pSD is not exactly the band with its overhang, it has no contact, or a contact on it is
       not a Cnt.a square centred on the edge at a half-pitch point, where a neighbour's contacts meet
       it
   * - strap
     - the two VSS rails are not one net through Metal1 to Metal5 and their vias alone

pSD below the line halfway between a substrate tie's pSD and the PMOS band belongs to the tie, and
above it to the PMOS, so that either one a grid step too far fails its own rule. Half a space is
rounded up to the grid. A wide line is found as the kit's DRC finds it, by shrinking the layer by half
the width and growing it back. The wide-line spaces also ask for a parallel run, which the deck does not
measure, so it may refuse a wide line that the kit accepts. The kit's widest-line spaces (M1.f, Mn.f)
hold for lines over 10 um wide, which a slice 7.56 um high cannot hold. The pins of the plan
lie on the Metal2 track positions of ``[metal2]`` and the Metal3 positions of ``[metal3]``. A slice of
two or more family widths, such as FA2_MIRROR, is refused by the outline rule until the plan states
the ports of each column.

The deck is run as follows. ``template`` defaults to ``spec/template.toml`` beside the deck's folder,
and ``kit_rules`` to the kit's file under ``$PDK_ROOT`` (``/opt/pdk`` when unset).

::

    klayout -b -r decks/slice_qa.drc -rd input=CELL.gds -rd cell=CELL -rd cdl=cells/CELL.cdl
        [-rd template=FILE] [-rd kit_rules=FILE] [-rd report=FILE.lyrdb]

.. list-table:: Results of the slice check and the array check
   :header-rows: 1

   * - Output
     - Exit status
     - Meaning
   * - ``DECK CELL RULE: PASS (0)`` for every rule, then ``DECK CELL: PASS (n rules)``
     - 0
     - every rule passes
   * - ``DECK CELL RULE: FAIL (n)``, each violation on an indented line below it, then ``DECK CELL: FAIL
       (k of n rules)``
     - 3
     - k rules fail; the report holds one category for each rule and one item for each violation
   * - ``DECK:`` and the reason, on standard error
     - 2
     - the deck cannot run: no ``input``, ``cell`` or ``cdl`` variable, a missing, unreadable or garbled
       layout, template, CDL or kit file, a rule value that the kit file lacks, a template key that is
       missing, garbled, not positive or off the kit's grid, a port plan that breaks the rules above, a cell in no family of the template, a
       cell absent from the layout or from its CDL, a database unit other than 1 nm, a report that
       cannot be written, or a rule that raised an error

DECK is ``slice_qa`` or ``array``. A stale report is deleted before any input is read, so a run that
ends with status 2 leaves none. Both decks read the template with ``decks/template.rb``, which reads the
subset of TOML that the template uses (comments, table headers, and numbers, strings without escapes,
one-line arrays and one-line inline tables) and stops with the line's number on anything else, and
share the report and the summary lines through ``decks/rules.rb``.

``make slice-qa`` runs the deck on every slice of the template's port plans, each of which must be a
``[[cell]]`` of ``signoff/tunedslice.toml``, and writes ``build/decks/CELL/slice_qa.lyrdb``.

Array check
-----------

``decks/array.drc`` checks that an array is made of slices abutted on the template's grid. A slice is a
cell with a prBoundary, placed at any depth under the array's top cell, that places no cell with a
prBoundary itself. Rows or blocks grouped into cells of their own are therefore looked through, and
their slices are judged edge by edge. The array's frame is its own prBoundary, or where that is not one
box, the extent of its slices. The deck reads the kit's grid from the kit's rule values, as the slice
check does.

.. list-table:: Rules of the array check
   :header-rows: 1

   * - Rule
     - Fails where
   * - outline
     - the array's prBoundary is not one box at the origin, a whole number of pitches wide and of slice
       heights high
   * - grid
     - a slice's cell has no prBoundary box or more than one; a slice is turned by 90 degrees or
       magnified; its outline's lower left corner is off the pitch grid or the row grid of the slice
       height; it is not one slice high or not a whole number of pitches wide. A slice may be mirrored or
       turned by 180 degrees.
   * - tiling
     - the slices' outlines leave a gap in the array's outline, reach past it, or overlap
   * - rails
     - Metal1 does not cover a band ``rails.width`` high across the whole array on every VSS line (each
       multiple of the slice height) and on every row's VDD line
   * - nwell
     - NWell does not cover the band ``wells.nwell_reach`` each side of every row's VDD line across the
       whole array
   * - ties
     - Activ does not cover the band ``taps.ptap_height`` high on every VSS line across the whole array,
       or pSD does not cover the band ``taps.ptap_psd_height`` high with ``taps.ptap_psd_overhang`` past
       each end
   * - crossing
     - a shape of any layer reaches past the array's outline, other than the VSS rails, the substrate
       ties' Activ and Cont within their bands, and the ties' pSD with its overhang
   * - inner_pins
     - on an edge between slices, the pin shapes of one layer on one side cover other spans of the edge
       than those on the other side; or a pin shape reaches a slice's edge that faces no slice and lies
       off the array's outline
   * - array_pins
     - a pin shape of the top cell does not reach the array's outline, reaches past it where no slice
       pin does, carries no label or more than one, is not over drawn metal of its layer, or is not
       exactly the union of the slice pins of its layer under it; a label of the top cell lies on no
       pin; a pin shape of a slice on the array's outline is not inside a pin shape of the top cell on
       the same layer

A pin's span along an edge is the part of the edge that the pin shape covers. The spans of each side
are joined before they are compared, so one slice may face several neighbours along an edge (a slice
two family widths wide under two slices of one width), and a rail pin drawn in two pieces meets a
neighbour's rail pin drawn as one. A rail that straddles a VSS edge meets the neighbour's rail there, and
an end cap's Metal3 pin, which spans the cap's whole width, meets the slice's pin on one side and is an
array pin on the other. The end caps are not slices of the template, so the slice check does not run
on them. The array check judges them as slices of the array, by the rules above.

::

    klayout -b -r decks/array.drc -rd input=ARRAY.gds -rd cell=ARRAY [-rd template=FILE]
        [-rd kit_rules=FILE] [-rd report=FILE.lyrdb]

``make array-qa`` runs the deck on every ``[[cell]]`` that is no slice of the template and writes
``build/decks/CELL/array.lyrdb``. Its results are those of the table above.

Cases of the layout checks
--------------------------

Every rule of both decks has a passing case and a case one grid step past each of its limits, written
as manifests in ``tests/cases/slice_qa.toml`` and ``tests/cases/array.toml``. A case names a drawn
layout under ``build/gds``, the edits that make it (shapes moved, stretched, deleted or added, labels
renamed, one slice of an array moved, an array's rows grouped into cells), and for the slice check an
altered CDL, and the rules that must fail. Every other rule must pass. An
input case alters the template, the CDL, the kit's rule file, the layout file or the cell name, and
the deck must stop with status 2 and name the fault. ``tests/cases/deck_cases.py`` makes each case in
``build/cases/DECK`` with KLayout's database, runs the deck on all of them in parallel, and fails on
any unexpected verdict. A case that fails stays in its manifest with a ``miss`` key giving the reason,
and is listed in ``signoff/pending``. ``make decks-test`` runs both manifests, and ``make decks`` runs
both decks on every cell and then the cases.

The reader of the template and the shared part of the decks have their own tests,
``tests/cases/test_template_reader.rb`` and ``tests/cases/test_deck_rules.rb`` (run by ``klayout -b -r``
in ``make unit``). The second shows that a rule that raises an error stops its deck with status 2.

Characterisation
----------------

``make lib`` characterises the four slices at both corners of ``signoff/tunedslice.limits.toml``. It
runs ``signoff extract`` for the slices, whose netlists in ``build/extracted`` are the ones that
signoff's arcs and logic checks simulate, and then ``slicechar liberty``. The Liberty of each corner
goes to ``build/lib/CORNER/tunedslice.lib`` with a report of every arc beside it (``report.txt``).
``make update-lib`` copies the Liberty to ``lib/CORNER/``, where it is committed and where the corners'
``lib`` keys in ``signoff/tunedslice.toml`` point, and writes the specify blocks of the slices' Verilog
again. Two ``[[rebuilt]]`` entries compare the committed Liberty with the rebuilt one in every sign-off
run, where signoff allows its figures 1 %.

.. list-table:: Conditions of the tables
   :header-rows: 1

   * - Item
     - Value
   * - Input slew (20 to 80 %)
     - 0.02, 0.06, 0.15, 0.35 and 0.8 ns
   * - Output load
     - 0.001, 0.004, 0.01, 0.025 and 0.06 pF, which is also each output's ``max_capacitance``
   * - Delay
     - from 50 % of the input to 50 % of the output
   * - Driver
     - a straight ramp from rail to rail, 1/0.6 times the table's slew long
   * - Models
     - the kit's ``cornerMOSlv.lib`` section of the corner's process, with its temperature and supply
   * - Through ports (A of the adders, SD of the partial-product cells)
     - held low, and given a capacitance of their own

The arcs follow from each slice's function. For every input and output, the input states are split
into those where a rising input raises the output and those where it lowers it. A pair with one kind
of state is a unate arc without ``when``. A pair with both kinds, as every input into a sum has, gets
a positive and a negative arc, each with its sense condition as ``when`` (for X into S of FA_MIRROR,
``(Y&CI)|(!Y&!CI)`` and ``(Y&!CI)|(!Y&CI)``), and beside them a ``non_unate`` arc without ``when``.
The conditions are written as sums of prime implicants, with parentheses wherever operators differ, so
no reader's precedence of ``&``, ``|`` and ``^`` can change them. Inputs that never move an output,
such as Y and CI into CO of FA_AMA2, have no arc.

Each arc runs in one ngspice process, which loops over the 25 points and, at each point, over every
side state in which the arc holds. One transient raises the input and lowers it again, so it gives both
output edges in that state. At each point each edge takes the state in which it is slowest there, and
its transition table holds the greatest slew of those states there. The arc without ``when`` of a
non-unate pair takes the greater delay and the greater slew of its two arcs at each point. The state
slowest at the table's centre is found as well, and the report names it for every edge, with the
points at which another state is slowest. In ``make lib`` on commit 7f0fd38, another state was slowest
at some points of 27 of the 74 output edges at the typical corner and 24 of 74 at the slow corner, by
at most 2.76 % in delay (FA_MIRROR, X into S, positive, S rising at the typical corner). Tables taken
wholly in the centre's state would therefore have stood up to 2.76 % below the slowest state.

A table point is only written when the run is whole. ngspice's log must hold every measure, each
output must end each window at the level of the slice's function, within a tenth of the supply, and
the arc's output within 1 % of its rail, and the 20 % crossing must come before the 80 % crossing of
the same edge. Each window lasts 5 ns and twice the ramp after the input's edge.

The other figures are these.

- Pin capacitance is the charge that the port's source gives over the rise and takes back over the
  fall, over the swing, at the centre slew with every output at the centre load. It is measured in
  every side state, and Liberty gives the mean as ``rise_capacitance`` and ``fall_capacitance`` with
  the least and greatest as their ranges, and the mean of the two as ``capacitance``.
- Leakage is the power of every source in each input state, the supply's and that of each input held
  high, whose gates leak too. ``cell_leakage_power`` is the mean over the states.
- Internal energy is the supply's charge over each window, counted by a meter that leaves out the
  starting state's DC current, times the supply, less the load's CV2 where the arc's output rises.
  Where a change moves both outputs, each output's arc takes half. Each table point gives the mean
  over the arc's side states, and the arc without ``when`` the mean over both senses' states.

The solver tolerances of the decks are reltol 1e-5 and trtol 0.3, with the time step left free. The
comparison benches' tolerances (reltol 1e-4, trtol 1) put slews at the 1 fF load up to 8.4 % wide
against the same deck with its step capped at 1 ps, and signoff's arcs check failed five slews at
that load. ``make step-study`` repeats the comparison on FA_MIRROR's X into S deck.

.. list-table:: The solver study on the decks of commit 7f0fd38 (``make step-study`` after ``make lib``), largest deviation from the run capped at 1 ps, which took 383.7 s
   :header-rows: 1

   * - Tolerances
     - Run time
     - Slews (20 to 80 %)
     - 50 % crossings
     - Supply charge of a window
   * - reltol 1e-4, trtol 1
     - 6.8 s
     - 8.41 %
     - 1.70 ps
     - 2.97 %
   * - reltol 1e-5, trtol 0.3
     - 15.4 s
     - 0.81 %
     - 0.16 ps
     - 0.17 %

The study ran while a sign-off run and ``make lib`` shared the cores, so its run times are only a guide
to the ratio.

Verilog timing
~~~~~~~~~~~~~~

``slicechar verilog`` writes the specify block of each slice's Verilog model from the typical Liberty
in ``lib/``. Each path takes the rise and fall delays of its arc without ``when`` at the centre slew
and load, in ns, under the model's timescale directive (1 ns units, 1 ps precision). The block stands
between two marker comments before ``endmodule``, and the rest of the model is kept as it stands.
``make lib`` writes the models to ``build/verilog``, beside the arrays' models from slicegen, and one
``[[rebuilt]]`` entry compares every model there with ``cells/``. The writer refuses a
model without a 1 ns timescale, with a specify block of its own, or with an open marker.

Tests
~~~~~

``cargo test -p slicechar`` characterises ``tests/cases/slicechar/stub_states.spice``, a full adder
of ideal switches and known capacitors, with ngspice. Its S is pulled up harder while Y is low and
pulled down harder while Y is high, so the two edges of each arc into S are slowest in different side
states, and the slower state comes second for one edge and first for the other. The tests hold every
point of those tables to ln 2 times RC, the slews to ln 4 times RC, the pin capacitances to the stub's
2 fF and the leakage to the 1.2 nW of its 1.2 Gohm resistor. The internal energy is held to the
capacitors that each change charges from the supply. With Y equal to CI, X rising charges X's 10 fF and the 5 fF of S, 21.6 fJ at
1.2 V, and X falling charges nothing. With Y unlike CI, both outputs move, so each takes half (10.8 fJ
as S falls, and 3.6 fJ as it rises). Other tests change one figure of the stub's log and expect a failure
for a missing, empty or garbled figure, a failed measure, a wrong level or an output that has not
settled, and for a missing netlist, a missing LEF or a netlist with other ports.
