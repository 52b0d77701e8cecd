Block
=====

The block, ``adder_block``, holds adder4, a bit-serial adder and a set of spare gates side by side. The two adders
share rst and nothing else. adder4 is a 4-bit dual-rail NULL Convention Logic ripple adder built from the central
cells alone, and it was the block in which the library had to place, route and pass sign-off before any other cell
was drawn. The bit-serial adder adds one dual-rail bit at a time and keeps its carry in a ring of three register
stages, one of which starts in DATA. One spare of each gate is placed with its inputs tied. With the taps and fillers
that the flow places, they use every row cell of the library. The structural Verilog
``block/adder_block.v`` is written by ``block/gen_adder4.py --block --top adder_block`` and includes
``block/adder4.v``, which keeps its own module, so adder4's bench and planted faults hold for the block as well.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - a_t[3:0], a_f[3:0], b_t[3:0], b_f[3:0], cin_t, cin_f
     - input
     - dual-rail operands of adder4
   * - s_t[3:0], s_f[3:0], cout_t, cout_f
     - output
     - dual-rail sum and carry of adder4
   * - ki
     - input
     - request from adder4's next stage, high asks for DATA
   * - ko
     - output
     - request from adder4 to its previous stage
   * - serial_a_t, serial_a_f, serial_b_t, serial_b_f
     - input
     - dual-rail operand bits of the serial adder, least significant first
   * - serial_s_t, serial_s_f
     - output
     - dual-rail sum bit of the serial adder
   * - serial_ki
     - input
     - request from the serial adder's receiver, high asks for DATA
   * - serial_ko
     - output
     - request from the serial adder to its sender
   * - rst
     - input
     - resets every register of both adders, to NULL except for the serial adder's carry, which starts at DATA0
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
(second review, case 2). Each completion tree is a TH12 for each dual-rail bit and then a tree of TH44 gates, with a
TH33 or TH22 where a level holds three or two signals. The nine bits of the input register reduce as 4, 4 and 1 into
a TH33, which ko_inverter_0 (ncl_inv_1) inverts into ko. The five bits of the output register reduce as 4 and 1, and
their last TH22 is the request itself: request_gate_0 is an ncl_th22_2 whose two inputs are the TH44 and the fifth bit,
each inverted by an ncl_inv_1. A TH22 of two inverted signals is the inverse of the TH22 of the signals, so the request
is the inverted completion as before, and it drives the 18 B pins of the input register from a drive-2 output. ki
reaches the 10 B pins of the output register through ki_buffer_0, an ncl_buf_2. The table gives the counts beside
those of the first adder4, whose trees were of TH22 gates and whose requests came from ncl_inv_1 and from the ki port
itself.

.. list-table::
   :header-rows: 1

   * - cell
     - count
     - first adder4
   * - ncl_th12_1
     - 58
     - 58
   * - ncl_th22_1
     - 28
     - 40
   * - ncl_th22_2
     - 1
     - 0
   * - ncl_th33_1
     - 1
     - 0
   * - ncl_th44_1
     - 3
     - 0
   * - ncl_th22n_1
     - 28
     - 28
   * - ncl_inv_1
     - 3
     - 2
   * - ncl_buf_2
     - 1
     - 0
   * - ncl_tap_1, as tap and filler while adder4 was the block
     - 1069
     - 1036

OpenSTA's slew at the far register of each request net, with ki driven by an ncl_inv_1 as the next stage's ko
inverter drives it, is given below. The figures are the largest slew at the B pins of the register, typical corner and
placement parasitics, printed by ``timing.tcl``.

.. list-table::
   :header-rows: 1

   * - net
     - driver
     - slew
     - with ncl_inv_1
   * - input_request, 18 input-register B pins
     - ncl_th22_2
     - 0.249 ns
     - 0.448 ns
   * - ki, 10 output-register B pins
     - ncl_buf_2
     - 0.164 ns
     - 0.327 ns

Bit-serial adder
----------------

The module ``serial_adder`` adds two numbers one dual-rail bit at a time, least significant bit first. The carry of
each bit is kept for the next one in a ring of register stages and never leaves the module, so words sent one after
another form a single long addition, and only rst clears the carry.

The sum uses adder4's XOR twice, sum = (a XOR b) XOR carry. The next carry is the majority of a, b and the carry, one
ncl_th23_1 on each rail: carry_next_t = TH23(a_t, b_t, carry_t) and carry_next_f = TH23(a_f, b_f, carry_f). When a
equals b the majority sets a carry rail before the carry arrives, but the sum needs all three inputs, so the stage
does not complete without the carry.

