Relaxed-rule deck
=================

The kit's deck and Magic judge a cell against the kit's minimums, so a cell that lost the margin of
``template/rules.toml`` still passes every check of ``signoff``. ``scripts/relaxed_deck.py`` runs each rule of that
table on a cell's streamed GDS at its relaxed value, and every spot that it finds must be a ``[[relaxed]]`` line of
the cell's yield report. ``make relaxed`` runs it over every library cell after the deck's own tests, and ``make
check`` includes it. ``make deck CELLS=name`` runs the deck alone on what is built.

The deck reads the relaxed value of every rule from the table, and a rule of the table that has no check in the deck
stops the run. Layers are read by the kit's GDS numbers (diff 65/20, tap 65/44, nwell 64/20, poly 66/20, licon 66/44,
li1 67/20, mcon 67/44, met1 68/20, nsdm 93/44, psdm 94/20). The gate is diff and poly.

Matching
--------

Each spot is the bounding box of the failing edge pair, or of the failing cut for the rules that judge a cut's sides
together. A report line matches a spot when it names the same rule and its point lies on that box, widened by one
step of the drawing grid (0.005 um). The synthesiser reports the centre of the box. A spot with no report line fails
the run and is printed with cell, rule, position and measured value. A report line with no spot under it is printed,
because the report then claims a place that is not there.

A missing or unreadable GDS, rules table, template or yield report fails the run, as does a GDS with no diffusion or
tap whose cell name does not hold ``_fill_``, a report line that names a rule outside the table, or a report that
names another cell. A fill has only rails, wells and implants, so the deck finds no spot in it.

How each rule is written
------------------------

Every rule keeps the kit's form in the KLayout deck of ``libs.tech/klayout/drc`` (metric, and the conditions of one
direction or of a corner) with the relaxed value in place of the kit's. The exceptions are stated after the table.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - rule
     - check
     - note
   * - difftap.3
     - space of diff and tap, euclidian
     -
   * - poly.2
     - space of poly, euclidian
     -
   * - poly.4
     - separation of poly outside the gate from diff, projection, pairs of no area dropped
     -
   * - poly.7
     - enclosure of the gate by diff, projection, pairs of no area dropped
     -
   * - poly.8
     - enclosure of the gate by poly, projection, pairs of no area dropped
     -
   * - licon.2
     - space of licon, euclidian
     -
   * - licon.5a
     - enclosure of a diffusion licon by diff, euclidian
     -
   * - licon.5c
     - a diffusion licon fails unless one pair of opposite sides keeps the enclosure by diff (projection)
     - written as the kit writes licon.7, which the kit's deck leaves uncoded for diff
   * - licon.7
     - a tap licon fails unless one pair of opposite sides keeps the enclosure by tap (projection)
     -
   * - licon.8
     - enclosure of a poly licon by poly, euclidian
     -
   * - licon.8a
     - a poly licon fails unless one pair of opposite sides keeps the enclosure by poly (projection)
     -
   * - licon.9
     - separation of a poly licon from psdm, euclidian
     - the kit's deck leaves this rule uncoded
   * - licon.11
     - separation of a diffusion or tap licon from the gate, euclidian
     - applied to every gate, see below
   * - licon.14
     - separation of a poly licon from diff and tap, euclidian
     -
   * - li.3
     - space of li1, euclidian
     -
   * - li.5
     - a licon fails where two of its sides that meet at a corner are both under the enclosure by li1 (projection)
     -
   * - ct.2
     - space of mcon, euclidian
     -
   * - m1.2
     - space of met1, euclidian
     - no met1 in a cell is wide enough for the kit's wide-metal rule
   * - m1.4
     - enclosure of mcon by met1, euclidian
     -
   * - m1.5
     - an mcon fails where two of its sides that meet at a corner are both under the enclosure by met1 (projection)
     -
   * - nsd.5a
     - enclosure of N diffusion by nsdm and of P diffusion by psdm, euclidian
     - each implant judged on its own, see below
   * - difftap.8
     - enclosure of P diffusion (diff and psdm) by nwell, euclidian
     -
   * - difftap.9
     - separation of N diffusion (diff and nsdm) from nwell, euclidian
     -
   * - nwell.2a
     - space of nwell, euclidian
     - a single cell has one nwell, so this finds spots only where cells are placed together

The kit's licon.11 applies outside ``areaid.standardc`` and its licon.11a (0.05 um) inside it. The table holds the
stricter licon.11 for every gate of the library, so the deck checks every gate against it. The kit merges nsdm and
psdm before it measures nsd.5a, which hides the line where the two implants meet. The deck measures each diffusion
against its own implant, so a diffusion too near that line is found.

For a cut judged on its sides together (licon.5c, licon.7, licon.8a, li.5, m1.5), the measured value printed is the
least enclosure among the cut's short sides.

The deck's tests are in ``tests/test_relaxed_deck.py``. They draw small layouts at run time and read the report and
rule cases in ``tests/cases/relaxed``.
