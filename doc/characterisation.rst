Characterisation
================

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
pin, such as ncl_tap_1, gets no block and its file is not rewritten. A model whose module is not a cell of the
Liberty file, a Liberty pin that is not a port of the module, and a table whose values do not match its indices are
errors that name the file and line. Every file is checked before any is written, and each is written whole to a
temporary file that is then renamed, so a run that fails on its inputs leaves every model as it was.

The rule is tested by ``cargo test --release --offline -p characteriser`` (``characteriser/tests/specify.rs``)
against Liberty files and models hand-written for the test in ``tests/cases/specify``. Their values encode the row
and column of each entry, and their grids place a wrong pick, an interpolated value or a swapped index on a
different number. The same tests compile a generated model with ``iverilog -gspecify`` and check in ``vvp`` that
each output edge follows its input by the generated delay.