Each rail of every register is a TH22 with a reset, whose B input is the register's request.

.. list-table::
   :header-rows: 1

   * - register
     - cells
     - takes
     - request
     - after reset
   * - operand_register
     - 4 ncl_th22n_1
     - serial_a, serial_b
     - operand_request
     - NULL
   * - carry_in_register
     - 2 ncl_th22n_1
     - carry_reset
     - operand_request
     - NULL
   * - sum_register
     - 2 ncl_th22n_1
     - sum
     - serial_ki
     - NULL
   * - carry_out_register
     - 2 ncl_th22n_1
     - carry_next
     - carry_out_request
     - NULL
   * - carry_reset_register
     - ncl_th22n_1 on the true rail, ncl_th22d_1 on the false rail
     - carry_out
     - carry_reset_request
     - DATA0

The ring is carry_in_register, the logic, carry_out_register and carry_reset_register. carry_in_register and the
operand register form one stage, since one request gates both. Each request is the inverted completion of the
registers that the gated register feeds, made by an ncl_inv_1 after a TH12 for each dual-rail bit and, for two bits,
a TH22.

.. list-table::
   :header-rows: 1

   * - request
     - inverted completion of
     - drives
   * - serial_ko
     - operand_register
     - the sender
   * - operand_request
     - sum_register and carry_out_register
     - operand_register and carry_in_register, 6 B pins
   * - carry_out_request
     - carry_reset_register
     - carry_out_register
   * - carry_reset_request
     - carry_in_register
     - carry_reset_register

