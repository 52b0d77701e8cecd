Cell netlists
=============

The synthesiser reads one SPICE file for each cell, named on the command line. The file holds exactly one
``.subckt``, whose name is the cell's and whose ports are its pins, and the subcircuit holds the cell's MOSFETs. The
reader follows ngspice's reading of SPICE where it reads a form at all. Every line, parameter or value that it does
not read is refused with the file, the line and the reason, and nothing is written for that cell, so no part of a
netlist is skipped without a word.

Several netlists can be given on one command line. Every file is read before any cell is drawn. A file that is
refused writes nothing, the other cells are still drawn, and the synthesiser exits with status 1. A ``.subckt`` name
that is given in more than one file, compared without case, is refused in each of them with the file and line of
every other ``.subckt`` of that name, and nothing is written for that name from any of them. The same file given
twice is refused the same way. The other cells of the command line are drawn as beside any other bad file.

Lines
-----

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - line
     - read as
   * - ``* text``
     - a comment line
   * - ``$`` at the start of a line or after a blank, and ``;`` anywhere
     - the start of an inline comment
   * - ``+ text``
     - the continuation of the line before, also across comment lines
   * - ``.subckt NAME PORT ...``
     - the cell and its ports
   * - ``.ends``
     - the end of the cell
   * - ``.end``
     - the end of the file
   * - ``.option scale=S`` (also ``.options`` and ``.opt``)
     - the scale of every width and length, given at most once, inside or outside the subcircuit
   * - ``Xname`` or ``Mname``
     - a MOSFET
   * - ``.param``, ``.include``, ``.inc``, ``.lib`` and every other control line
     - refused
   * - a parameter on the ``.subckt`` line, an option other than scale, any line after ``.end``, a continuation with
       no line before it
     - refused

The first line is read like any other, because a cell netlist is an included file and not a deck with a title line.
Quoted and braced text stays in one word, and blanks around ``=`` are allowed (``w = 0.42``).

A netlist is read as UTF-8. Comments are not parsed, so a comment may hold bytes of another encoding, such as é
written in Latin-1 by an older editor (byte 0xE9). The comment is a ``*`` line, or the rest of a line from the start
of an inline comment. A byte that is not UTF-8 anywhere else is refused with its line and column. Note that a ``$``
inside a word starts no comment (``l=0.15$é`` is refused).

Devices
-------

A device line gives the drain, gate, source and body nets, the model and its parameters. The model must be
``sky130_fd_pr__nfet_01v8`` or ``sky130_fd_pr__pfet_01v8``, and the body must be VNB or VPB, as the template ties the
wells. A cell is flat. An X line whose last word before its parameters is not a ``sky130_fd_pr__`` model is read as
ngspice reads it, as an instance of that subcircuit, and is refused with the subcircuit's name
(``X1 A mid VGND VNB VPB VPWR ncl_inv_1``).

Every gate must be on a port or on a drain or source, and every drain and source must be on a port or on a second
terminal in the cell. This holds whatever ``m``, ``mult`` or ``nf`` the device has, because the copies or fingers of
one device joined only to each other still connect to nothing else.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - parameter
     - meaning
   * - ``w``, ``l``
     - width and length, both required
   * - ``nf``
     - fingers, a whole number of at least 1 (1 when not given)
   * - ``m``, ``mult``
     - the multiplier, a whole number of at least 1 (1 when not given). xschem writes both, so where both are given
       they must agree
   * - ``ad``, ``as``, ``pd``, ``ps``, ``nrd``, ``nrs``, ``sa``, ``sb``, ``sd``
     - taken with any value and not used, because the drawn layout and its extraction set them. xschem writes them
       on every device drawn from its symbols for the kit
   * - any other
     - refused

A parameter given twice is refused. A device of ``nf`` fingers is split into ``nf`` equal fingers, and each is folded
again where it is wider than the template's widest finger (``doc/template.rst``, Device widths). So ``w=1.26 nf=3``
gives three pfet fingers of 0.42, where folding alone would give two of 0.63.

