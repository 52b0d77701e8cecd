Cell template
=============

Every cell of the ``ncl`` library is drawn on one template. The template fixes the row, the supply rails, the
routing tracks, the columns on which gates and contacts are placed and the height of every layer edge, so the
synthesiser chooses only the order of the devices and the routes between them. The synthesiser reads every number in
this document from ``template/template.toml`` and the relaxed rule values from ``template/rules.toml``. Lengths are
in um. x is measured from the left cell edge and y from the VGND edge.

Row and site
------------

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - item
     - value
     - reason
   * - row height
     - 3.33
     - nine met1 track pitches
   * - site
     - ``ncl_site``, 0.48 wide and one row high, CLASS CORE, SYMMETRY Y
     - one gate column and one contact column
   * - cell width
     - a whole number of sites
     -
   * - drawing grid
     - 0.005
     - the kit's manufacturing grid

``ncl_site`` is not the kit's ``unithd`` site, so rows of this library never abut the kit's standard cells.

Rails and tracks
----------------

VPWR runs along the top edge and VGND along the bottom edge. Each rail is a met1 strip over an li1 strip, both
centred on the edge, and the two are joined by an mcon at every site centre.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - item
     - value
     - set by
   * - met1 rail width
     - 0.48
     -
   * - li1 rail width
     - 0.34
     -
   * - licon and mcon size
     - 0.17
     - licon.1, ct.1
   * - li1 wire width
     - 0.17
     - li.1
   * - met1 wire width
     - 0.14
     - m1.1

The met1 tracks are horizontal at y = 0.185 + 0.37 k. The offset is half a pitch, so track k of a flipped row lands
on track 8 - k and the tracks of neighbouring rows stay on one grid. Tracks 0 and 8 lie in the rails, and tracks 1 to
7 are free for cell wiring and for the block router. An mcon on a track gets a met1 pad that encloses it by m1.5
along the track and m1.4 across it, which keeps m1.2 to a wire on the neighbouring track. Two mcons on neighbouring
tracks are exactly the ct.2 value of the rules table apart.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - track
     - y
     - fixed use
   * - 1
     - 0.555
     - lower licon of every N diffusion contact
   * - 2
     - 0.925
     - upper licon of a two-licon N contact, 0.01 below the track
   * - 3
     - 1.295
     - signal pins, lower poly contact pads
   * - 4
     - 1.665
     - signal pins, where both rows of poly contact pads reach
   * - 5
     - 2.035
     - signal pins, upper poly contact pads
   * - 6
     - 2.405
     - lower licon of a two-licon P contact, 0.01 above the track
   * - 7
     - 2.775
     - upper licon of every P diffusion contact

The li1 pin tracks are vertical, on the site centres. Every signal pin is an li1 strip on a pin track that covers two
met1 tracks, 3 and 4 or 4 and 5, so the block router has two access points on every pin.

Relaxed rules
-------------

Every rule that the synthesiser decides is held at a relaxed value, the kit's minimum plus a margin of 0.02 on the
drawing grid. One rule carries a smaller margin. ct.2 gets 0.01 so that mcons on neighbouring met1 tracks are
legal. Cut and wire widths stay at the kit's values given above. The template uses the
following values.

