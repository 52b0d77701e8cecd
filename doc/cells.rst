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
