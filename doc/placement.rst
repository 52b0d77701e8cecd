Placement and routing checks
============================

The placement sweep (``synth/src/place.rs``) draws and routes placements narrowest first. Width alone does not
decide which placement of a width routes, so the placements of one width are ranked by a routing estimate before any
of them is routed, and the best is routed first. After routing, the router checks the outline of every net on li1
and met1 and fills each neck and notch that it finds, so a cell that is written without an error has neither.

Routing estimate
----------------

A boundary is a contact column between two gate columns. Every net that has places on both sides of a boundary must
cross the poly contact band there. The places of a net are its diffusion contacts and its gates, in half sites.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - term
     - meaning
   * - unshared
     - inputs gated in both rows that have no column where their N and P gates meet, each of which needs a run
       through the contact band
   * - density
     - the most signal nets that cross one boundary
   * - tracks
     - the tracks at a boundary: the seven met1 tracks less one for each diffusion contact drawn on that contact
       column, and three more where a neighbouring gate column is empty
   * - overflow
     - the most by which the crossing nets at one boundary exceed its tracks

Placements are ranked by width, then by overflow, unshared inputs and density in that order, then by lost room,
breaks, spread and name as before. The order given to the ranking does not change its result. The order report
(``build/reports/NAME.order.toml``) gives the estimate of the placement that was kept.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - key
     - value
   * - ``estimate_unshared``
     - unshared inputs
   * - ``estimate_density``
     - density
   * - ``estimate_tracks``
     - tracks at the worst boundary
   * - ``estimate_overflow``
     - overflow

Candidate orders
----------------

The sweep takes the Euler orders of each row that the ordering study takes, and adds as many again found by
starting the search from every node of the row in turn. The first search spends its count on orders that begin at
the first node, which for a folded series stack are those whose inner nets reach across the whole row. The added
orders are ranked by breaks and then by the row's own density. The heuristic's best in the order report and in the
ordering study still comes from the first set alone, and the exhaustive optimum is unchanged.

Widening
--------

Where no placement routes, an empty gate column is added at both ends of a placement and then at the boundaries
where the estimate is worst, at most ``WIDEN_PLACES`` of them, the most overflow first and then the most crossing
nets. The steps, the placements widened at each step and the rip-up passes stay bounded by count.

Outline check
-------------

After the notches between pairs of shapes are filled, the shapes of each net on li1 and on met1 are merged and the
outline of the union is traced. Two parallel edges that face each other are judged by their Euclidean distance, so
edges that end corner to corner are judged as well as edges that overlap along their length.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - fault
     - between the two edges
     - li1
     - met1
   * - neck
     - the net's own shapes, closer than the layer's width
     - 0.17
     - 0.14
   * - notch
     - empty space, closer than the relaxed spacing
     - 0.19
     - 0.16

A hole that a net's met1 encloses with an area under the kit's m1.7 (0.14 um2) is filled before the edges are
judged, since only the net itself stands round it. A neck is filled by a rectangle that covers the place between the two edges and is as wide as the layer's width in
both directions, placed about the place's centre or else flush with either side. A notch is filled by the place
itself. Every fill keeps the relaxed spacing from other nets' shapes and from the pins' access pads. Where another
net keeps every fill out, or where a cell needs more than ``OUTLINE_FILLS`` (64) fills, the routing variant fails
with an error that names the net, the layer and the place, and the sweep goes on to the next.

Pairs of shapes alone did not show a neck where two mcon pads on neighbouring tracks and the fills between them made
a staircase. The met1 of ``tests/cases/router/and2_folded.spice`` held such a neck, 0.092 from corner to corner,
which Magic's and KLayout's drc decks both reported as a met1 width error.

Faults left after negotiation
-----------------------------

The negotiation prices the items that nets share, but not the space between two shapes of one net. A routing with
no overlap can therefore still leave a notch or neck whose fill another net's shape keeps out, or two mcons of one
net that stand closer than ct.2 (0.20) without coinciding, and the routing variant fails on it. A placement whose
probes fail this way is noted. Where no placement routes as it is, the noted placements are routed again, narrowest
first, with such places priced. Each item of either net within the layer's spacing plus one track pitch of the place
is charged ``NOTCH_PRICE`` (2) past overlaps, both nets are ripped up, and the negotiation goes on within the same
pass and stall bounds. A place beside which only drawn shapes and the supplies stand ends the variant at once,
because routing again cannot move it. A variant that runs out of passes this way fails with the fault as its
reason, followed by the passes spent.

The second round runs only where the sweep found nothing, so every cell that routes without it keeps its layout.
The eleven cells of ``cells/`` come out byte for byte as before in their ``.mag``, LEF and reports.

Test cases
----------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - case
     - test
   * - ``tests/cases/router/and2_folded.spice``
     - a NAND2 into an inverter whose 1.0 um pfet folds in two. It is written with no neck or notch at the kit's
       widths and spacings on li1 and met1 (``folded_and2_has_no_neck_or_notch``)
   * - ``tests/cases/router/nor4_folded.spice``
     - a four-input NOR whose four 1.0 um pfets in series fold in two each. It routes, with no neck or notch
       (``folded_nor4_routes_clean``)
   * - ``tests/cases/router/crowded_pins.spice``
     - four devices whose twelve terminals are all ports. It fails with an error that names the file, the line, the
       net and both bounds (``crowded_pins_fail_naming_the_net_and_the_bounds``)
   * - ``tests/cases/networks/stack_026.spice``
     - a folded stack of the routing study. Every one of its placements that routes without an overlap leaves a
       fill that another net keeps out, and it routes once such fills are priced, with no neck or notch
       (``kept_out_fills_are_negotiated_again``)

The tests are in ``synth/tests/router.rs``, the estimate's own tests in ``synth/src/order.rs``, and the test that a
kept-out fill names its layer, place and net (another net's li1 0.189 um from the gap, and 0.190 um), and that two
mcons of one net 0.199 um apart fail and 0.200 um apart pass, and that a met1 hole of 0.349 um by 0.4 um is filled
and one of 0.35 um by 0.4 um is not, in ``synth/src/route/cuts.rs``.