.. list-table::
   :header-rows: 1
   :widths: 15 55 15 15

   * - rule
     - meaning
     - kit
     - used
   * - difftap.3
     - diffusion spacing
     - 0.27
     - 0.29
   * - difftap.8
     - nwell enclosure of P diffusion
     - 0.18
     - 0.20
   * - difftap.9
     - N diffusion spacing to nwell
     - 0.34
     - 0.36
   * - nwell.2a
     - nwell spacing
     - 1.27
     - 1.29
   * - nsd.5a
     - implant enclosure of diffusion
     - 0.125
     - 0.145
   * - poly.2
     - poly spacing
     - 0.21
     - 0.23
   * - poly.4
     - poly spacing to diffusion
     - 0.075
     - 0.095
   * - poly.7
     - diffusion extension past a gate
     - 0.25
     - 0.27
   * - poly.8
     - poly end cap past diffusion
     - 0.13
     - 0.15
   * - licon.2
     - licon spacing
     - 0.17
     - 0.19
   * - licon.5a
     - diffusion enclosure of licon
     - 0.04
     - 0.06
   * - licon.5c
     - diffusion enclosure of licon in one direction
     - 0.06
     - 0.08
   * - licon.7
     - tap enclosure of licon in one direction
     - 0.12
     - 0.14
   * - licon.8
     - poly enclosure of poly licon
     - 0.05
     - 0.07
   * - licon.8a
     - poly enclosure of poly licon in one direction
     - 0.08
     - 0.10
   * - licon.9
     - poly licon spacing to psdm
     - 0.11
     - 0.13
   * - licon.11
     - diffusion licon spacing to gate
     - 0.055
     - 0.075
   * - licon.14
     - poly licon spacing to diffusion
     - 0.19
     - 0.21
   * - li.3
     - li1 spacing
     - 0.17
     - 0.19
   * - li.5
     - li1 enclosure of licon in one direction
     - 0.08
     - 0.10
   * - ct.2
     - mcon spacing
     - 0.19
     - 0.20
   * - m1.2
     - met1 spacing
     - 0.14
     - 0.16
   * - m1.4
     - met1 enclosure of mcon
     - 0.03
     - 0.05
   * - m1.5
     - met1 enclosure of mcon in one direction
     - 0.06
     - 0.08

Gate and contact columns
------------------------

Poly gates are placed on gate columns at x = 0.24 + 0.48 k (the site centres) and diffusion contacts on contact
columns at x = 0.48 j (the site edges), so a contact column lies between every pair of neighbouring gates.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - distance
     - value
     - set by
   * - contact column to gate edge
     - 0.165
     - half a site less half the gate length
   * - licon to gate edge
     - 0.08
     - licon.11
   * - diffusion end past its outer contact column
     - 0.165
     - half a licon plus licon.5c
   * - diffusion end past its outer gate edge
     - 0.33
     - poly.7
   * - first diffusion to the cell edge
     - 0.315
     - half of difftap.3
   * - diffusion ends on neighbouring contact columns
     - 0.15
     - under difftap.3, never drawn
   * - diffusion ends across a skipped contact column
     - 0.63
     - difftap.3

Diffusion on contact column 0 would cross the cell edge, so the first contact column in use is 1 and a cell with n
gate columns in use is n + 2 sites wide. Two diffusion chains cannot end on neighbouring contact columns, so the
second chain starts one contact column further on. A diffusion break therefore costs two sites, and the ordering
counts it at that cost.

Two gates of unequal width that share a contact column step their diffusion there. The wider gate's diffusion ends
0.25 past its gate edge, which is the kit's poly.7, so that it keeps 0.08 from the narrower gate's poly, which meets
the kit's poly.4. Both lie below the relaxed values, and every such step is a relaxed line in the cell's yield report
(``build/reports/NAME.yield.toml``).

Vertical stack
--------------

N diffusion grows upwards from a fixed bottom edge and P diffusion downwards from a fixed top edge. The poly contact
band between them sets the widest device of each row. Every edge is listed below, from VGND upwards.

