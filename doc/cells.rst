Cell schematics
===============

The schematics in ``cells/`` are written by hand and are the synthesiser's source. Every threshold gate drives an
inner node qb from two networks in each row and buffers it with an output inverter, so Q is the complement of qb.
The N row pulls qb low and the P row pulls it high. In each row a set network and a hold network lie in parallel
between qb and the rail. The network devices are 0.42 um wide, and the output inverter is an nfet of 0.65 um under
a pfet of 1.30 um, which the synthesiser folds into two fingers of 0.65 um.

Networks
--------

Devices are listed from qb toward the rail. Parallel devices share the node above them.

.. list-table::
   :header-rows: 1

   * - cell
     - N set
     - N hold
     - P set
     - P hold
   * - ncl_th22_1
     - A, B in series
     - Q, then A and B in parallel
     - A, B in series
     - Q, then A and B in parallel
   * - ncl_th23_1
     - A, then B and C in parallel, beside B, C in series
     - Q, then A, B and C in parallel
     - A, B, C in series
     - Q, then the form of the N set network in pfets
   * - ncl_th33_1
     - A, B, C in series
     - Q, then A, B and C in parallel
     - A, B, C in series
     - Q, then A, B and C in parallel
   * - ncl_th44_1
     - A, B, C, D in series
     - Q, then A, B, C and D in parallel
     - A, B, C, D in series
     - Q, then A, B, C and D in parallel

The N row conducts when the set condition holds, or when Q is high and any input is high. The P row conducts when
every input is low, or when Q is low and the set condition does not hold. The two conditions are complements in
every state, so qb is always driven to one rail and no network fights another. ncl_th23_1 has 20 devices,
ncl_th33_1 has 16 and ncl_th44_1 has 20.

P hold network
--------------

In a gate whose threshold equals its input count, the set condition fails exactly when some input is low, so the
P hold network is every input in parallel under Q, the mirror of the N hold network. In ncl_th23_1 the set
condition fails only while at most one input is high, which is a majority of the inverted inputs. Its P hold network
is therefore the majority form of its N set network drawn in pfets under Q. A P hold network of the three inputs in
parallel would conduct while Q is low and exactly two inputs are high, and would fight the set network until Q rose.

Device order
------------

Q is next to qb in both hold networks. The inputs of a hold network then share one inner node (nhold or phold), and
qb carries a single drain of each hold network instead of three or four. nhold is tied to VGND through any high
input, and phold to VPWR through any low input (any two in ncl_th23_1). When Q turns its device on after a
wavefront, the inner node is therefore already at the rail and shares no charge with qb.

Inputs lie in pin order from qb toward the rail in every series chain, so A is next to qb in every chain that holds it.
When the last input to arrive is the device next to qb, the inner nodes of the chain have already been taken to the rail by the inputs below it, and only
qb must move. When the last input is at the rail end, the inner nodes have been charged through the devices above to
within a threshold of qb and must be discharged as well. The latest-arriving signal of a completion tree should
therefore be connected to A. In ncl_th23_1 the set network fires on the second input to arrive, and A is next to qb
in its branch, so a set completed by A is always of this fast kind.

.. list-table::
   :header-rows: 1

   * - cell
     - edge
     - A last
     - last input at the rail end
   * - ncl_th33_1
     - Q rise
     - 127.5 ps
     - 128.3 ps (C)
   * - ncl_th33_1
     - Q fall
     - 300.3 ps
     - 309.8 ps (C)
   * - ncl_th44_1
     - Q rise
     - 150.4 ps
     - 158.2 ps (D)
   * - ncl_th44_1
     - Q fall
     - 384.2 ps
     - 418.4 ps (D)

The delays are from the last input to Q, both at half of vdd, on the schematics at tt_025C_1v80 with 5 fF on Q and
input ramps of 67 ps (0.04 ns from 20 to 80%), the other inputs having moved 2 ns earlier. They come from single
ngspice decks at this change, before commit, which are not part of the build. The difference is larger on the fall,
where the chain is of 0.42 um pfets.

Device names
------------

A device name gives the row (N or P) and the input on its gate, then the network: 1 for the set network and 2 for
the hold network. In ncl_th23_1, 3 is the second branch of the N set network and 4 that of the P hold network.
XNQ and XPQ are the hold networks' devices on Q, and XNO and XPO the output inverter. The inner nodes of the set
networks are nset1 to nset3 and pset1 to pset3, numbered from qb, except that nset2 of ncl_th23_1 is the inner node of
its second branch. The hold networks' inner nodes are nhold and phold, and phold1 and phold2 are those of the two
branches of ncl_th23_1's P hold network.

