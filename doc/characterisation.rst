Characterisation
================

The characteriser is the workspace's second crate (``characteriser``, command ``characterise``). It reads the
logic of each cell from ``cells/library.toml`` and its netlist from ``build/extracted/NAME.spice``, which
``signoff extract signoff/ncl.toml`` writes and signoff's arcs check simulates again. The cells are those that the
Makefile's ``CELLS`` names, each given with ``--cell``, in the order of ``cells/library.toml``, and a name that the
file lacks is an error. The corners are read from the ``[[corner]]`` tables of ``signoff/ncl.limits.toml``, and a
corner named on the command line that the file lacks is an error. One Liberty file is written for each corner,
``lib/ncl_CORNER.lib``, after every cell of every corner has been simulated, so a failed run leaves the previous
files as they were.

.. code-block:: sh

   make characterise      # build/lib/ncl_*.lib at the committed index grids, WORKERS=N sets the pool
   make liberty           # searches the grids afresh and renews lib/ and the specify blocks of cells/*.v

Each cell and corner is one ngspice process, followed by a second one for the arcs that are run again at a finer
step (Sweep points). Each deck includes the kit's models from ``libs.tech/combined`` once, in the order that
signoff's own decks use, and its ``.control`` block steps through every sweep point with ``alterparam`` and
``reset``. The cells and corners run in a pool of a given count of workers, each with its own folder under
``build/characterise`` and one ngspice thread, longest deck first.

Models
------

The models are those of ``libs.tech/combined``, as ``model_includes`` in ``characteriser/src/corner.rs`` lists
them, and every figure of the Liberty files is of that model set. The datasheets take the folder's name from the
same function. The kit has a second model set, the section of the corner's process in
``libs.tech/ngspice/sky130.lib.spice``, which gives other leakage. In the three states of ncl_th22n_1 with RST and Q
low at tt_025C_1v80, the extracted netlist draws 0.21 to 0.22 nW from VPWR and VPB on the combined models, as the
Liberty file gives, and 0.66 to 0.67 nW on the ngspice models, about 3.1 times as much. These operating points were
set up as the characteriser's leakage points and run once on ``build/extracted/ncl_th22n_1.spice`` from
``make check`` in the working tree of commit 676246e. They are not part of the build. The kit comparison study runs
its kit cell on both model sets (Kit comparison study, section Checks).

Arcs
----

The arcs follow from the logic. A combinational cell gives ``function``, a cell that holds state gives ``next`` in
terms of its inputs and the held value ``IQ``. A stable state is an input vector with an output value that it keeps.
An arc is one input edge from a stable state that moves the output. The arcs of one input that share the values of
the other inputs form one Liberty timing group with those values as its ``when``, and each table entry is that of
the slowest arc of the group at that grid point. The slowest arc's transition and energy go with its delay.

.. list-table::
   :header-rows: 1

   * - cell
     - timing groups
     - arcs
   * - ncl_inv_1
     - A
     - 2
   * - ncl_th12_1
     - A when !B, B when !A
     - 4
   * - ncl_th22_1
     - A when B (rise), A when !B (fall), the same for B
     - 4
   * - ncl_th22n_1
     - A and B as in ncl_th22_1 with !RST, RST when A&B (rise and fall), A&!B and !A&B (fall)
     - 8
   * - ncl_th22d_1
     - A and B as in ncl_th22_1 with !RST, RST when !A&!B (rise and fall), A&!B and !A&B (rise)
     - 8

A cell that holds state is written with a ``statetable`` over its inputs and the internal node ``IQ``, and its
output pin has ``function`` and ``internal_node`` ``IQ``.

Sweep points
------------

Every sweep point is one transient. At time 0 the inputs take a vector that sets the held value whatever it was,
the one nearest the arc's starting state, and the operating point starts from a nodeset of the output at that
value. At 0.2 ns the inputs move in 20 ps to the starting state, and at 0.5 ns the arc's input ramps from rail to
rail in its slew divided by 0.6, so that the 20 to 80% time is the table's index. The transient ends 1.5 ns plus
100 ns for each pF of load after the ramp. The output must lie within 10% of vdd of its held rail when the ramp
starts and of its new rail at the end, or the run fails with the cell, corner, edge, slew and load. A measure that
finds no crossing fails the run in the same way, as does any ngspice error line.

