Design review findings
======================

The design review of the architecture found the twelve failing cases R1 to R12 below. Each was checked against the
kit's files or a small simulation, and the design was changed as the fix says. A finding whose part is not built yet
is covered by a row of ``signoff/pending`` under the key given, and that row stays until the test or run exists and
passes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - One ngspice deck for each arc, slew and load reloads the models every time (6 to 9 s), so the library's
       5,400 or so decks would take nearly five hours on two cores.
     - blocks CI
     - One ngspice process for each cell and corner sweeps every case inside its ``.control`` block with alterparam
       and reset.
     - a timed characterisation run, quoted in the README
     - built. ``characterise`` starts 8 ngspice processes for the four logic cells at two corners
       (``doc/characterisation.rst``)
   * - R2
     - A planted fault that rebuilds the whole library costs about half an hour.
     - blocks CI
     - Each ``[[fault]]`` entry has a narrow build that recompiles the synthesiser and remakes one cell, without
       characterisation or the block.
     - the timed signoff run with its faults (see Planted faults)
     - built for every fault of the plan
   * - R3
     - Two mcons on neighbouring met1 tracks failed the relaxed ct.2, and with room judged after placement a
       connection that got one cut would leave the denominator, so the contact share could never fail.
     - blocks a requirement
     - ct.2 carries a stated margin of 0.01. Room is judged from the template and the device's width, never from what
       placement left.
     - the yield reports ``build/reports/*.yield.toml``, the contact study (``doc/studies/contacts.rst``, made by
       ``make contacts``) and the drop-contact fault
     - built. The share is 93.5% (29 of 31) over the six cells against 90% (``make contacts``)
   * - R4
     - Relaxed poly contact pads in one row on neighbouring gates break poly.2, and the vertical budget of the row
       had not been worked.
     - blocks sign-off
     - Two staggered poly contact rows. The cell template fixes the whole vertical stack.
     - drc of every cell in signoff
     - built
   * - R5
     - Diffusion breaks alone meet the ordering target by construction, the objective ignored the two sites a break
       costs, and the TH23 and TH44 rows exceed the exhaustive bound.
     - degrades
     - The objective is the cell width in sites over both rows, then the fewest breaks, with each row's breaks
       reported beside it. An exhaustive search (``synth/src/optimum.rs``) gives the optimum for rows of up to 8
       devices. TH23 and TH44 are listed as beyond the bound.
     - the ordering study (``doc/studies/ordering.rst``, made by ``make ordering``), whose figures are given on that
       page
     - built. 198 of 204 netlists reach the optimum by width (97.0%) and all 204 by breaks, against 90%
       (``make ordering``)
   * - R6
     - An aggressor on Q cannot show a missing hold network, because the output inverter restores Q, and leakage
       depends on the held state.
     - blocks sign-off
     - In every hold state the bench measures the input disturbance that upsets the state and the retention over
       20 us at ss_100C_1v60, at both corners.
     - the remove-hold-network fault, caught by its spec rows
     - built (``benches/hold_th22.sp``, ``benches/hold_th22n.sp``, ``doc/benches.rst``). Both entries of the fault
       are caught by ``signoff run signoff/ncl.toml``
   * - R7
     - Diffusion merged across a required break is legal geometry, so drc cannot catch it.
     - blocks sign-off
     - The merge patch is caught by lvs. A second patch draws the break narrower than difftap.3 and is caught by drc.
     - the two fault entries
     - built on ncl_th22d_1, whose N row has one break; both faults are caught by ``signoff run``
   * - R8
     - The article's XOR gives XNOR, and a bench that checks only for 11 and early completion passes the wrong sum.
     - blocks a requirement
     - The adder keeps the article's four TH12 and two TH22 with the rails exchanged, and the bench compares every
       DATA output with a + b + cin.
     - the Icarus bench
     - built (``block/icarus.py``), with the fault ``adder4_xnor`` that plants the article's XOR in bit 0 and fails on
       the sum
   * - R9
     - The central block has no filler, and a gap of one site splits the nwell against nwell.2a.
     - blocks the central milestone
     - ``ncl_tap_1`` is the filler until ``ncl_fill_1`` exists.
     - routed drc
     - built. The routed adder4 passes Magic's and KLayout's drc in signoff
   * - R10
     - Flipped rows keep their nwells apart across VGND, so met1 rails alone leave VPWR in several pieces and lvs of
       the routed block fails.
     - blocks sign-off
     - met4 straps with via stacks to every rail, with the block's supply pins on the straps.
     - routed lvs
     - built. The routed adder4 passes lvs in signoff
   * - R11
     - Magic has no nsdm or psdm paint type and regrows nsdm too narrowly across a shared VGND, and it generates
       areaid.standardc only for a cell with FIXED_BBOX.
     - blocks sign-off
     - The emitter writes full-width MASKHINTS_NSDM and MASKHINTS_PSDM rectangles and FIXED_BBOX into every ``.mag``.
     - drc and abutment in signoff
     - built
   * - R12
     - Under areaid.standardc Magic extracts an scnfet narrower than 0.42 um as special_nfet_01v8, the device that the
       kit's own hd cells use at 0.36 um, so a schematic of nfet_01v8 fails lvs on device kind. The first version of
       this row also said that nfet_01v8 has no model bin below 0.42 um at L 0.15 um. That was wrong, because the
       kit's nfet_01v8 model has bins for W 0.36 to 0.39 um and 0.39 to 0.42 um at L 0.15 to 0.18 um, and extraction
       alone sets the limit.
     - blocks sign-off
     - The least W is 0.42 um for nfet and pfet. The reader rejects less with file and line, and folding never makes
       a narrower finger.
     - the reader rejects 0.415 um and accepts 0.42 um (``tests/cases``, ``synth/tests/bad_input.rs``)
     - built

Planted faults
--------------

Each built fault is a ``[[fault]]`` entry of ``signoff/ncl.toml`` whose narrow build recompiles the synthesiser and
remakes the one cell that the patch touches, without characterisation or the block.

.. list-table::
   :header-rows: 1
   :widths: 22 28 20 30

   * - fault
     - narrow build
     - caught by
     - status
   * - ``tests/faults/th22n_swap_a_rst.patch``
     - ``make narrow CELL=ncl_th22n_1``
     - lvs of ncl_th22n_1
     - built
   * - ``tests/faults/drop_second_contact.patch``
     - ``make cells``, since the patch changes the router and so every cell
     - the contact study over the five cells, whose share is 92.0% without the patch. Rebuilding ncl_th22_1
       alone left the share at 90.9% (96.0% without the patch at the time), above the bound, because its two pin
       mcons with room weigh little beside the library's diffusion contacts
     - built
   * - ``tests/faults/merge_across_break.patch``
     - ``make narrow CELL=ncl_th22d_1``
     - lvs of ncl_th22d_1
     - built
   * - ``tests/faults/narrow_break.patch``
     - ``make narrow CELL=ncl_th22d_1``
     - drc of ncl_th22d_1
     - built
   * - ``tests/faults/remove_hold_network.patch``, two entries
     - ``make narrow CELL=ncl_th22_1``
     - the rows ``th22_disturbance`` and ``th22_retention`` of the state-holding bench
     - built
   * - ``tests/faults/adder4_cin_t_open.patch``, ``adder4_xnor.patch``, ``adder4_self_gated.patch``
     - ``make block-synth``, Yosys on the patched ``block/adder4.v``
     - the Icarus bench (``block/icarus.py``) on the synthesised netlist
     - built
   * - ``tests/faults/diff_end_at_kit_minimum.patch``
     - ``make narrow CELL=ncl_inv_1``
     - the relaxed-rule deck (``make deck CELLS=ncl_inv_1``), which finds four licon.5c spots that no report lists
     - built

ncl_th22d_1 is the first cell with a diffusion break (one in its N row), so the two break faults act on it.

Room for two licons
-------------------

A second review read the change that gives both diffusion rows room for two licons. It worked the vertical stack
with the relaxed rules and drew two poly pads in Magic once.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - T1
     - A two-licon N contact's li1 reaches 1.10, and a pin on met1 track 3 needs li1 down to 1.21 on the site
       centre beside it, 0.13 apart against li.3. A pin on track 5 fails the same way beside a two-licon P contact,
       which left ncl_inv_1 with no legal place for A.
     - blocks sign-off
     - A pin strip covers tracks 3 and 4 or tracks 4 and 5, and the router takes whichever is clear of the
       neighbouring contacts' li1. Where no strip is clear, an empty gate column is added (``WIDEN_STEPS`` in
       ``synth/src/place.rs``).
     - drc of every cell in signoff, and ``make pins``
     - built. ncl_inv_1 grew from 4 to 5 sites, because both its rows have two-licon contacts on every contact
       column
   * - T2
     - With pad li1 covering the pad, li.3 above and below it leaves N and P diffusion together at most 1.155 against
       1.30.
     - blocks a requirement
     - A pad's li1 encloses its licon by li.5 left and right only. N diffusion 0.41 to 1.06, poly licons at 1.29
       and 1.815, implant boundary 2.115 and P diffusion 2.26 to 2.92 (``doc/template.rst``, Vertical stack).
     - drc of every cell in signoff, and the relaxed-rule deck (``make relaxed``), which finds no spot but the
       reported width steps
     - built
   * - T3
     - A 1.0 um output pfet cannot be one finger, and two fingers of 0.5 have no room. Every device between 0.66 and
       1.29 has none.
     - degrades
     - Output devices are 0.65 in one finger, or 1.30 in two fingers of 0.65. Each schematic's title comment gives
       its P/N choice.
     - the contact study (``make contacts``)
     - built
   * - T4
     - In ncl_th12_1 every break-free N chain puts the output nfet's VGND contact beside a 0.42 input nfet, where
       the wide diffusion stops at poly.7. Room judged from the schematic alone would make 90% unreachable, and room
       judged after ordering would let the placer drop it unseen.
     - blocks a requirement
     - Room is judged on the ordered rows. The ordering's cost counts each wide device's contact that loses room,
       after the width and before the breaks, and the exhaustive optimum uses the same cost.
     - the ordering study (``make ordering``) and its tests, and the contact study
     - built

Cases found in use
------------------

The cases below were found after the reviews, by trying the library as a user would. M1 comes from a seeded random
draw of twelve one-line changes to the synthesiser and template, scored at review, which caught nine of the ten that
changed a cell. P1 comes from a probe that placed and routed 56 central cells with OpenROAD on rows of ncl_site.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - M1
     - ``diff_end`` lowered from 0.08 to 0.06 um ends every diffusion at the kit's licon.5c. The kit's deck passes,
       every other step of ``make check`` passes and the yield reports list nothing, so the cells lose their margin
       unseen.
     - degrades
     - The project's own deck (``scripts/relaxed_deck.py``, ``doc/relaxed_deck.rst``) runs every rule of
       ``template/rules.toml`` at its relaxed value, and each spot must be a ``[[relaxed]]`` line of the cell's
       yield report.
     - ``make relaxed`` in ``make check``, and the ``diff_end_at_kit_minimum`` fault of ``signoff/ncl.toml``
     - built
   * - P1
     - Pin access stopped with DRT-0073. An inner met1 wire of ncl_th22n_1 covered RST on both pin tracks, B's met1
       ran over A's lower access point in ncl_th22_1 and ncl_th22n_1, and the block router's via pad on a pin stood
       0.12 um from a cell mcon pad on the next track, under m1.2.
     - blocks sign-off
     - The cell router holds the block router's via pad (the kit's L1M1_PR, 0.29 by 0.23) at both access points of
       every pin and keeps other nets' met1 the relaxed m1.2 from it (``doc/template.rst``, Pin access).
     - ``make pins`` in ``make check`` (``scripts/pin_access.py``, OpenROAD's ``pin_access`` on every cell in four
       orientations, page ``doc/studies/pins.rst``)
     - built. ncl_th22n_1 grew from 9 to 10 sites

Review of the plan
------------------

A second review read the plan and the specification. It simulated nothing, and its cases were found by reading
alone.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - C1
     - Full-width implant hints would put nsdm on the ptap and psdm on the ntap of ``ncl_tap_1``. The taps would be
       counter-doped, and lvs would still pass.
     - blocks a requirement
     - ``ncl_tap_1`` cuts a window of its own implant round each tap, with full-width strips at the rails.
     - drc and abutment in signoff, and ``scripts/tap_implants.py`` on the streamed GDS
     - built. The case held for the plan: a copy drawn with the logic cells' full-width hints on ``ncl_tap_1`` gave a
       P+ tap under 0.138 um2 of nsdm and an N+ tap under 0.123 um2 of psdm by ``scripts/tap_implants.py``, and
       passed lvs in signoff. Magic's drc of that GDS flagged the N+ tap as a P+ tap (nsd.10b, licon.7, diff/tap.11).
   * - C2
     - Registers gated by their own completion lose data when the receiver stalls.
     - blocks a requirement
     - The input register is gated by the output register's inverted completion and the output register by ki, and
       ko is the input register's inverted completion. The Icarus bench stalls ki in both the DATA and the NULL
       phase.
     - the Icarus bench with stalls
     - built. The fault ``adder4_self_gated`` gates the input register by its own completion and is caught when an
       operand is lost under a stall
   * - C3
     - A bench that never varies cin leaves a cin_t that is unconnected in bit 0 unseen.
     - blocks a requirement
     - The bench runs all 512 combinations of a, b and cin, each followed by NULL.
     - the Icarus bench
     - built. The fault ``adder4_cin_t_open`` leaves cin_t open in bit 0 and is caught

A lesser point was raised as well. With a = b = 1, the TH12 gate of a_t and b_t in the XOR switches but no output
depends on it, so completion detection does not see its return to NULL. ``doc/block.rst`` states this as a timing
assumption.

Review of the six-cell library
------------------------------

A review of the library of six cells, adder4 and its Icarus bench tried the set-up on a fresh machine and 30
netlists outside ``tests/cases/reader``, and looked for reported figures that nothing simulates a second time. Each
case below was repaired.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - failing case
     - fix
     - covered by
   * - S1
     - ``.ci/run`` with only PATH set stopped at ``make block``, because the timing step sources
       ``$FLOW_HOME/platforms/sky130hd/setRC.tcl`` and nothing set or checked FLOW_HOME.
     - ``.ci/run`` takes a default for PDK_ROOT, FLOW_HOME and PYTHON_EXE, checks every tool and kit file that
       ``make check`` uses, and names each one missing before building. ``make block`` names a FLOW_HOME without the
       platform. The README names every tool.
     - ``.ci/run`` on a clean clone with only PATH and an empty HOME
   * - S2
     - A Latin-1 byte in a comment made the whole netlist unreadable, an ``m=2`` nfet with an open drain was drawn, one
       ``.subckt`` name in two files was drawn twice into the same outputs, and an instance of another cell was
       reported as a device without a model.
     - ``doc/netlist.rst``
     - ``synth/tests/reader.rs`` on the cases ``latin1_*``, ``multiplier_*``, ``fingers_open_drain``, ``repeat_*`` and
       ``instance*``
   * - S3
     - This page and ``doc/template.rst`` gave two reasons for the least W, and the one about model bins was wrong.
     - R12 above and ``doc/template.rst`` give extraction alone.
     - the text
   * - S4
     - The hold benches' disturbance and drift, adder4's paths, area, taps and devices, and the kit cell's side of the
       kit comparison had no second check.
     - ``make hold``, ``make block-second``, ``make block-devices`` and the kit check of ``make kit``
     - their tests, each with a doubled and a swapped figure that fail
   * - S5
     - No test covered the routing study's check for a repeated subcircuit name, and the datasheets did not name the
       model set of their leakage, which the kit's other model set gives about 3.1 times higher for ncl_th22n_1.
     - a test of two networks under one name, and a sentence of each datasheet taken from the characteriser's model
       list
     - ``synth/tests/study_routing.rs`` and ``tests/test_datasheet.py``

Cases filed against the library
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - failing case
     - fix
     - covered by
   * - F1
     - Three ncl_th12_1 rise transitions at 0.5 fF missed 5% or 2 ps, read from few coarse steps.
     - Short output edges run again at a 20th of their transition.
     - ``make fine-step``
   * - F2
     - Two pages put ncl_th22n_1's largest load where its transition nears 1.5 ns, but Q rises in 9.25 ns there.
     - The grid text and the datasheet generator give that rise.
     - ``tests/test_datasheet.py``
