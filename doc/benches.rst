Benches
=======

The library's own benches are plain ngspice decks in ``benches/``, run by ``signoff run signoff/ncl.toml`` on the
extracted netlists at both corners of ``signoff/ncl.limits.toml``. Each limit is stated once, in its ``[[spec]]`` row
of ``signoff/ncl.toml``.

State holding
-------------

ncl_th22_1, and ncl_th22n_1 and ncl_th22d_1 with RST low, hold Q while A and B differ. The hold network keeps the inner node qb
driven in each of the four hold states, so the state must survive both a disturbance on an input and a long wait.
An aggressor on Q cannot judge this, because the output inverter restores Q whether or not qb is driven (design
review R6).

.. list-table::
   :header-rows: 1

   * - hold state
     - input pulsed
     - pulse direction
   * - Q high, A high, B low
     - A
     - down
   * - Q high, A low, B high
     - B
     - down
   * - Q low, A high, B low
     - B
     - up
   * - Q low, A low, B high
     - A
     - up

Each state is set by a vector that sets Q outright (both inputs at Q's value) and then held from 1.1 ns. The input
at Q's rail is pulsed toward the other rail from 4 ns, with 0.1 ns edges and 10 ns at the pulse's height, a move
that would complete the next wavefront if it went all the way. The figure ``disturbance`` is the least height that
leaves Q past half of vdd on the other side 5.7 ns after the pulse ends, found by nine steps of bisection between 0
and vdd (3 mV at 1.6 V). A static hold network makes the set network fight it, so the height must exceed the row's
minimum of 0.75 V. In a cell whose qb floats, the set network meets no opposition and a lower pulse upsets it.

The figure ``drift_mv`` is the change of qb over 20 us of holding, from 0.2 us to 20.2 us, in each state. The row's
bound is 10 mV. Both figures are printed for every state, and each printed value is judged.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ncl_th22_1
     - ncl_th22n_1
     - ncl_th22d_1
   * - disturbance, least over the states, tt_025C_1v80
     - at least 0.75 V
     - 0.826 V
     - 0.826 V
     - 0.809 V
   * - disturbance, least over the states, ss_100C_1v60
     - at least 0.75 V
     - 0.797 V
     - 0.800 V
     - 0.788 V
   * - retention drift, greatest over the states and corners
     - at most 10 mV
     - 0.002 mV
     - 0.002 mV
     - 0.003 mV

The figures are those of ``signoff run signoff/ncl.toml`` at commit 0ac8566 (ncl_th22_1 and ncl_th22n_1 gave the same at
commit 195264a, before the router's rework). The fault ``remove_hold_network``
(``tests/faults/remove_hold_network.patch``) takes the six hold devices out of ``cells/ncl_th22_1.spice``, which is
also the synthesiser's source, and its two entries in ``signoff/ncl.toml`` expect the disturbance row and the
retention row to fail. Both are caught in that run. Before the limits were set, the benches were run by hand on the
extracted netlist of ncl_th22_1 with the same six devices deleted: its disturbance was 0.66 to 0.71 V at
tt_025C_1v80 and 0.63 to 0.67 V at ss_100C_1v60, and qb drifted by 38 to 454 mV in 20 us at ss_100C_1v60. A pulse
of 1 ns instead of 10 ns parted the two cells by less, a least height of 0.88 against 0.81 V at tt_025C_1v80.

Tap
---

ncl_tap_1 has no logic, so its ``[[cell]]`` entry names the bench ``tap`` in place of logic and arcs. The bench runs
``scripts/tap_ties.py``, which has Magic extract the tap's GDS and prints ``nwell_tied`` and ``substrate_tied``, 1
where Magic finds VPWR shorted to VPB or VGND to VNB. The rows ``tap_nwell_tie`` and ``tap_substrate_tie`` require
1 each, and a tap with either tie's licons removed gives 0 (``tests/test_tap_ties.py``).

signoff requires a command bench to read the netlist that it extracted, and its netlist of the tap gives the four
supply ports unconnected, so the rows stay open as ``tool:`` rows of ``signoff/pending``. ``make taps`` runs the
same script with ``--require`` on every build and fails on a missing tie. In a placed block, signoff's routed check
compares each transistor's body and judges the ties there.