Widths and lengths
------------------

A width or length is a number with an optional scale suffix, in either case. The letter m may follow a suffix as the
unit (``420nm``). ngspice ignores any letters after a suffix, but the reader refuses them, so that a slip such as
``0.42uu`` is not read as ``0.42u``. An expression in quotes or braces is not evaluated and is refused.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - suffix
     - factor
     - note
   * - f, p, n, u
     - 1e-15, 1e-12, 1e-9, 1e-6
     -
   * - m
     - 1e-3
     - M is milli, as in every SPICE
   * - k, meg, g
     - 1e3, 1e6, 1e9
     - meg is matched before m

The reader converts each value to nm once, as it reads the device line, by the rule below. ngspice multiplies every
length by the scale, and a netlist without ``.option scale`` is read as this library has always written its cells,
with bare numbers in um.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - netlist
     - bare number (``0.42``)
     - number with a suffix (``420n``)
   * - without ``.option scale``
     - um
     - metres
   * - with ``.option scale=S``
     - times S, in metres
     - times S, in metres

``w=0.42``, ``w=420n`` and ``w=0.42u`` are therefore the same width without a scale, and ``w=650000u`` under
``.option scale=1e-6`` is 0.65 um, as in the kit's own cell netlists. Those netlists have no scale line, because the
kit's ``all.spice`` sets it, so they are read here only with ``.option scale=1e-6`` added. Note that a simulation
that loads ``all.spice`` applies its scale to a suffixed width as well.

A value that is not a whole number of nm is off the drawing grid. The template's checks follow on the converted
value: the least width, the 0.005 um grid, the gate length of 0.15 um and the folding. Their messages give the value
as written with its width in um beside it (``w=419n (0.419 um) is below the template's least width of 0.42 um``).

Names and case
--------------

Keywords, parameter names, model names, device names and net names compare without case, as in ngspice and netgen.
Two nets that differ only in case are one net. Two ports that differ only in case are refused, and two devices that do
are refused with the lines of both. The names that reach the layout, the LEF and the reports are spelled so that the
case of the netlist never changes them, except where the schematic names the cell and its pins.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - name
     - written as
   * - cell
     - as on the ``.subckt`` line
   * - supply port
     - VPWR, VGND, VPB or VNB, as in the template
   * - signal port
     - as on the ``.subckt`` line
   * - net on a port
     - the port's spelling
   * - inner net
     - lower case
   * - device
     - upper case

Messages quote the netlist as written.

Provenance
----------

The yield and order reports and the LEF begin with ``# generated by artworksynth from PATH``, where PATH is the
netlist as given on the command line. ``make`` gives the library cells as ``cells/NAME.spice``.

Tests
-----

``cargo test --release --locked --test reader`` runs ``synth/tests/reader.rs`` on the netlists of
``tests/cases/reader``. Most forms that are read are copies of ncl_inv_1 or ncl_th12_1 and must give that cell's
layout byte for byte. The others are checked on their order report or LEF: the least nfet and widest pfet finger in
one finger each, ``nf=3`` in three fingers, and lower-case ports as lower-case pins beside upper-case supplies. Each
form that is refused must fail with its file, line and reason and write nothing. The ``latin1_`` netlists hold the
byte 0xE9, in comments of each form or outside them. The ``repeat_`` netlists are good cells alone and are given
together, in two cases and beside a distinct cell, which must still be drawn. The template's limits are tried one
nm or one grid step past each, in suffixes. The upper-case twin ``case_upper.spice`` and the mixed-case twin
``case_mixed.spice`` are synthesised under one file name and must give byte-identical layouts, LEFs and reports. The
number reader's own cases are unit tests in ``synth/src/netlist.rs``, and the folding of ``nf`` fingers is tested in
``synth/src/fold.rs``.