.. list-table::
   :header-rows: 1

   * - figure
     - measured as
   * - delay
     - input at 50% to output at 50% of vdd
   * - transition
     - output from 20% to 80% (rising) or 80% to 20% (falling)
   * - internal energy
     - charge from VPWR and VPB over the transient times vdd, less the load's C vdd squared on a rising output and
       less the leakage of the end state over the same time
   * - pin capacitance
     - charge through the input's source over the transient divided by vdd, at the point of the candidate grid
       nearest 0.04 ns and 0.005 pF, the greatest over the pin's arcs for each edge
   * - leakage
     - power from VPWR and VPB at the operating point of each stable state, with a nodeset of the held output;
       ``cell_leakage_power`` is their mean

The transient uses Gear integration with ``trtol=1`` and a largest step of one 300th of its length, so steps are
short on edges and long where nothing moves. The measures interpolate between steps, and under a slow input ramp
at a small load the output edge can be only a few of these steps long. Every arc whose output transition is shorter
than 20 largest steps is therefore run again in the second process, with its largest step at a 20th of the
transition of the first run, and its figures replace those of the first run.

``make fine-step`` simulates the 17 entries of ``tests/cases/fine_step/library.toml`` again with the same stimulus
and measures at a fixed largest step of 0.25 ps, and fails where a committed Liberty entry lies outside the greater
of 5% and 2 ps of that figure. The entries cover every logic cell, both corners, delays and transitions of both
output edges, and the least and greatest slews and loads. In ``make fine-step`` of the CI run of commit da75b94 no
entry was outside. The largest errors were 0.04% of a delay (0.40 ps, ncl_buf_2 falling
at 0.364 pF at ss_100C_1v60) and 0.28% of a transition (0.10 ps, the first entry).

Index grids
-----------

Input transitions run from 0.01 ns to 1.5 ns. Loads run from 0.5 fF to 0.28 pF for each um of nfet width that
drives the output, where the output transition nears 1.5 ns. That is 0.182 pF for the 0.65 um output nfet of every
drive-1 cell but ncl_th22n_1, and 0.364 pF for the 1.3 um of ncl_th22_2 and ncl_buf_2. ncl_th22n_1 counts its reset
nfet as well, so its loads run to 0.364 pF, where Q rises in 9.25 ns at tt_025C_1v80 and 12.4 ns at ss_100C_1v60
through its two series pfets. Each index has six base points in a geometric series, and five candidate points
between them are simulated as well. A candidate is kept where a straight line between its neighbours misses its
value by more than 2% and more than 1 ps in any delay or transition table of the cell, first along the slews at the
base loads, then along the loads at the kept slews. The tables of one cell share one grid, with the template named after the cell.

The search runs in ``make liberty`` alone, which renews the committed grids together with the Liberty files.
``make characterise``, the step of ``make check``, passes ``--grids lib`` and sweeps each cell and corner at exactly
the index values of its tables in ``lib/ncl_CORNER.lib``, with no candidate points and no search. Every delay,
transition and power table of the cell must carry its own ``index_1`` and ``index_2``, because the templates hold
placeholder indices, and all of them must agree. Where the committed grid lacks the candidate grid's point nearest
0.04 ns and 0.005 pF, that point is swept as well, so that pin capacitance is measured where the search measures it.
It is not written into the tables. A cell that the committed file lacks fails with the cell and the file, so a new
cell gets its first grid from ``make liberty``. A missing or garbled index, tables on two grids and an index that
does not rise through positive values fail with the file and line. signoff's ``rebuilt`` check then compares
``build/lib`` with the committed files.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - search (``make liberty``)
     - committed grids (``make characterise``)
   * - ngspice processes started
     - 42, one for each of the eleven logic cells and ncl_tie_1 at each corner, and a second for each logic cell
       and corner
     - 42
   * - sweep points at tt_025C_1v80
     - 6,751 (ncl_inv_1 244, ncl_th12_1 488, ncl_th22_1 490, ncl_th22_2 490, ncl_th22n_1 978, ncl_th22d_1 978,
       ncl_th23_1 1,100, ncl_th33_1 740, ncl_th44_1 998, ncl_buf_2 244, ncl_tie_1 1), 6,386 of them run again
     - 3,435 (222, 260, 202, 234, 738, 466, 452, 308, 422, 130, 1), 3,118 run again
   * - sweep points at ss_100C_1v60
     - 6,751, as at tt_025C_1v80, 5,214 run again
     - 3,071 (182, 200, 202, 202, 738, 402, 398, 272, 374, 100, 1), 2,318 run again
   * - time, twelve cells at two corners on two workers
     - 1,786 s, the processes taking 3,550 s together
     - 865 s, the processes taking 1,725 s together

