adder4
======

adder4 is a 4-bit dual-rail NULL Convention Logic ripple adder built from the central cells alone. It is the block in
which the library must place, route and pass sign-off before any other cell is drawn.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - a_t[3:0], a_f[3:0], b_t[3:0], b_f[3:0], cin_t, cin_f
     - input
     - dual-rail operands
   * - s_t[3:0], s_f[3:0], cout_t, cout_f
     - output
     - dual-rail sum and carry
   * - ki
     - input
     - request from the next stage, high asks for DATA
   * - ko
     - output
     - request to the previous stage
   * - rst
     - input
     - resets every register to NULL
   * - VPWR, VGND
     - supply
     - pins on the met4 straps

Logic
-----

The logic follows "NULL Convention Logic from first principles", section "Building Logic from Threshold Gates". AND
is TH22 on the true rail and TH12 on the false rail, and OR is the dual. The article's XOR gives XNOR, so XOR keeps
its four TH12 and two TH22 with the rails exchanged (design review R8):

.. code-block:: text

   x_t = TH22(TH12(a_t, b_t), TH12(a_f, b_f))
   x_f = TH22(TH12(a_t, b_f), TH12(a_f, b_t))

Each bit forms x = a XOR b, s = x XOR c, and the next carry (a AND b) OR (c AND x). The structural Verilog
``block/adder4.v`` is written by ``block/gen_adder4.py``, and ``make adder4-netlist`` fails when the committed file
differs from what the generator writes.

With a = b = 1, TH12(a_t, b_t) switches but neither XOR output follows it, so completion detection does not see its
return to NULL. The design assumes that this gate is back at NULL before the next DATA wavefront reaches it, which
holds while one TH12 delay is shorter than the NULL wavefront through the registers and the completion trees.

Registers and handshake
-----------------------

TH22N registers hold the inputs and the outputs and reset to NULL on rst. The input register is gated by the output
register's inverted completion, the output register by ki, and ko is the input register's inverted completion
(second review, case 2). Each completion tree is a TH12 for each dual-rail bit and then a tree of TH22 gates, which
become ncl_th44_1 when that cell exists. The two inverters are ncl_inv_1.

.. list-table::
   :header-rows: 1

   * - cell
     - count
   * - ncl_th12_1
     - 58
   * - ncl_th22_1
     - 40
   * - ncl_th22n_1
     - 28
   * - ncl_inv_1
     - 2
   * - ncl_tap_1, as tap and filler
     - 1036

Flow
----

``make block`` runs Yosys (``block/flow/synth.tcl``) on the structural Verilog with the typical Liberty and then one
OpenROAD script for each step, in the manner of the OpenROAD-flow-scripts platforms.

.. list-table::
   :header-rows: 1

   * - step
     - script
     - does
   * - floorplan
     - ``floorplan.tcl``
     - 17 rows of 118 ncl_site sites, with margins of two rows and 14 sites so that the cells' tracks stay on the
       block's; met1 tracks at 0.37 um from 0.185 and met2 tracks on the 0.48 um site grid; pins on met2 and met3
   * - taps
     - ``tapcell.tcl``
     - ncl_tap_1 at most 14 um apart
   * - supply grid
     - ``pdn.tcl``
     - met1 rails on the rows, met4 straps 1.6 um wide at a pitch of 27.6 um with via stacks to every rail, and the
       VPWR and VGND pins on the straps (design review R10)
   * - placement
     - ``place.tcl``
     - global placement at a density of 0.6 and detailed placement
   * - routing
     - ``route.tcl``
     - global and detailed routing on met1 to met4
   * - finish
     - ``finish.tcl``
     - ncl_tap_1 in every gap, so no gap of one to three sites splits the nwell (design review R9), then the
       database, DEF and netlists
   * - timing
     - ``timing.tcl``
     - OpenSTA with the typical Liberty and placement parasitics, and the block's area

``block/flow/def2gds.py`` streams the DEF to ``build/block/6_final.gds`` with the cells' GDS merged in, through
KLayout's LEF/DEF reader and the layer map of the OpenROAD-flow-scripts sky130hd platform. Nothing from the kit's
cell libraries is placed. Every mcon of a cell is an obstruction in its LEF, because the first routed block had three
router vias 0.07 um from a cell's pin mcons, against mcon.2.

Timing
------

The handshake closes a loop through the input register, which OpenSTA would break at some data arc. ``timing.tcl``
takes the request net off the input register's B pins in memory and puts their capacitance on the net as a load, so
the data paths are timed whole. The DATA path is the longest path with rising inputs to the request, and the NULL
path the same with falling inputs. Their sum bounds the cycle from the data inputs, without the handshake of the
stages around the block.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - logic cells
     - 128, 1550.5 um2
   * - core
     - 56.64 by 56.61 um, 3206.4 um2, 48.4% used by logic cells
   * - longest DATA path to the request, tt_025C_1v80
     - 3.171 ns, from an input through the carry chain to s3 and the output completion
   * - longest NULL path to the request, tt_025C_1v80
     - 5.347 ns
   * - DATA and NULL paths together
     - 8.518 ns

