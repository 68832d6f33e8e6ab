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
     - 0.48 um; the partial-product and ripple-carry families are 12 pitches (5.76 um) wide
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
the substrate; ``decks/metal_joined.py`` traces the metals and vias alone.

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

FA_MIRROR
---------

FA_MIRROR is the 28-transistor mirror adder. The bottom row holds the CO inverter and the carry stage
with the S inverter at its end, and the top row holds the sum stage.

.. list-table:: FA_MIRROR strips
   :header-rows: 1

   * - Row
     - Gates, left to right
   * - bottom, from 0.31 um
     - COn (CO inverter)
   * - bottom, from 1.62 um
     - CI, X, Y, Y, X (carry stage), Sn (S inverter)
   * - top, from 1.62 um
     - CI, COn, CI, X, Y (series chain), Y, X (sum stage)

.. list-table:: FA_MIRROR inner Metal2 columns and Metal3 jogs
   :header-rows: 1

   * - Net
     - Column
     - Between
   * - CO
     - 0.46 um
     - the CO inverter's drains and the via to Metal3 on yC
   * - CI
     - 1.44 um
     - yC and the CI lanes of both rows
   * - COn
     - 2.28 um
     - the carry stage's drains and the sum stage's COn gate
   * - Sn
     - 2.79 um and 4.32 um, jog on Metal3 at 4.20 um
     - the sum stage's drains and the S inverter's gate
   * - Y
     - 4.80 um (tS) and 3.36 um, jog on Metal3 at 6.30 um
     - the top edge and the Y lanes of both rows
   * - VSS
     - 5.28 um
     - the bottom and top rails

Widths follow ``doc/sizing.rst``: carry stage 0.30 um NMOS and 0.42 um PMOS, the sum stage's parallel
group and COn device the same, its series chain 0.45 um and 0.63 um, and the output inverters 0.45 um
and 0.63 um. All devices are 0.13 um long.