Both columns are runs of the characteriser of commit da75b94 with ``--workers 2`` pinned to two cores
of the development machine while other jobs shared it, on the extracted netlists of ``make extract``. The times are
printed by the command itself. The committed-grid run wrote Liberty files identical byte for byte to the committed
``lib/ncl_*.lib``. The search kept other bend points than the committed grids, which were not renewed with it. The
committed grids hold 7 to 11 slews and 6 to 10 loads a cell, against the 11 by 11 candidate points that the search
sweeps for every arc. The tap and the fill have no logic, so each is written with its area and supply pins only and
is marked ``dont_use``.

A cell of constant outputs is described in ``cells/library.toml`` by a ``constant`` table of its outputs and their
values (``HI = "1"`` and ``LO = "0"`` for ncl_tie_1), with no inputs. Its deck holds one operating point with a
nodeset of every output at its value, and every output must lie within 10% of vdd of its rail there. The Liberty file
gives each output pin its function and no timing, and the cell its leakage in that one state as
``cell_leakage_power`` with no ``leakage_power`` group. A leakage under 1e-15 W in any state is written as 0. The
supply current of an operating point in which no device has a voltage across it, as in the tie cell, is rounding
residue of about 1e-17 A with either sign, while the least leakage of any state of the other cells in the committed
``lib/ncl_tt_025C_1v80.lib`` of commit 65ce15e is 0.003445 nW.

The TH22 A to Q delay is set beside a hand estimate by ``make hand`` (``scripts/th22_hand.py``). Each of the two
stages is 0.69 R C. R is 3/4 vdd over the saturation current of the pulling device from an ngspice operating point
of the device alone, with the two devices of a stack added, and C is the node's wiring from the extracted netlist
plus the gates that it drives, taken from the Liberty capacitance of ncl_inv_1 (the same output inverter). The
slope of each stage's input enters through the Horowitz form, the square root of the step delay squared plus half
the input ramp squared, with the first stage's output taken as a ramp whose 10 to 90% time is 2.2 R C. The table
entry is the one nearest 0.04 ns and 0.005 pF.

.. list-table::
   :header-rows: 1

   * - edge
     - first stage
     - second stage
     - estimate (ps)
     - table (ps)
     - table over estimate
   * - rise (B high)
     - two 0.42 um nfets, 14.6 kohm, 5.07 fF
     - 1.3 um pfet, 5.6 kohm, 8.37 fF
     - 163
     - 151
     - 0.93
   * - fall (B low)
     - two 0.42 um pfets, 35.6 kohm, 5.07 fF
     - 0.65 um nfet, 4.6 kohm, 8.37 fF
     - 376
     - 330
     - 0.88

The figures are those of ``make hand`` in the CI run of commit da75b94, at 0.02724 ns and 0.005289 pF. The fall is
the slower edge because the set network lifts the inner node through two 0.42 um pfets in series.

Tests
-----

