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
     - ncl_th22_2
   * - disturbance, least over the states, tt_025C_1v80
     - at least 0.75 V
     - 0.826 V
     - 0.826 V
     - 0.809 V
     - 0.830 V
   * - disturbance, least over the states, ss_100C_1v60
     - at least 0.75 V
     - 0.797 V
     - 0.800 V
     - 0.788 V
     - 0.772 V
   * - retention drift, greatest over the states and corners
     - at most 10 mV
     - 0.002 mV
     - 0.002 mV
     - 0.004 mV
     - 0.002 mV

The figures are those of ``signoff run signoff/ncl.toml`` in ``.ci/run`` on a clean clone of commit 65ce15e, with
ncl_th22d_1 in 12 sites (it gave 0.809 V, 0.788 V and 0.003 mV in 13 sites at commit 0ac8566). ncl_th22_2 holds its
state with the same 0.42 um hold network against a P set network of 0.65 um, so its least disturbance at ss_100C_1v60
is the lowest of the four. The fault ``remove_hold_network``
(``tests/faults/remove_hold_network.patch``) takes the six hold devices out of ``cells/ncl_th22_1.spice``, which is
also the synthesiser's source, and its two entries in ``signoff/ncl.toml`` expect the disturbance row and the
retention row to fail. Both are caught in that run. Before the limits were set, the benches were run by hand on the
extracted netlist of ncl_th22_1 with the same six devices deleted: its disturbance was 0.66 to 0.71 V at
tt_025C_1v80 and 0.63 to 0.67 V at ss_100C_1v60, and qb drifted by 38 to 454 mV in 20 us at ss_100C_1v60. A pulse
of 1 ns instead of 10 ns parted the two cells by less, a least height of 0.88 against 0.81 V at tt_025C_1v80.

ncl_th23_1, ncl_th33_1 and ncl_th44_1
-------------------------------------

``benches/hold_th23.sp``, ``hold_th33.sp`` and ``hold_th44.sp`` run as the TH22 bench does, with the same pulse,
bisection, retention run and printed figures, and are judged by the same limits. A hold state of these gates is one
in which the set condition is false and not every input is low, with Q at either value.

.. list-table::
   :header-rows: 1

   * - cell
     - hold states
     - states simulated
     - pulses
   * - ncl_th23_1
     - 6
     - 6
     - 9
   * - ncl_th33_1
     - 12
     - 6
     - 6
   * - ncl_th44_1
     - 28
     - 8
     - 8

An input is pulsed only where the pulse would complete the next wavefront if it went all the way, which is possible
only in a state one input short of that wavefront. With Q high, these are the states with one input high, and that
input is pulsed down. With Q low, they are the states one input below the threshold, and a low input is pulsed up.
In ncl_th23_1 every hold state is of this kind. A state with Q low and one input high has two low inputs, and each is
pulsed in its own run, so the bench prints nine disturbances. In ncl_th33_1 and ncl_th44_1 the states two or more
inputs short of the wavefront are not simulated. No single input completes a wavefront from them, and they are held
harder. Their hold network conducts through as many inputs in parallel as there are inputs at Q's rail, and the
opposing set chain holds as many devices that are off. The states one input short therefore bound both figures of
the others.

This bound was checked once on the schematics, outside the benches, by pulsing every input that the wavefront lacks
together in each of the other states (6 of ncl_th33_1 and 20 of ncl_th44_1). Their least disturbance was 0.921 V at
tt_025C_1v80 and 0.878 V at ss_100C_1v60 in both cells, above those in the table below, and their greatest drift was
0.002 mV.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ncl_th23_1
     - ncl_th33_1
     - ncl_th44_1
   * - disturbance, least over the pulses, tt_025C_1v80
     - at least 0.75 V
     - 0.812 V
     - 0.830 V
     - 0.830 V
   * - disturbance, least over the pulses, ss_100C_1v60
     - at least 0.75 V
     - 0.791 V
     - 0.803 V
     - 0.806 V
   * - retention drift, greatest over the states and corners
     - at most 10 mV
     - 0.011 mV
     - 0.004 mV
     - 0.005 mV

These figures are those of ``signoff run signoff/ncl.toml`` on the extracted netlists, in ``.ci/run`` on a clean clone
of commit 65ce15e. On the schematics, before the layouts existed, the benches gave least disturbances of 0.809, 0.826
and 0.830 V at tt_025C_1v80 and 0.784, 0.800 and 0.800 V at ss_100C_1v60. On the schematic of ncl_th33_1 with its eight
hold devices deleted, the same bench gave disturbances of 0.63 to 0.67 V at tt_025C_1v80 and 0.59 to 0.65 V at
ss_100C_1v60, and drifts of 94 to 698 mV. The fault ``remove_hold_network_th33`` deletes them from the layout's source,
and its two entries expect the disturbance and retention rows of ncl_th33_1 to fail. Both are caught in that run.