Checks
------

Every schematic of ncl_th22_1, ncl_th23_1, ncl_th33_1 and ncl_th44_1 was simulated in ngspice at tt_025C_1v80 with
the combined models over every input vector, starting from each held value set by all inputs at that value. Q and
qb lay within 10% of vdd of the rails that the cell's next state gives in all 8, 16, 16 and 32 cases. The supply
current about 10 ns after the inputs moved was at most 6.4 nA (ncl_th44_1), so no state is held by a fight. This
deck was run at this change, before commit, and is not part of the build.

Models
------

The Verilog model of each threshold gate, ``cells/NAME.v``, is a sequential UDP whose table gives 1, 0 or ``-``
(hold) for each input vector whatever Q is. The tables of ncl_th23_1, ncl_th33_1 and ncl_th44_1 list every vector. The specify block is written after the UDP instance by
``characterise specify`` from the typical Liberty (``doc/characterisation.rst``), so a model of a cell that the
Liberty does not yet hold has none.

``make udp`` runs ``tests/test_udp.py``. For every cell of ``cells/library.toml`` with a function or a next state, it
compiles its model with a generated bench in Icarus and compares every output with the library's expression. Each
pair of an input vector and a held value is reached by changing one input at a time from a vector that sets the
held value, through vectors that keep it, so the last change selects exactly that row of the table. A pair whose
every neighbouring vector sets the other value cannot be reached this way and is met from the other held value only.
ncl_th22n_1, ncl_th22d_1 and ncl_th23_1 have one such pair each. The tests also check that a hold row that clears,
a hold row that sets, a missing row, a wrong next state in the library, a missing model, a model that does not
compile, a bench that stops early, an unread output line and garbled library entries are each reported.

Drive 2
-------

ncl_th22_2 and ncl_buf_2 drive nets of twice the load, such as the request nets of adder4, which fan out to a whole
register. Their output inverter is twice that of the drive-1 cells, an nfet of 1.30 um and a pfet of 2.60 um. Each is
written as one device, which the synthesiser folds into two and four fingers of 0.65 um. ncl_th22_2 has the networks
and device names of ncl_th22_1. ncl_buf_2 is an input inverter (XNI and XPI) that drives the inner node xb, followed by
the output inverter (XNO and XPO).

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - W (um)
     - reason
   * - both
     - XNO, XPO
     - 1.30, 2.60
     - twice the drive-1 output inverter, so that the cell at twice the load has the slope of the drive-1 cell
   * - ncl_th22_2
     - XPA1, XPB1
     - 0.65
     - qb rises through these two in series when Q falls, into twice the output gate of ncl_th22_1. At 0.42 um the
       fall slope of the extracted layout misses the bound below
   * - ncl_th22_2
     - N set, N hold and P hold networks
     - 0.42
     - the bound is met at the least width
   * - ncl_buf_2
     - XNI, XPI
     - 0.65, 1.30
     - the inverter of ncl_inv_1, P/N 2 as in every inverter of the library. An input pfet of 0.65 um also meets the
       slope bound, but on a trial layout its fall delay was 1.07 times that of sky130_fd_sc_hd__buf_2 in the kit
       comparison

The drive-2 cells are sized to one bound. The 20 to 80% slope of the output at the largest load of the drive-2 Liberty
grid (0.364 pF) must not exceed that of the drive-1 cell at half that load, the largest of the drive-1 grid.
ncl_th22_2 is held to ncl_th22_1, and ncl_buf_2 to ncl_inv_1, whose inverter is the output stage of every drive-1
cell. Each slope is the greatest over input slews of 0.01, 0.04, 0.3 and 1.5 ns and both input orders, and every one
below is greatest at 1.5 ns.