``cargo test --release --locked -p characteriser`` runs ``characteriser/tests/characterise.rs`` on the inputs in
``tests/cases/characterise`` and ``characteriser/tests/grid.rs`` on those in ``tests/cases/grid``. A sweep point whose output never crosses 50%, an unparsed measure line, an ngspice
error line, a log that stops early, an output 0.19 V off its rail before the arc (0.17 V passes), a missing or
incomplete extracted netlist, a device model that the kit lacks, an unknown or garbled corner file and an inconsistent
cell description each fail with the file and the point. The slowest arc is picked with unequal delays given in three
orders, and a bend candidate 2.1% off its straight line is kept while one 1.9% off is not. The grid of a committed
Liberty file is read from every table of a cell, and a garbled, missing or empty index, a table on a second grid, an
index that falls or starts at zero, values that do not fit the index, a table indexed by load first, a cell missing
from the file, a cell with no table, a missing file and a file of another corner each fail. A read grid is swept at
exactly its points and the reference point, its tables are written on it with the capacitance of the reference
point, a grid that holds the reference point adds none, and the search still sweeps all 121 candidate points. ``tests/test_th22_hand.py``
checks the hand estimate's table lookup, its capacitances and its failures on missing or garbled inputs.

The same tests run an arc again when its transition is 0.99 times 20 largest steps, with its largest step at a 20th
of it, and not at 1.01 times, and they read the second run's log as the first. ``characteriser/tests/fine_step.rs``
checks the allowance just inside and just outside 2 ps and 5% on either side, the three coarse-step ncl_th12_1
transitions, the entry read at its index point from a Liberty file written for the test, and failures on an entry
off the grid, a missing timing group or table, a missing or garbled entries file and a missing netlist. The
greatest error is picked in either order, and the test inverter is simulated against entries far from its figures,
which fail, and 4% above them, which hold.

Verilog delays
--------------

The Verilog model of each cell (``cells/NAME.v``) carries a specify block with one path delay for every pair of
input and output pins that the Liberty file times. The delays are taken from the typical corner by

.. code-block:: sh

   characterise specify --lib lib/ncl_tt_025C_1v80.lib cells/*.v

The block is placed just before ``endmodule`` and is opened by a comment line that names the command and the Liberty
file as given. A later run replaces that block, so running the command twice gives the same file. A model whose
specify block lacks the comment is refused rather than overwritten.

Each delay is one entry of a ``cell_rise`` or ``cell_fall`` table, read without interpolation. The entry is the grid
point whose input transition and load are nearest the values below, each chosen along its own index by the index
values themselves. A tie goes to the first, lower index value. The template's ``variable_1`` and ``variable_2``
decide which index holds the loads, so a table indexed by load first gives the same entry.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - quantity
     - value
     - Liberty variable
   * - input transition
     - 0.04 ns
     - ``input_net_transition``
   * - load
     - 0.005 pF
     - ``total_output_net_capacitance``

The stateful cells have several timing groups for one pin pair, each with its own ``when`` condition, and a group
may hold only ``cell_rise`` or only ``cell_fall`` (A to Q of ncl_th22_1 rises only while B is 1). The delay of an
edge is the greatest that the pair's groups give at their chosen entries, so the model follows the slowest side
state. Every input of these cells both raises and lowers the output, so a pair for which no group gives one of the
two edges is an error. A comment after each path names the entry used as its input transition in ns and load in pF,
once when the rise and fall entries agree and for each edge when they differ.

A path is written with ``+=>`` for ``positive_unate``, ``-=>`` for ``negative_unate`` and ``=>`` otherwise. The
delays are written in ns, so the Liberty ``time_unit`` must be ``1ns``, its ``capacitive_load_unit`` must be 1 pF
and the model file must set a ``timescale`` directive with a unit of 1ns before its module. A cell with no output
pin, such as ncl_tap_1, gets no block and its file is not rewritten. A cell with outputs and no arcs, such as
ncl_tie_1, gets no block, and a block of an earlier run is taken out. A model whose module is not a cell of the
Liberty file, a Liberty pin that is not a port of the module, and a table whose values do not match its indices are
errors that name the file and line. Every file is checked before any is written, and each is written whole to a
temporary file that is then renamed, so a run that fails on its inputs leaves every model as it was.

The rule is tested by ``cargo test --release --locked -p characteriser`` (``characteriser/tests/specify.rs``)
against Liberty files and models hand-written for the test in ``tests/cases/specify``. Their values encode the row
and column of each entry, and their grids place a wrong pick, an interpolated value or a swapped index on a
different number. The same tests compile a generated model with ``iverilog -gspecify`` and check in ``vvp`` that
each output edge follows its input by the generated delay.