Second checks
-------------

The state-holding figures are not simulated a second time by signoff, so ``scripts/hold_second.py`` (``make hold``)
compares each of them with a simulation of its own. It reads the figures that each bench printed at each corner in
the last ``signoff run`` (the run log under ``build/signoff/ncl/spec``, taken only when ``report.json`` of that run
holds the row's figure), runs its ngspice decks on the extracted netlists with one thread each in its own folder under
``build/hold_second``, and prints every pair with its verdict. It exits with 1 when a pair disagrees, and with 2 when
a file, a figure or a corner is missing, ngspice fails or an output line cannot be read.

The disturbance of every hold state of ncl_th22_1, ncl_th22n_1 and ncl_th22d_1 is compared at both corners with the
static trip of that state. The state is set as the bench sets it, and the pulsed input is then ramped from Q's rail
toward the other at 0.1 V/us. The static trip is the ramp's distance from the rail when Q crosses half of vdd. A DC
sweep of the input from an operating point set by ``.nodeset`` is not used, because in some states ngspice left the
held branch after the first point and converged on the unstable middle state. In a state where the sweep kept the
branch (ncl_th22_1, Q low with A high, tt_025C_1v80), it gave 0.8235 V against the ramp's 0.8240 V, and a ramp ten
times faster gave 0.828 V.

A pulse of 10 ns must overdrive the static trip to upset the state within the bench's time, and the bench reports the
upper end of its last bisection step, so its figure is expected slightly above the static trip. The bench's figure
must lie between 2 mV below and 20 mV above the static trip in every state. The lower margin covers the ramp's lag.
The upper margin allows for the overdrive and the bisection step and is still far below the spacing of the two pulse
senses at tt_025C_1v80, where the states pulsed down lie at least 0.13 V above those pulsed up. A doubled or halved
figure, the least figure of the other pulse sense, a pulse driven past the rail (the bisection then ends at vdd) and a
held state read the wrong way (it ends one step above 0) all fall outside. At ss_100C_1v60 the two senses of
ncl_th22n_1 lie within 10 mV of each other, so a swapped sense is caught at tt_025C_1v80.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - static trip, least over the states
     - bench figure less static trip, over the states
   * - ncl_th22_1
     - tt_025C_1v80
     - 0.8240 V
     - 1.1 to 3.4 mV
   * - ncl_th22_1
     - ss_100C_1v60
     - 0.7931 V
     - 3.8 to 8.0 mV
   * - ncl_th22n_1
     - tt_025C_1v80
     - 0.8251 V
     - 0.8 to 2.4 mV
   * - ncl_th22n_1
     - ss_100C_1v60
     - 0.7950 V
     - 4.3 to 5.9 mV
   * - ncl_th22d_1
     - tt_025C_1v80
     - 0.8059 V
     - 1.9 to 3.1 mV
   * - ncl_th22d_1
     - ss_100C_1v60
     - 0.7805 V
     - 7.0 to 11.3 mV

In the cell as built the hold network drives qb, so the net current into qb at the held operating point is zero and
the drift that the bench reports is the residue of the transient solution, which no hand figure can resolve to a
factor of 2. The retention figure is therefore checked where it is large. The project's deck
``benches/hold_th22.sp`` is run unchanged at ss_100C_1v60, the corner of the retention requirement, on ncl_th22_1
without its hold network, with the models and corner lines that signoff places after its title line. That netlist is
the extracted one with the six devices on nhold and phold deleted (those that ``tests/faults/remove_hold_network.patch``
takes out of the schematic), together with the capacitors on those two nets. qb then floats.

The hand figure integrates dV/dt = I(V)/C over 20 us from the value of qb that the deck measures at 0.2 us. I(V) is
the current that the cell drives into qb while a source holds qb, swept in each hold state from 0.2 V below ground to
0.2 V above vdd in 5 mV steps. C is the extracted wiring on qb plus the input capacitance of ncl_inv_1, which is the
same output inverter, from the committed Liberty of the corner, 4.63 fF. The current at the start times 20 us over C
is not used, because in the two states with Q low qb settles where the leakage of the two halves of the set network
balances, and that estimate exceeds the bench's figure by 8 and 15 times there. The bench's drift must lie within a
factor of 4/3 of the hand figure either way, so a doubled or halved drift falls outside. C leaves out the drain
junctions on qb and the bias dependence of the gate capacitance, so the hand figure can run high. A current of 10 nA
forced into qb in the state Q high with A high gave an effective 5.29 fF over 0.05 to 0.45 V, 14% above C.

.. list-table::
   :header-rows: 1

   * - hold state
     - drift, bench
     - drift, by hand
     - bench over hand
   * - Q high, A high, B low
     - 411.5 mV
     - 469.9 mV
     - 0.876
   * - Q high, A low, B high
     - 470.5 mV
     - 446.2 mV
     - 1.055
   * - Q low, A high, B low
     - 39.46 mV
     - 39.17 mV
     - 1.007
   * - Q low, A low, B high
     - 77.69 mV
     - 77.81 mV
     - 0.998

The figures of this section are those of ``make hold`` at this change, before commit, on the run of
``signoff run signoff/ncl.toml`` that ``make check`` made at commit 676246e. The DC sweep, the faster ramp and the
forced current come from single ngspice decks on the same netlists at this change, outside the script. The script
takes about 25 s of processor time, and ``tests/test_hold_second.py`` tests its comparisons on written cases.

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

Tie
---

ncl_tie_1 has a function, so signoff's logic, liberty and arcs checks judge it against its model like any logic
cell. ``benches/tie.sp`` adds two figures at both corners. The deck writes the levels of an operating point to
``tie.levels`` and the waves of a transient to ``tie.waves``, and ``benches/tie_judge.py`` reads both and prints the
figures.

The first figure is the level of each output while 1 uA is drawn from HI to VGND and driven from VPWR into LO. A tie
output serves only gate inputs, whose leakage is many orders below 1 uA, so the load covers any fan-out. The row
``tie_levels`` bounds the greater of HI's distance from VPWR and LO's from VGND at 20 mV, which is far below the
threshold of every device that a tie output holds off.

The second is the start-up from the wrong state. Two switches hold HI at VGND and LO at VPWR while VPWR and VPB ramp
from 0 V to vdd in 10 us, and they open 1 ns after the ramp. In that state each output holds off the device that
would pull it to its rail, so only leakage moves the pair. ``startup_us`` is the time from the release until both
outputs come within the ``tie_levels`` margin of their rails and stay there to the end of the run, 200 us after the
release. A cell that has not started by then fails the run. The row ``tie_startup`` bounds the time at 100 us, far
below the milliseconds that a chip's power-on reset is commonly held for. The open switch's conductance of 1e-18 S
is far below the leakage that moves the pair.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - HI below VPWR at 1 uA (mV)
     - 5.75
     - 7.51
   * - LO above VGND at 1 uA (mV)
     - 1.41
     - 2.31
   * - start-up from the wrong state (us)
     - 6.42
     - 0.71

The figures are those of ``signoff sim signoff/ncl.toml tie`` at each corner, at this change, before commit. The
start-up is faster at ss_100C_1v60 because leakage grows with temperature more than the slow process reduces it.
For the same reason it is slowest cold. At tt_025C_1v80 with the temperature set to -40 C, which is no corner of
the specification, ``signoff sim signoff/ncl.toml tie --corner tt_025C_1v80 --at temp=-40`` gave 137.4 us, over the
``tie_startup`` bound and still well within a power-on reset of milliseconds. The specification has no cold corner,
so the row does not judge this case.

``tests/test_tie_judge.py`` (``make tie-fill``) checks the judge on hand-written runs in ``tests/cases/tie``. An output
0.1 mV past the ``tie_levels`` bound and a start-up 0.1 us past the ``tie_startup`` bound give figures past their rows,
and the same distances inside give figures inside them. The greater error is taken with either output the worse, a
return to the rails after a dip counts from the return, and a cell that never starts, a missing, garbled or short
levels file, a missing, empty or garbled waves file, a run that ends before the release and a configuration without
the ``tie_levels`` row are each refused with the file and line.

Fill
----

ncl_fill_1 has no logic, so its ``[[cell]]`` entry names the bench ``fill`` in place of logic and arcs.
``benches/fill.sp`` puts the extracted fill between the supplies at vdd and prints the current drawn from VPWR and
VPB, which the row ``fill_supply_current`` bounds at 0.001 pA. The extracted netlist of the fill holds capacitance
only, so the figure is 0 at both corners, and a fill with a conducting device between its supplies would fail it.
lvs matches the layout to a schematic with no device, and signoff's abutment check places the fill beside every row
cell in every flip.

Neither check judges whether the fill lends a gap the implants and nwell of the row. ``scripts/fill_cover.py``
(``make tie-fill``) reads the fill's GDS beside that of ncl_inv_1 and fails where the fill holds diffusion, tap, poly
or licon, where nsdm and psdm leave part of the site uncovered or overlap, or where nwell, nsdm or psdm cross either
edge of the fill at other heights than at the facing edge of ncl_inv_1. ``tests/test_fill_cover.py`` checks each of
these on hand-drawn layouts, with the implant line 5 nm off in either direction and an nwell 2 nm short of an edge,
and a missing or unreadable GDS, a GDS of two top cells and a garbled LEF size each fail. The tap's scripts do not
serve, since ``scripts/tap_ties.py`` requires the ties that a fill must not have and ``scripts/tap_implants.py``
requires a tap.