.. list-table::
   :header-rows: 1
   :widths: 18 37 45

   * - y
     - edge
     - set by
   * - 0.17
     - li1 rail top
     - li1 rail width
   * - 0.24
     - met1 rail top
     - met1 rail width
   * - 0.26
     - N gate poly bottom
     - poly.8 below N diffusion, far more than poly.2 from the mirrored gate across a shared VGND
   * - 0.37
     - N contact li1 bottom
     - li.5 below the lower N licon, and clear of the li1 rail by li.3
   * - 0.41
     - N diffusion bottom
     - licon.5a below the lower N licon
   * - 0.47 to 0.64
     - lower N licon
     - centred on met1 track 1, so an mcon can stack on it
   * - 0.74
     - one-licon N contact li1 top
     - li.5
   * - 0.83 to 1.00
     - upper N licon of a two-licon contact
     - licon.2 above the lower one
   * - 1.06
     - N diffusion top of the widest nfet (0.65)
     - licon.5a above the upper N licon
   * - 1.10
     - two-licon N contact li1 top
     - li.5
   * - 1.19
     - lower pad bottom
     - licon.8a, and poly.4 above the widest nfet
   * - 1.21
     - li1 bottom of a pin on tracks 3 and 4
     - covers met1 track 3. It is 0.11 above a two-licon N contact's li1, so such a pin needs one-licon N contacts
       on both neighbouring contact columns
   * - 1.29 to 1.46
     - lower poly licon and its pad's li1
     - li.3 above a two-licon N contact's li1, and licon.14 above the widest nfet. The pad's li1 encloses the licon
       by li.5 left and right only
   * - 1.56
     - lower pad top
     - licon.8a
   * - 1.58 to 1.75
     - li1 node on met1 track 4
     - reached from either pad row through a notch of li1 narrower than li.3
   * - 1.695
     - nwell bottom
     - between 1.42 (difftap.9 above the widest nfet) and 2.06 (difftap.8 below the widest pfet)
   * - 1.715
     - upper pad bottom
     - poly.2 corner to corner from the neighbouring lower pad (0.155 up, 0.17 across)
   * - 1.815 to 1.985
     - upper poly licon and its pad's li1
     - licon.8a above the pad bottom
   * - 2.085
     - upper pad top
     - licon.8a
   * - 2.115
     - implant boundary
     - licon.9 above the upper poly licon
   * - 2.12
     - li1 top of a pin on tracks 4 and 5
     - covers met1 track 5. It is 0.11 below a two-licon P contact's li1, so such a pin needs one-licon P contacts
       on both neighbouring contact columns
   * - 2.23
     - two-licon P contact li1 bottom
     - li.5 below the lower P licon
   * - 2.26
     - P diffusion bottom of the widest pfet (0.66)
     - nsd.5a above the implant boundary
   * - 2.33 to 2.50
     - lower P licon of a two-licon contact
     - licon.5a above a pfet of 0.65
   * - 2.69 to 2.86
     - upper P licon
     - centred on met1 track 7, and licon.2 above the lower one
   * - 2.92
     - P diffusion top
     - licon.5a above the upper P licon
   * - 2.96
     - P contact li1 top
     - li.5, and clear of the li1 rail by li.3
   * - 3.07
     - P gate poly top
     - poly.8
   * - 3.09
     - met1 rail bottom
     - met1 rail width
   * - 3.16
     - li1 rail bottom
     - li1 rail width
   * - 3.52
     - nwell top
     - the nwell overhang past the top edge

Poly contacts
-------------

A poly contact pad is 0.31 wide (licon.8 on each side) and 0.37 tall (licon.8a above and below). Its li1 is 0.37
wide and only as tall as the licon, enclosing it by li.5 left and right, so that it needs li.3 only across and the
stack closes. Pads in one row on neighbouring gate columns would be 0.17 apart, under poly.2, so the pads are placed
in two staggered rows. Gates on even columns take the lower row and gates on odd columns the upper row. Pads of
neighbouring gates are then 0.155 apart in height as well, which is 0.230 corner to corner and meets poly.2. A gate
column with no gate on either side takes a licon in both rows, and that is the only double poly contact the template
allows. Neither poly licon is centred on a met1 track, so no mcon stacks on a pad. The router reaches a pad from the
li1 node on its own track (3 or 5) or on track 4, and the notch between is filled with li1 as wide as a wire.

A signal pin is an li1 strip on a site centre that covers met1 tracks 3 and 4, or 4 and 5. The router places an
input's pin on one of its own gate columns, or on the nearest free site centre, trying both, and joins it to its net.
A two-licon contact on a neighbouring contact column keeps a pin off the track next to it, as the stack table says, so
the strip is chosen with the placement.

Pin access
----------

The block router reaches a pin by an mcon at one of the pin's two access points, where the strip crosses met1 tracks
3 and 4. It uses the kit's L1M1_PR via, whose met1 is 0.29 along the track and 0.23 across it (``access_pad`` in
the template). The cell router places that pad at both access points of every pin it draws and keeps the shapes of
other nets the relaxed m1.2 (0.16) from it, both while nets are negotiated and when mcon pairs are added and notches
filled afterwards. The pad is not drawn.

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - other net's met1 near an access point
     - gap
     - result
   * - wire on the same track, one column (0.24) away
     - 0.025
     - kept out
   * - mcon pad on the same track, two columns (0.48) away
     - 0.17
     - allowed
   * - wire on the next track
     - 0.185
     - allowed
   * - mcon pad on the next track, on the pin's column or one column away
     - 0.12
     - kept out, since the kit's m1.2 is 0.14