.. list-table::
   :header-rows: 1

   * - cell
     - load (pF)
     - corner
     - rise, schematic (ps)
     - fall, schematic (ps)
     - rise, extracted (ps)
     - fall, extracted (ps)
   * - ncl_th22_1
     - 0.182
     - tt_025C_1v80
     - 1144.3
     - 788.7
     - 1151.4
     - 810.2
   * - ncl_th22_2
     - 0.364
     - tt_025C_1v80
     - 1133.0
     - 731.4
     - 1145.6
     - 804.0
   * - ncl_inv_1
     - 0.182
     - tt_025C_1v80
     - 1220.2
     - 898.2
     - 1216.2
     - 902.3
   * - ncl_buf_2
     - 0.364
     - tt_025C_1v80
     - 1128.1
     - 719.2
     - 1137.2
     - 782.4
   * - ncl_th22_1
     - 0.182
     - ss_100C_1v60
     - 1455.8
     - 1211.6
     - 1528.9
     - 1241.7
   * - ncl_th22_2
     - 0.364
     - ss_100C_1v60
     - 1442.0
     - 1086.3
     - 1521.8
     - 1230.2
   * - ncl_inv_1
     - 0.182
     - ss_100C_1v60
     - 1483.8
     - 1227.3
     - 1539.6
     - 1235.9
   * - ncl_buf_2
     - 0.364
     - ss_100C_1v60
     - 1434.2
     - 1071.2
     - 1508.3
     - 1204.1

The figures come from ngspice decks of this change, before commit, which are not part of the build. They run the
combined models with one thread, ideal ramps on the inputs and a largest time step of 10 ps. The extracted netlists are
those that ``signoff extract`` wrote during this change, the drive-1 cells as ``make extract`` builds them and the
drive-2 cells from layouts that the synthesiser of commit 5900f68 drew from these schematics.

The schematics carry no diffusion or wiring capacitance, and on them every size tried meets the bound, ncl_th22_2 with
all four networks at 0.42 um included. On the extracted layout with the P set network at 0.42 um, the fall slope of
ncl_th22_2 was 818.3 ps at tt_025C_1v80 and 1250.7 ps at ss_100C_1v60, over the bound.

``characterise`` run on the same extracted netlists gives a fall slope of 820.3 ps for ncl_th22_2 at tt_025C_1v80,
against 814.4 ps for ncl_th22_1 in ``lib/``. The characteriser holds its time step to a 300th of each run, whose
length grows by 100 ns for each pF of load, so its step is 136 ps at 0.364 pF and 76 ps at 0.182 pF. The deck above
run with those two steps gives 818.0 ps and 814.5 ps, so the difference comes from the steps and not from the cells.

In the layout of that trial, the output fingers of ncl_th22_2 share one supply contact in each row with a 0.42 um hold
device, which leaves that contact without room for two licons. With the hold devices and XNB1 at 0.65 um every output
contact had room, but the cell was 12 sites wide against 11 and its energy per cycle rose by about 1%.

The wider P set network pulls qb up harder while an input pulse of a Q = 1 hold state passes, so the least disturbance
of ncl_th22_2 is lower than that of ncl_th22_1. Its state-holding bench, ``benches/hold_th22_2.sp``, is that of
ncl_th22_1 with the cell's name changed. It gives at least 0.769 V on the schematic and 0.772 V on the extracted trial
layout, both at ss_100C_1v60 (bound 0.75 V).

The model of ncl_th22_2 carries a copy of the TH22 UDP under its own name, ``ncl_th22_2_udp``, because the Icarus
bench of adder4 compiles every model of ``cells/`` together and two primitives of one name would not compile. The
model of ncl_buf_2 is a ``buf`` primitive.

Tie and fill
------------

ncl_tie_1 drives HI from a pfet (XMP) whose gate is LO and LO from an nfet (XMN) whose gate is HI, so no gate sits on
a supply. Both devices are 0.65 um wide, so each contact has room for two licons. Each device is held on by the other
output, and nothing else holds the state. In the wrong state (HI low, LO high) both devices are off and only leakage
moves the pair, which returns it to the right state in microseconds at both corners (``doc/benches.rst``, section
Tie). The schematic therefore has no start-up device. In the right state neither device has a voltage across it, so
the cell's leakage is written as 0 (``doc/characterisation.rst``).

The model ``cells/ncl_tie_1.v`` assigns 1 to HI and 0 to LO and has no specify block, because the Liberty files give
the cell no arcs. ``make udp`` compiles it in Icarus and compares each output with the ``constant`` table of
``cells/library.toml``, and a model with the outputs exchanged or one output undriven is reported.

ncl_fill_1 is one site of rails, nwell, and nsdm and psdm hints across its whole width, with no device and no tap.
The synthesiser draws a cell without transistors only if its name holds ``_tap_`` or ``_fill_``, and writes the fill's
LEF with ``CLASS CORE SPACER`` and no signal pin. Wider fills are added only where the block's filler needs them.
