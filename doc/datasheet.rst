.. ------------------------------------------------------------------
.. datasheet.rst    datasheet of the tp library's pad cells
.. ------------------------------------------------------------------

=======================================
tp_pad_tol25: 2.5 V-Tolerant I/O Pad
=======================================

1 Cell
======

``tp_pad_tol25`` is a bidirectional pad for IHP SG13G2 that runs from the
1.2 V core supply and accepts 2.5 V at its pad in receive mode. It uses
thin-oxide ``sg13_lv_nmos`` and ``sg13_lv_pmos`` devices only. Its
output PMOS sits in a floating N-well, and gate-tracking devices lift the
gate of that PMOS with the pad, so that no device sees more than its
oxide limit and no current flows from the pad into VDD. The cell is
80 um by 180 um, in the frame and rail bands of the kit's ``sg13g2_io``
cells. It carries no ESD device in this release.

2 Pins
======

The pins of the cell are listed below.

=======  =========  ==========================================================
Pin      Direction  Function
=======  =========  ==========================================================
PAD      inout      pad terminal, 0 V to 2.5 V in receive mode, 0 V to VDD
                    in transmit mode
I        input      data to transmit, core level
EN       input      high selects receive mode, low transmit mode
ZN       output     inverse of the level at PAD, core level
VDD      supply     1.2 V core supply
VSS      supply     ground and substrate
IOVDD    supply     kit ring rail, carried through, no device connected
IOVSS    supply     kit ring rail, carried through, no device connected
=======  =========  ==========================================================

3 Operating Conditions
======================

The cell is specified over the conditions below.

=============================  ================  ==========================
Parameter                      Range             Note
=============================  ================  ==========================
VDD                            1.08 V to 1.32 V  ss, tt and ff corners
Junction temperature           -40 to 125 degC
PAD, receive mode              0 V to 2.5 V      with VDD up
PAD, transmit mode             0 V to VDD        driven by the cell
=============================  ================  ==========================

Three conditions of use follow from the circuit. Outside them some
devices see about 2.5 V across their oxide, whatever their sizes.

- EN may fall only while PAD is at or below VDD.
- VDD must be up before PAD rises above VDD.
- After EN rises, the far end may drive PAD above VDD only after 5 ns,
  once the clear pulse on entry to receive mode has ended.

4 Receive-Mode Input
====================

In receive mode the pad presents its own wiring, junctions and gate
overlaps. Below VDD less one threshold, No2 and Ni1 conduct and the
nodes MID and RX join PAD, so the capacitance rises. While PAD lies
between the input threshold and VDD less one threshold, Pm1 and Pi1 feed
a few microamperes out of PAD through those nodes (the keeper current).

The figures below were made by ``signoff sim signoff/tp.toml rx_input``
on 2026-12-20, on the netlist that ``signoff extract`` writes. The
capacitance is the charge out of PAD over a 0.1 V swing about each level
on two falling ramps (2.5 V in 250 ns and in 2.5 us), with the steady
current separated by the two slopes. The keeper current is the largest
current out of PAD in a DC sweep from 0 V to 2.5 V and back, and its
range is where that current exceeds 10 % of the largest.

===================================  ==========  ==========  ==========  ==============
Figure                               tt          ss          ff          Kit pad, tt
===================================  ==========  ==========  ==========  ==============
Capacitance at 0.3 V (pF)            0.82        0.84        0.82        0.354
Capacitance at 0.7 V (pF)            0.92        1.36        1.07        0.354
Capacitance at 1.1 V (pF)            0.31        0.32        0.31        0.354
Capacitance at 2.0 V (pF)            0.45        0.45        0.45        0.354
Keeper current, largest (uA)         3.62        1.99        5.87
Keeper current range (V)             0.54-0.92   0.48-0.87   0.58-1.00
===================================  ==========  ==========  ==========  ==============

The kit pad is ``sg13g2_IOPadInOut30mA``, whose pad pin has 0.354 pF in
the kit's typical Liberty at 1.2 V and 3.3 V. Note that the 0.7 V figure
lies inside the keeper window, where MID and RX lag PAD, so it depends on
the ramp rates and is given for these two ramps only. At 1.1 V the
capacitance agrees with a hand estimate from the extracted netlist
(wiring 145.0 fF, junctions 62.5 fF, gate overlaps 100.4 fF, total
307.9 fF, against 312.3 fF measured at tt), in the test
``tests/test_rx_estimate.py``.

5 Release After Transmit
========================

When the pad has transmitted a high and EN rises, a clear pulse turns
on Po3, so PG reaches VDD and Po1 turns off. The pulse also draws part of
the pad's own charge through No4. With PAD left to a 50 kohm pull-down
and 30 pF on ZN, ZN rises after the times below (EN 50 % to ZN 50 %).
They were made by the ``rx`` bench in ``signoff run signoff/tp.toml``
(report of 2026-12-20).

=======================  ==========  ==========  ==========
Figure                   tt          ss          Limit
=======================  ==========  ==========  ==========
Release time (ns)        4.76        7.49        max 100
=======================  ==========  ==========  ==========

6 Verification
==============

``signoff run signoff/tp.toml`` is the library's sign-off, and only a run
that ends in SIGNOFF PASS is signed off. The run of 2026-12-20 ended in
SIGNOFF OPEN. The pad passes DRC, LVS, extraction, LEF, originality and
rebuilt views, and the rx_release row at tt and ss. The receive and
transmit benches, the oxide check, the pad's Liberty and the conventional
reference are not built yet, and every row they cover stands in the
pending list ``signoff/pending`` with its reason.

The whole of ``.ci/run`` was timed once on a clean clone under
``taskset -c 0,1`` on 2026-12-20. The build and the tests took 229 s,
of which most is the sign-off run.