A stage takes a wavefront from the stage before it only while the stage after it holds the opposite wavefront ("NULL
Convention Logic from first principles", section "The NCL Pipeline"). In a ring of two stages the stage after is
also the stage before, so a stage can never hold DATA while its neighbour holds NULL and is asked to take it. The
neighbour is asked for DATA only once the stage has returned to NULL, and the DATA is gone by then. A ring therefore
needs at least three stages, one for the carry's DATA, one for the NULL that separates it from the next carry, and
one free to move.

At reset carry_reset_register holds DATA0 (a carry of 0) and every other register NULL. The DATA0 stage is the one
before carry_in_register, which feeds the logic, so that during reset every gate of the logic sees
NULL on all its inputs and starts at NULL. The TH23 and XOR gates have no reset, and beside a DATA carry and NULL
operands they would keep whatever state they powered up in. When rst falls, operand_request is high and
carry_in_register takes the DATA0 at once. carry_reset_register is then asked for NULL and returns to it, which
asks carry_out_register for the first bit's carry.

For each bit, the sum and the next carry complete once both operand bits have arrived and serial_ki asks for DATA.
operand_request then falls, the operand register and carry_in_register return to NULL as the operands do, and the
logic follows. carry_reset_register takes the next carry as soon as carry_in_register is NULL, carry_out_register
returns to NULL, and once the receiver has taken NULL from the sum register operand_request rises and
carry_in_register takes the next carry beside the next operands.

Spare cells
-----------

The top holds one spare of each gate: ncl_th12_1, ncl_th22_1, ncl_th22_2, ncl_th22n_1, ncl_th22d_1, ncl_th23_1,
ncl_th33_1, ncl_th44_1, ncl_inv_1 and ncl_buf_2 (spare_th12_1_0 and so on). Every input, RST included, is on the LO
output of one ncl_tie_1 (spare_tie_0), so each spare threshold gate rests at NULL, and a later change can use a spare by
reconnecting its pins in metal. The outputs of the spares and the HI output of the tie cell are left open. The
synthesis script runs ``opt_clean -purge``, which removes every cell that drives no port, so the generator marks the
spares and the tie cell ``(* keep *)``.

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
     - 20 rows of 140 ncl_site sites, with margins of two rows and 14 sites so that the cells' tracks stay on the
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
     - ncl_fill_1 in every gap, so no gap of one to three sites splits the nwell (design review R9), then the
       database, DEF, netlists and the block's abstract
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
     - TH44 and TH33 trees, ncl_inv_1 request
     - first adder4
   * - logic cells
     - 123, 1497.7 um2
     - 121, 1472.1 um2
     - 128, 1550.5 um2
   * - core used by logic cells (56.64 by 56.61 um, 3206.4 um2)
     - 46.7%
     - 45.9%
     - 48.4%
   * - longest DATA path to the request, tt_025C_1v80
     - 3.180 ns
     - 3.088 ns
     - 3.171 ns
   * - longest NULL path to the request, tt_025C_1v80
     - 5.082 ns
     - 5.307 ns
     - 5.347 ns
   * - DATA and NULL paths together
     - 8.262 ns
     - 8.395 ns
     - 8.518 ns

The DATA path runs from an input through the carry chain to s3 and the output completion. The TH44 gate replaces two
levels of TH22 gates in each tree. The drive-2 request gate adds an inverter before the last TH22 in place of the one
after it. Against the middle column, the DATA path is 92 ps longer and the NULL path 225 ps shorter. The present figures are those of ``make block`` on the tree that adds ncl_th22_2 and ncl_buf_2,
the middle column those of the tree that added ncl_th44_1 and ncl_th33_1 (commit 54e281a), and the first adder4's
those of commit 0ac8566, each from ``build/block/timing.log``.

In the block's top Yosys puts the instance name in front of adder4's names (adder.input_register_0), and
``timing.tcl`` matches them with a leading ``*``. It times adder4's paths alone, and the serial adder's loops are not
timed. The table gives the block's figures on a core of 20 rows of 140 sites, beside adder4 alone on its core of 17
rows of 118 sites (the first column of the table above). The flow places ncl_tap_1 at the tap distance of 14 um and
fills every other gap with ncl_fill_1.

.. list-table::
   :header-rows: 1

   * - figure
     - adder_block
     - adder4 alone
   * - logic cells
     - 172, 2156.3 um2
     - 123, 1497.7 um2
   * - taps and fills
     - 44 ncl_tap_1 and 1407 ncl_fill_1
     - 1069 ncl_tap_1, as tap and filler
   * - core used by logic cells
     - 48.2% of 67.2 by 66.6 um (4475.5 um2)
     - 46.7% of 3206.4 um2
   * - longest DATA path to adder4's request, tt_025C_1v80
     - 3.166 ns
     - 3.180 ns
   * - longest NULL path to adder4's request, tt_025C_1v80
     - 5.092 ns
     - 5.082 ns
   * - slew at the far register of input_request and of ki
     - 0.246 ns and 0.138 ns
     - 0.249 ns and 0.164 ns

The block's figures are those of ``make block`` on the tree that merges the tie and fill cells with the bit-serial
adder and its spares, before commit, and ``make block-second`` agreed with them.

Sign-off and the bench
----------------------

``[routed]`` in ``signoff/ncl.toml`` names the block's database and GDS, and ``signoff run signoff/ncl.toml`` runs
drc (Magic and KLayout) and lvs on it. At commit 0ac8566 both passed on adder4, lvs with 1,224 devices matched. The
check also asks that the block use every row cell. ncl_th22d_1 and ncl_th23_1 are used in the serial adder's carry,
and ncl_tie_1 ties the spares. On the block of the table above, ``signoff run signoff/ncl.toml`` passed drc with
Magic and KLayout, lvs with 1,668 devices matched, and the use of each of the thirteen row cells.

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

On a netlist of the block's top, ``block/icarus.py`` runs adder4's bench with the serial adder at rest, and then
``block/tb/serial_adder_tb.v`` with adder4 at rest. The serial bench sends every pair of 4-bit operands once, in an
order drawn from a fixed seed, as 256 words of four bits, least significant bit first and one word after another,
each bit a DATA wavefront followed by NULL. The carry runs on from one word into the next, and the bench's own sum
follows it. Of the two operand bits of a wavefront, the one drawn to come last arrives 20 ns after the other. The
sink stalls serial_ki as adder4's sink stalls ki. The bench fails on a pair at 11, a sum that completes before both
operand bits of its wavefront have arrived, a sum bit other than that of a + b + carry, a serial_ko that falls or rises
before its wavefront's inputs have arrived, or rises before the sum of its bit was taken, and a wait longer than
2,000 ns.

.. list-table::
   :header-rows: 1

   * - figure
     - serial adder
   * - words with every sum bit right
     - 256 of 256, 1,024 bits
   * - stalls
     - serial_ki held low 23 times while DATA waited and high 31 times while NULL waited
   * - slowest completion
     - 1.790 ns, against the gap before each last input
   * - errors
     - none

The figures are those of ``make icarus`` on ``build/block/6_final.v`` of the block of the table above, before
commit. The planted fault ``tests/faults/serial_carry_null.patch`` resets carry_reset_register to
NULL on both rails, so the ring starts with no carry. On the first bit (a 11, b 15, whose bit 0 is 1 in both) the
majority passes its carry round the ring into the bit's own sum, which gives 1 against 0, and the bench stops there.
A first bit with a unlike b would wait for the carry until the bench's time limit.

Cell count
----------

``make cell-count`` counts each cell of the Makefile's CELLS in ``build/block/1_synth.v`` and in
``build/block/6_final.def``, after the tests of ``tests/test_cell_count.py``. It fails when a cell is missing from
either file, taps and fills being counted in the DEF alone because the flow places them, when a cell's count in the
DEF differs from the netlist's, and on an instance of a cell outside the library. A missing or empty file, a statement
or component that cannot be read, and a COMPONENTS count unlike its list fail as well. On the block of the table
above it counted these cells, each the same in both files.

.. list-table::
   :header-rows: 1

   * - cell
     - count
   * - ncl_th12_1
     - 73
   * - ncl_th22_1
     - 35
   * - ncl_th22_2
     - 2
   * - ncl_th22n_1
     - 40
   * - ncl_th22d_1
     - 2
   * - ncl_th23_1
     - 3
   * - ncl_th33_1
     - 2
   * - ncl_th44_1
     - 4
   * - ncl_inv_1
     - 8
   * - ncl_buf_2
     - 2
   * - ncl_tie_1
     - 1
   * - ncl_tap_1, in the DEF
     - 44
   * - ncl_fill_1, in the DEF
     - 1407

The 1-bit slice
---------------

The slice is bit 0 of adder4 with its own input and output registers, their completion and the Ki/Ko handshake. It
is written by the same generator from the same code (``block/gen_adder4.py --bits 1 --top slice``), so its logic is
adder4's at a width of one and not a second design, and ``make adder4-netlist`` fails when ``block/slice.v`` or
``block/slice.spice`` differs from what the generator writes. Its ports are those of adder4 with scalar operands.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - a_t, a_f, b_t, b_f, cin_t, cin_f
     - input
     - dual-rail operand bits and carry in
   * - s_t, s_f, cout_t, cout_f
     - output
     - dual-rail sum and carry out
   * - ki, ko, rst
     - input, output, input
     - as in adder4
   * - VPWR, VGND
     - supply
     - pins on the met4 straps

It differs from adder4 in size alone. The input register holds three dual-rail bits, so its completion tree is one
TH33 gate, and the output register holds two, whose inverted bits make the request in one ncl_th22_2. It has 39 logic
cells (10 ncl_th22n_1, 7 ncl_th22_1, 1 ncl_th22_2, 1 ncl_th33_1, 16 ncl_th12_1, 3 ncl_inv_1, 1 ncl_buf_2).

``make slice`` runs the flow of adder4 with ``DESIGN=slice`` on a core of 9 rows of 62 sites and the same margins,
taps and supply grid, and streams ``build/slice/6_final.gds`` the same way. The final step also writes the slice's
abstract ``build/slice/slice.lef`` with OpenROAD's ``write_abstract_lef``. KLayout's DEF reader puts the block's pins
on the pin purpose (datatype 16) alone, and Magic then does not join a pin's label to the wire that ends in it, so
``def2gds.py`` draws every pin shape on the drawing purpose (datatype 20) as well. adder4's GDS gets the same shapes.

The slice is a ``[[cell]]`` of ``signoff/ncl.toml`` with ``row = false``. Its schematic ``block/slice.spice`` lists
the library cells' instances with the wells on the supplies, and lvs holds the routed layout to it. Its model
``block/slice_model.v`` includes the cells' models and ``block/slice.v``, because signoff's logic check compiles one
file. ``signoff extract`` writes ``build/extracted/slice.spice``, a flat netlist of the 379 transistors with the
schematic's net names (the inner node of a cell becomes, for example, ``xoutput_register_0_qb``) and 1,585 capacitors,
to ground and between nets, from Magic's extraction. It has no wire resistance, because the cell is extracted with
signoff's default ``parasitics = "c"``. These counts were read from the netlist of ``make slice`` and
``signoff extract signoff/ncl.toml slice`` at this change.

The slice's wavefront bench
---------------------------

``benches/slice.sp`` runs the extracted slice through four wavefronts, DATA, NULL, DATA and NULL, in one ngspice
process at each of tt_025C_1v80 and ss_100C_1v60. Logic built from XSPICE digital gates, flip-flops and delays in the
deck plays the stages on either side and closes the handshake, so every input change answers ko and every ki change
answers the outputs. rst is held high until 2 ns.

The source sends cin, a and b in that order, 1, 6 and 11 ns after ko asks for a wavefront. The first DATA wavefront
carries a = 1, b = 0 and cin = 0, which sets s_t and cout_f, and the second a = 0, b = 1 and cin = 1, which sets s_f
and cout_t, so all six input rails and all four output rails switch. The 5 ns between inputs is longer than either
cycle time at ss_100C_1v60, so an output set that did not wait for b would complete before b arrives. Each edge is a
straight ramp of 0.633 ns from 0 to 100%. Its 20 to 80% time of 0.380 ns is that of ncl_th22n_1 Q rising, the slowest
output transition of ``lib/ncl_ss_100C_1v60.lib`` at its load point of 6.979 fF, which is near the load of a stage's
output register. Both corners use the same ramp. Each output carries 5 fF, a TH22N data pin and its wire, and ko
carries 15 fF, four TH22N request pins and their wire.

The sink drops ki 1 ns after the outputs complete DATA and raises it 1 ns after every output rail is NULL. After the
second DATA wavefront, ki keeps asking for DATA until 20.5 us after ko asks for the next one. The input register takes
the NULL wavefront meanwhile, and the output register's data inputs (s0_t, s0_f, c1_t and c1_f) return to NULL, so
the output register holds DATA with A low and B high. Its hold network alone keeps qb driven in that state.

The environment is not a Verilog module in ``d_cosim``, because Icarus cannot step back when ngspice rejects a time
point. With a maximum step of 0.2 ns or more, ngspice 45 printed "time reversal in Icarus Shim VPI" errors, which
would void the run in signoff, and with a step of 50 ps a run on the schematic took 12 minutes to reach 12.5 us of
the 21 us. XSPICE's own logic steps back with the analog solution, so the deck lets the step grow to 5 ns and holds
reltol at 1e-4. Over the first 80 ns of the extracted slice at tt_025C_1v80, every delay so taken was within 3 ps of a
run with a 2 ps step. ``signoff sim`` of both corners on the extracted slice took 32 s, one process for each corner.

The deck writes ``slice.waves`` with every port, the input register's rails (a_t_held and the others), the output
register's data inputs and the inner node qb of each output register's TH22N. signoff maps these schematic names onto
the extracted netlist's, so ko is judged against the input register itself.

Judge
~~~~~

``benches/slice_judge.py`` runs as the bench's post script. It reads ``slice.waves`` from ``$SIGNOFF_DIR`` and vdd
from ``SIGNOFF_VDD``, and a rail is high above half vdd. A wavefront starts at the first input rail that leaves the
previous state and arrives at the time point at which the inputs are complete (DATA) or all NULL. The outputs of each
wavefront are searched from the completion of the one before. A wavefront passes when all of the following hold.

* The outputs complete it, a DATA wavefront with the rails of a + b + cin, at a later time point than its last input
  and while ki asks for it.
* Between one completion and the next, each output rail that the wavefront moves crosses half vdd once and no other
  output rail crosses it.
* ko falls at a later time point than the one at which the three input-register rails of a DATA wavefront are all set,
  and rises at a later one than the one at which all six are NULL.
* No pair of a, b, cin, s, cout or the input register's rails is 11 at any time point of the wavefront's span, which
  runs from its start to the next wavefront's start.

No wavefront counts when the two DATA wavefronts leave an input or output rail unexercised. A missing or empty file, a
missing column, a line that is not numbers or has the wrong count, and time that goes back stop the judge with the
file, the line and the problem, and no figure is printed.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - wavefronts
     - wavefronts that pass, of the four sent
   * - data_cycle_ns
     - the greater over the two DATA wavefronts of the time from the later of the last input's crossing of half vdd and
       ki's last rise to the crossing of the output rail that completes the set
   * - null_cycle_ns
     - the same over the two NULL wavefronts, from the later of the last input's fall and ki's last fall, which for the
       second is ki's fall at the end of the hold
   * - ko_period_ns
     - the greater of the time between ko's two falls and the time between its two rises
   * - margin_mv
     - the least distance from half vdd of every port rail and input-register rail at every time point more than 1 ns
       from the rail's own crossings
   * - drift_mv
     - the greatest change of any of the four qb nodes over 20 us of the hold, from 0.2 us after the output register's
       data inputs are all NULL, against each node's value at that start

22 ns of the ko period are the source's own, 11 ns from ko to the last input in each half. In the first runs of the
bench the least margin was that of b_t_held, which dipped by 95 mV at tt_025C_1v80 while the other inputs returned to
NULL and the input register held it with B low.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - wavefronts
     - 4
     - 4
   * - data_cycle_ns
     - 1.672
     - 2.589
   * - null_cycle_ns
     - 2.135
     - 3.168
   * - ko_period_ns
     - 25.22
     - 26.54
   * - margin_mv
     - 832.3
     - 742.4
   * - drift_mv
     - 0.005
     - 0.003

The figures are those of ``signoff run signoff/ncl.toml`` in ``.ci/run`` on a clean clone of commit e109500, whose
slice has the TH33 input completion, the drive-2 request of the sections above and ncl_fill_1 as its filler. The first runs of the bench, on
the slice before those changes, gave a DATA cycle of 1.606 ns at tt_025C_1v80 and 2.497 ns at ss_100C_1v60. With
``--schematic`` the DATA cycle was 0.783 ns at tt_025C_1v80 and 1.212 ns at ss_100C_1v60, half the extracted ones,
because the schematic has no wire.

``make slice-bench`` runs the judge's tests (``tests/test_slice_judge.py``), on waveforms written from the event list
``tests/cases/slice/correct.events`` and its variants, and the tests of the hand sum below.

Hand sum
~~~~~~~~

``scripts/slice_hand.py`` adds the rising arcs of ``lib/ncl_tt_025C_1v80.lib`` along the path of b_t, the last input
of the second DATA wavefront, to s_f. The path runs through the input register's TH22N from A, TH12 x0_tt from B,
TH22 x0_t, TH12 s0_tf, TH22 s0_f and the output register's TH22N, each from A. Each net's load is the Liberty
capacitance of the pins on it plus 6 fF of wire, near the mean of 6.4 fF that Magic extracted for the six nets of the
path, and s_f carries the bench's 5 fF as well. The first arc sees the bench's 0.380 ns edge, and each later arc the
transition of the one before. The tables are read bilinearly within their points and linearly beyond them.

.. list-table::
   :header-rows: 1

   * - stage
     - arc
     - load (fF)
     - delay (ns)
   * - input_register_2
     - ncl_th22n_1 A to Q
     - 14.28
     - 0.534
   * - x0_tt_0
     - ncl_th12_1 B to Q
     - 9.15
     - 0.198
   * - x0_t_0
     - ncl_th22_1 A to Q
     - 12.83
     - 0.203
   * - s0_tf_0
     - ncl_th12_1 A to Q
     - 9.15
     - 0.140
   * - s0_f_0
     - ncl_th22_1 A to Q
     - 9.13
     - 0.184
   * - output_register_1
     - ncl_th22n_1 A to Q
     - 12.64
     - 0.434

The sum is 1.693 ns beside a data_cycle_ns of 1.671 ns at tt_025C_1v80, a ratio of 0.99. The script fails when the
ratio lies outside 0.71 to 1.4, so a figure of twice or half the true one fails. ``make slice-hand`` runs it on the
judge's output of the last ``signoff run`` (``build/signoff/ncl/spec/slice/tt_025C_1v80/post.log``), and
``tests/test_slice_hand.py`` shows that a doubled figure fails. The sum above is that of ``make slice-hand`` in the
run of the table above.

Planted faults
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - patch
     - change
     - bench on the schematic
   * - ``tests/faults/slice_sum_swapped.patch``
     - the output registers of s_t and s_f take each other's data input, in ``block/slice.v`` and
       ``block/slice.spice``
     - wavefronts 2 at both corners, as both DATA wavefronts complete on the wrong sum rail
   * - ``tests/faults/slice_th22n_hold_removed.patch``
     - ncl_th22n_1 without its six hold devices, RST's devices kept
     - drift_mv 159.9 at tt_025C_1v80 and 796.3 at ss_100C_1v60. At ss_100C_1v60 the outputs also drift to NULL
       at 19.4 us while ki asks for DATA, so wavefronts is 3 and margin_mv 0.3

The results are those of ``signoff sim --schematic`` of the bench on a copy of the tree with each patch applied, at
this change before commit.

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