An mcon pad of a cell is 0.33 along the track and 0.27 across it (m1.5 and m1.4 of the relaxed table), so on the
next track it would stand 0.37 - 0.115 - 0.135 = 0.12 from the block router's pad. Other nets' met1 on the pin's own
tracks, over the strip and one column to either side, would leave no room for the pad at all.

Device widths
-------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - item
     - nfet
     - pfet
   * - gate length
     - 0.15
     - 0.15
   * - least W
     - 0.42
     - 0.42
   * - widest finger
     - 0.65
     - 0.66
   * - two diffusion licons
     - from 0.65
     - from 0.65

The widest finger is the room between the fixed diffusion edge and the poly contact band in the stack table. A wider
device is folded into the fewest equal fingers that fit, and each finger must lie on the drawing grid and be no
narrower than the least W. A device given ``nf`` fingers in its netlist is split into that many first, and each is
folded again where it is wider than the widest finger. The reader rejects a device below the least W with the file and
line (``doc/netlist.rst`` gives every form that it reads).

The nfet's least W is set by extraction alone. Under areaid.standardc Magic extracts an scnfet narrower than 0.42 as
special_nfet_01v8, the device that the kit's own hd cells use at 0.36, so a schematic of nfet_01v8 would not match it
in LVS (design review R12). The kit's nfet_01v8 model does have bins below 0.42 at this gate length, for W 0.36 to
0.39 and 0.39 to 0.42 at L 0.15 to 0.18, so the model does not set the limit. The pfet takes the same least W, which
is also where the narrowest bin of the kit's pfet_01v8 model starts at L 0.15 to 0.18.

A diffusion contact takes two licons when every device that meets it is 0.65 or wider, and one otherwise: the lower
licon in the N row and the upper one in the P row, each centred on a met1 track. Where a wide and a narrow gate share
a contact, the wide diffusion stops at poly.7 and cannot enclose a second licon, so the contact has no room. The
ordering counts every contact of a wide device that loses its room this way, after the cell width and before the
diffusion breaks. The second licon of a contact lies 0.01 off its met1 track, because two licons at licon.2 with
licon.5a above and below fill 0.65 exactly, and the track pitch leaves 0.20 between track-centred cuts. An mcon
therefore stacks only on the first licon, and an mcon pair never stacks on a diffusion contact.

Output devices are drawn 0.65 in one finger, or 1.30 or more in fingers of 0.65 or more. A device between 0.65 and
1.30 that must fold gives fingers under 0.65, which have no room.

Routing grid
------------

Cells are wired by a maze router on the met1 tracks and the half-site columns. In a cell of S sites, li1 and met1
nodes lie at x = 0.24 i for i = 1 to 2S - 1, on tracks 1 to 7. Odd i are the site centres and even i the contact
columns. Nodes are joined by li1 and met1 wires in both directions, by single mcons, and by mcon pairs on two
neighbouring tracks of one column, whose li1 and met1 cover both. On the two edge columns (i = 1 and 2S - 1) the met1
pad of an mcon takes its m1.5 enclosure up and down and its m1.4 enclosure across, so that it stays m1.2 from the
pad of a neighbouring cell's mcon on its own edge column. Every contact's li1 offers the nodes that lie on it, and a
net that reaches a pin also takes a pin strip. A terminal with only one usable node is certain to hold it, so no
other net may come near that node. The cells are routed by Lee wavefront search, and nets are ripped up and rerouted
in turn (negotiated congestion) for a bounded count of passes.

Every item's shapes are kept the relaxed li.3, m1.2 and ct.2 from the shapes of other nets, measured as the
Euclidean distance at corners. mcons of one net keep ct.2 as well, unless they coincide. An mcon may stack exactly
on a licon (diffusion, tap or poly), never partly over one. Where two shapes of one net stand closer than the spacing
without touching, the notch between them is filled, so an item is refused where another net holds that notch.