The figures are those of ``make block`` at commit 0ac8566, from ``build/block/timing.log``.

Sign-off and the bench
----------------------

``[routed]`` in ``signoff/ncl.toml`` names the block's database and GDS, and ``signoff run signoff/ncl.toml`` runs
drc (Magic and KLayout) and lvs on it. At commit 0ac8566 both passed, lvs with 1,224 devices matched. The
check also asks that the block use every row cell, and ncl_th22d_1, which resets to DATA, has no use in adder4
yet, so that item is a row of ``signoff/pending``.

``block/icarus.py`` runs the Icarus bench ``block/tb/adder4_tb.v`` on the routed netlist with the cells' Verilog
models and their specify delays. The bench drives all 512 combinations of a, b and cin, each DATA wavefront followed
by NULL, with the inputs of a wavefront arriving one at a time in an order drawn from a fixed seed and the last of
them 20 ns after the one before. It stalls ki low while DATA waits and high while NULL waits. It fails on a dual-rail
pair at 11, an output set that completes before the last input of its wavefront, a DATA output other than
a + b + cin, a ko that does not follow the input register, and an operand lost or taken twice.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - combinations with the right sum
     - 512 of 512
   * - stalls
     - ki held low 17 times while DATA waited and high 13 times while NULL waited
   * - slowest completion
     - 3.519 ns, against 20 ns before each last input
   * - errors
     - none

The figures are those of ``make icarus`` on ``build/block/6_final.v`` at commit 0ac8566. Three planted faults patch
``block/adder4.v`` in a copy, and the bench runs on Yosys's netlist of it: cin_t left open in bit 0 (second review,
case 3), the article's XOR in bit 0 (R8), and the input register gated by its own completion (second review, case
2). Each must make the bench fail, and each is a ``[[fault]]`` entry of ``signoff/ncl.toml``.

Second checks
-------------

The block's path, area and device figures, which sign-off does not compute again, are each compared with a sum made
apart from the tool that reported them. ``make block-second`` runs ``scripts/block_second.py`` on the paths and the
area after ``make block``, and ``make block-devices`` runs it on the device count after ``signoff run``. Each
comparison must fail when the block's figure is doubled, and a missing file or figure, an unreadable line or a cell of
the path that the typical Liberty lacks fails it too.

``timing.tcl`` writes the DATA and the NULL path point by point to ``data_path.rpt`` and ``null_path.rpt`` in
``build/block``, with the slew at every pin and the load on every output. The script looks up each arc's cell_rise or
cell_fall table of the typical Liberty at that slew and load, bilinearly within the table and linearly beyond it as
OpenSTA does, with the edges that the path gives the arc's pins. The TH gates are positive unate, so only the
request inverter turns the edge. Where a pin has arcs under several conditions, the longest is taken. The wire delays
of the placement parasitics are OpenSTA's and are added as reported, without a check of their own. The sum must lie
within 0.5% of the figure in ``timing.log``, which leaves room for OpenSTA's effective capacitance, a little under the
net's total at which the sum looks each arc up. The sum taken with rise and fall exchanged at every arc must lie outside the same
tolerance, or the check fails because it cannot tell the edges apart.

The logic cells and the taps are counted from the components of ``6_final.def``, a tap being a macro of class CORE
WELLTAP. The logic area adds the cells' LEF sizes, and the core is the bounding box of the DEF's rows of ncl_site.
Counts must agree exactly. An area may differ by 0.05 um2 of printing and by 0.0005 um2 for each logic cell, because
``timing.tcl`` adds the Liberty areas, which the characteriser writes to five significant figures (14.386 for
ncl_th22_1's 14.3856 um2). The utilisation takes that tolerance in proportion to the core.

Each cell's devices are counted from its schematic in ``cells/``. A line counts once whatever its m or nf, and lines
with the same model, gate, body and pair of source and drain count once, because lvs merges devices in parallel, as
it does with each output pfet drawn as two fingers of 0.65 um. The sum over the DEF's cells must equal the count of
the routed check's lvs item in ``build/signoff/ncl/report.json``, whose inputs must include the block's database as it
is now.

The counts of logic cells, taps and devices agree exactly. The other figures are these.

.. list-table::
   :header-rows: 1

   * - figure
     - second check
     - with rise and fall exchanged
     - allowed difference
   * - longest DATA path to the request, 17 cell arcs
     - 3.1716 ns, of which 2.8 ps are wires
     - 5.4966 ns
     - 0.0159 ns
   * - longest NULL path to the request, 17 cell arcs
     - 5.3481 ns, of which 2.6 ps are wires
     - 3.0904 ns
     - 0.0267 ns
   * - logic area
     - 1550.448 um2
     -
     - 0.114 um2
   * - core
     - 3206.390 um2
     -
     - 0.050 um2
   * - utilisation
     - 48.35%
     -
     - 0.054%

The figures are those of ``make block-second`` and ``make block-devices`` on this change, before commit. They were
taken on ``build/block`` and ``build/signoff/ncl/report.json`` from a ``make check`` of the tree beneath this change,
after the timing step of ``make block`` had run again with this change's ``timing.tcl`` to write the path reports.