Room for two cuts
-----------------

Two cuts are placed wherever the template gives room for them. Room is judged from the template and the device's
width, never from what placement and routing left, so a connection with room that got one cut stays a miss in the
cell's yield report and in the contact study. Single cuts without room are listed in the yield report with their
reason.

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - cut
     - room
     - reason
   * - diffusion contact
     - where every device that meets it on the ordered row is 0.65 or wider
     - two licons at licon.2 with licon.5a fit in 0.65
   * - tap licon
     - always
     - two licons in each tap
   * - poly contact
     - where neither neighbouring gate column carries poly
     - both contact rows are used. Elsewhere the neighbours take the other row
   * - mcon on a net that reaches a pin
     - always, except one stacked on a diffusion contact
     - every pin covers two met1 tracks. The second licon of a contact lies off its track, so a second mcon there
       would sit partly over it
   * - mcon on an inner net
     - never
     - the template asks two vias only where the cell reaches a pin

The yield report lists every connection with its kind (diffusion, poly, pin or inner), room and cuts. The contact
study's bound counts the diffusion and pin kinds. Inner mcons are counted and reported beside them, and a pair that
routing happened to give one does not enter the bound.

Wells and implants
------------------

nsdm covers the cell from the VGND edge up to the implant boundary and psdm from there to the VPWR edge, both over
the whole cell width, so the implants of abutted and flipped cells meet edge to edge. Magic has no paint type for
nsdm or psdm and regrows nsdm from ndiff, which leaves too little nsdm spacing across a shared VGND (design review
R11). The emitter therefore writes the two regions as MASKHINTS_NSDM and MASKHINTS_PSDM properties into every
``.mag``. Every ``.mag`` also carries FIXED_BBOX with the cell outline, because Magic generates areaid.standardc from
the cell boundary only when that property is present.

One nwell covers the P row and reaches 0.19 past the top, left and right edges, so abutted cells and cells flipped
across a shared VPWR merge their wells. The nwells of cells that share a VGND lie far more than nwell.2a apart.

Tap cell
--------

Logic cells carry no taps. ``ncl_tap_1`` is one site wide and holds a ptap and an ntap, each a column 0.17 wide on
the site centre with two licons and li1 down or up to its rail. Each tap is exactly as long as its two licons at
licon.2 with licon.7 at both ends.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - shape
     - y
     - set by
   * - nsdm strip
     - 0 to 0.40
     - nsdm.1 and psdm.1 (kit 0.38) with the margin
   * - ptap
     - 0.545 to 1.355
     - nsd.5a above the nsdm strip
   * - psdm window
     - 0.40 to 1.50
     - nsd.5a round the ptap
   * - ntap
     - 1.975 to 2.785
     - nsd.5a below the psdm strip
   * - nsdm window
     - 1.50 to 2.93
     - nsd.5a above the ntap
   * - psdm strip
     - 2.93 to 3.33
     - as the nsdm strip

The logic cells' full-width implants would put nsdm on the ptap and psdm on the ntap, giving counter-doped taps that
LVS still passes. The tap cell therefore cuts a window of its own implant round each tap. The strips at the rails carry
the same implant as a logic cell at that edge, so flipped rows and taps placed diagonally never bring two regions of
one implant together at a corner only. The ptap lies 0.34 outside the nwell (difftap.11, kit 0.13) and the ntap 0.28
inside it (difftap.10, kit 0.18).

The tap distance is 15, the kit's latch-up limit (LU.2 and LU.3) on the distance from any N diffusion to a ptap and
from any P diffusion to an ntap. Rows must carry ``ncl_tap_1`` often enough that no diffusion is farther than this
from a tap of the other kind.

Devices and body pins
---------------------

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - device
     - model
     - Magic type
   * - N
     - sky130_fd_pr__nfet_01v8
     - scnfet
   * - P
     - sky130_fd_pr__pfet_01v8
     - scpfet

Both are drawn under areaid.standardc. VPB (the nwell) and VNB (the substrate) are ports of every cell, separate from
VPWR and VGND. ``ncl_tap_1`` and the block's power connection join them.
