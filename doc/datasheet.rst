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

PAD lies on the bond-pad edge (y = 0). I, EN and ZN are Metal2 pins
0.30 um wide on the core edge, from y = 178 um to 180 um, at the
positions below (``lef/tp_pad_tol25.lef``). ``tp_pad_conv`` has its core
pins at the same positions. I and EN stand on the Metal2 tracks that
the OpenROAD flow's ihp-sg13g2 platform lays at a 0.42 um pitch, and I
also on the tech LEF's 0.48 um pitch, so a block routed above the core
edge meets both pins without a jog. ZN is on neither.

=====  ==========  ==================  ========================
Pin    Centre x    Rectangle x (um)    Metal2 tracks
       (um)
=====  ==========  ==================  ========================
I      6.72        6.57 to 6.87        0.42 um and 0.48 um
EN     7.56        7.41 to 7.71        0.42 um
ZN     59.975      59.825 to 60.125    none
=====  ==========  ==================  ========================

3 Operating Conditions
======================

The cell operates over the conditions below.

=============================  ================  ==========================
Parameter                      Range             Note
=============================  ================  ==========================
VDD                            1.08 V to 1.32 V  ss, tt and ff corners
Junction temperature           -40 to 125 degC
PAD, receive mode              0 V to 2.5 V      with VDD up
PAD, transmit mode             0 V to VDD        driven by the cell
=============================  ================  ==========================

The limits of sections 4 to 8 are met at the corners tt (1.2 V, 25 degC),
ss (1.08 V, 125 degC) and ff (1.32 V, -40 degC), and not at every point of
these ranges. With slow transistors at 1.08 V and -40 degC, the PAD to ZN
delay, ZN's low level at 100 MHz and the drain to source peak fail their
limits, and with 30 pF on ZN the cell does not receive 0 V to VDD pulses
at 100 MHz. The drain to source peak also fails at 1.08 V and 25 degC
with typical and slow transistors, and the current into PAD at 2.5 V
fails with fast transistors at 125 degC.

Three conditions of use follow from the circuit. Outside them some
devices see about 2.5 V across their oxide, whatever their sizes.

- EN may fall only while PAD is at or below VDD.
- VDD must be up before PAD rises above VDD.
- After EN rises, the far end may drive PAD above VDD only once the
  clear pulse on entry to receive mode has ended, which takes longer
  than 5 ns at ss.

4 Transmit Mode
===============

With EN low the cell drives PAD to the level of I. The figures below
are the worse of the rising and falling edges and of a 1 MHz and a
100 MHz run, with I switched from an ideal source in 0.1 ns and 30 pF on
PAD. A level is read where the next edge of I starts, and at 1 MHz it
must also have settled (every node moved by less than 1 mV in the last
2 ns). NW's distance also covers one falling edge after PAD has been held
high until settled: that run starts from the operating point with I high,
which is the state after any length of hold, and lets I fall once. They
were made by the ``tx`` bench in ``signoff run signoff/tp.toml`` on
2026-12-20 (after G6 was held low while transmitting), on the netlist
that ``signoff extract`` writes.

=====================================  ==========  ==========  ==============
Figure                                 tt          ss          Limit
=====================================  ==========  ==========  ==============
I to PAD delay, 50 % to 50 % (ns)      0.96        1.52        max 2.5
PAD slew, 10 % to 90 % (ns)            1.33        2.06        max 3.0
PG while PAD is high (mV)              0.015       0.059       max 10
NW distance from VDD (mV)              6.2         5.5         max 100
PAD high level (share of VDD)          0.99995     0.998       min 0.95
PAD low level (share of VDD)           < 0.001     < 0.001     max 0.05
=====================================  ==========  ==========  ==============

No9 and No10 hold G6 at VSS while the cell transmits, so Po6 keeps NW on
VDD however long PAD has been high. On the edge after the settled high,
NW moves 3.7 mV (tt) and 3.2 mV (ss) from VDD, and 4.0 mV at ff when
the same bench is run outside the sign-off with that corner's header. Before G6 was held, G6 drifted up
to VDD during the hold and the same edge took NW 192 mV (tt), 186 mV (ss)
and 188 mV (ff) below VDD. The sizing runner's ``tx_hold`` deck on the
same extracted netlist reads 3.8 mV (tt) and 3.2 mV (ss).

On a falling edge No3 lifts PG only to VDD less its own threshold, so
Po1 still conducts while No1 and No2 discharge PAD, until No4 lets G3
follow PAD down and Po3 lifts PG to VDD. The bench meters Po1's source
and No1's source separately and integrates each over 25 ns from the
second period's edges of the 1 MHz run. The table below gives that charge
(same run).

=====================================  ==========  ==========
Charge through Po1 and No1 (pC)        tt          ss
=====================================  ==========  ==========
Falling edge, through Po1              0.63        0.52
Rising edge, through No1               -0.13       -0.11
=====================================  ==========  ==========

On a rising edge No1 turns off before Po1 turns on, and the negative
figure is No1's gate charge returning through its source as PD falls.
The falling-edge figure agrees with a hand estimate at tt. In the bench's
waveform PG stays between 0.66 V and 0.70 V from about 0.4 ns after I
falls until PAD passes 0.5 V. Po1 (160 um) at a gate of 0.68 V draws
0.49 mA, 0.76 mA and 0.95 mA with PAD at 1.1 V, 0.8 V and 0.5 V (DC
points of the kit's tt model), about 0.73 mA on average. PAD falls the
0.7 V from VDD to 0.5 V in 0.97 ns at the slope of its 10 % to 90 % slew
(0.96 V in 1.33 ns). The estimate is 0.73 mA times 0.97 ns, 0.71 pC,
against 0.63 pC from the bench. A factor of 2 in the metering, or a
swapped edge, which would read the 36 pC that charges the load, would
show against it.

5 Receive Mode
==============

With EN high the cell leaves PAD to the far end and drives ZN with the
inverse of the pad level. The pulse figures below are the worse of the
two edges and of 1 MHz and 100 MHz pulses of 0 V to 2.5 V, driven
through 50 ohm with 1 ns edges, with 30 pF on ZN. A level is read where
the next PAD edge starts, and at 1 MHz it must also have settled. The DC
figures come from a sweep of PAD from 0 V to 2.5 V and back in 10 mV
steps, and each is the worse of the two sweeps. A threshold is the PAD
level at which ZN crosses VDD/2, and the worse of the two is the one
further from half of VDD. The figures were made by the ``rx`` and
``rx_dc`` benches in ``signoff run signoff/tp.toml`` on 2026-12-20.

=========================================  ==========  ==========  ==========  ==============
Figure                                     tt          ss          ff          Limit
=========================================  ==========  ==========  ==========  ==============
PAD to ZN delay, 50 % to 50 % (ns)         1.56        2.22                    max 3.0
ZN high level (share of VDD)               0.9995      0.981                   min 0.95
ZN low level (share of VDD)                < 0.001     0.007                   max 0.05
Input threshold (share of VDD)             0.446       0.449                   0.35 to 0.65
PAD less NW at 2.5 V (mV)                  0.0010      0.028       0.0003      max 100
PAD less PG at 2.5 V (mV)                  0.0002      0.0019      0.0001      max 100
Current into PAD at 2.5 V (nA)             9.23        119         3.55        max 100, 2000 at ss
Largest current, 0 V to 2.5 V (uA)         3.62        1.99        5.87        max 10
tp_pad_conv over tp_pad_tol25 at 2.5 V     2.0e8       1.8e7       4.4e8       min 1000
=========================================  ==========  ==========  ==========  ==============

The largest current in the sweep is the keeper current out of PAD
(section 6). At 100 MHz and ss ZN crosses VDD/2 at most 2.22 ns after
PAD and reaches 0.98 of VDD before the next edge, which is why the last
stage of the ZN buffer is 154 um wide.

6 Receive-Mode Input
====================

In receive mode the pad presents its own wiring, junctions and gate
overlaps. Below VDD less one threshold, No2 and Ni1 conduct and the
nodes MID and RX join PAD, so the capacitance rises. While PAD lies
between the input threshold and VDD less one threshold, Pm1 and Pi1 feed
a few microamperes out of PAD through those nodes (the keeper current).

The figures below were made by ``signoff sim signoff/tp.toml rx_input``
on 2026-12-20 (after G6 was held low), on the netlist that ``signoff
extract`` writes. The
capacitance is the charge out of PAD over a 0.1 V swing about each level
on two falling ramps (2.5 V in 250 ns and in 2.5 us), with the steady
current separated by the two slopes. The keeper current is the largest
current out of PAD in a DC sweep from 0 V to 2.5 V and back, and its
range is where that current exceeds 10 % of the largest.

===================================  ==========  ==========  ==========  ==============
Figure                               tt          ss          ff          Kit pad, tt
===================================  ==========  ==========  ==========  ==============
Capacitance at 0.3 V (pF)            0.86        0.86        0.86        0.354
Capacitance at 0.7 V (pF)            1.10        1.46        1.08        0.354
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
(wiring 145.2 fF, junctions 62.5 fF, gate overlaps 100.4 fF, total
308.1 fF, against 312.9 fF measured at tt), in the test
``tests/test_rx_estimate.py``.

7 Release After Transmit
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
Release time (ns)        4.25        6.81        max 100
=======================  ==========  ==========  ==========

8 Device Stress
===============

The cell uses thin-oxide devices only, so every terminal pair of every
device is held to the limits below, which come from the SG13G2 Process
Specification (sections 2.1 and 2.2) and the header of the kit's
thin-oxide model file. The ``oxide`` bench runs the stimuli of the rx and
tx benches at both rates, the tx bench's falling edge after a settled
high, the release after transmit, the receive-mode
DC sweep from 0 V to 2.5 V and back, and EN rising and falling with PAD
held at 0 V and at 1.2 V through 50 ohm. The project's check
``tpad.oxide`` then reads every MOS device of the extracted cell with its
drain, gate, source and body nets and takes the largest value of each
pair over all of these runs. A settled value is one where every device
net has moved by less than 1 mV in the last 2 ns, and every point of a
DC sweep. The figures below come from the oxide bench of ``signoff run
signoff/tp.toml`` at each corner on 2026-12-21, after G6 was held low
and the core pins were moved onto the routing grid.

=========================================  ==========  ==========  ==========  ==============
Figure (V)                                 tt          ss          ff          Limit
=========================================  ==========  ==========  ==========  ==============
Gate to drain, source or body              1.33        1.42        1.47        max 1.65
Drain to source, settled                   1.33        1.47        1.41        max 1.5
Drain to source, peak                      1.67        1.77        1.54        max 1.8
Junction forward bias, settled             0.078       0.120       0.088       max 0.3
Junction forward bias, peak                0.571       0.589       0.531       0.6, gates nothing
Junction reverse bias                      2.50        2.50        2.50        max 12
=========================================  ==========  ==========  ==========  ==============

The device pairs nearest their limits at ss, by their share of the
limit, are listed below (``tpad.oxide --table``, same run).

=================  ===========  ==================  ==========  ==========  ==================
Device             Pair         Figure              Value (V)   Limit (V)   Run
=================  ===========  ==================  ==========  ==========  ==================
Ni1                drain to     peak                1.774       1.8         100 MHz receive,
                   source                                                   rising edge
Po1                drain to     forward peak        0.589       0.6         1 MHz receive,
                   well                                                     rising edge
Po8, Po4, Po2,     PAD side to  forward peak        0.589       0.6         the same edge
Po7                well
No5, No9, No2      drain to     settled             1.468       1.5         1 MHz receive,
                   source                                                   PAD high
No9                drain to     peak                1.725       1.8         100 MHz receive,
                   source                                                   rising edge
=================  ===========  ==================  ==========  ==========  ==================

On each rising edge in receive mode PAD leads NW by a PMOS threshold
until Po7 conducts, so the forward peak of every PMOS with a terminal on
PAD reaches 0.53 V to 0.59 V. No5, No9 and No2 carry PAD less MID while
the pad is high, because Ps1 joins G3S and Ps2 joins G6S to MID. At ff the settled drain to
source voltage is largest on the pre-driver stacks, where EN's edge
couples the inner node of a stack that is off (NU1, PP1) about 0.09 V
past a rail.

Outside the operating conditions of section 3 the ``abuse`` bench gives
the largest gate voltage of any device in two cases, in rows that gate
nothing (``signoff run signoff/tp.toml`` of 2026-12-21). When EN falls with PAD held at 2.5 V through 50 ohm and I high,
PU falls while PAD is still at 2.5 V, and No8, whose gate is on PU, sees
2.03 V from gate to source (tt). The pre-driver also pulls PG down while
NW is still near the pad, as before G6 was held, when Po1 and Po5 saw
1.79 V from gate to well. When VDD ramps from 0 V in 200 ns with PAD
held at 2.5 V, every device whose gate is on VDD and whose drain or
source is on PAD (No2, Ni1, Po8) sees the full 2.5 V at the start of the
ramp.

=========================================  ==========  ==========  ==========  ==============
Largest gate voltage (V)                   tt          ss          ff          Limit
=========================================  ==========  ==========  ==========  ==============
EN falling, PAD at 2.5 V                   2.03        2.12        1.92        1.65, gates nothing
VDD ramping up, PAD at 2.5 V               2.50        2.50        2.50        1.65, gates nothing
=========================================  ==========  ==========  ==========  ==============

9 Comparison with the Kit's I/O Cell
====================================

The nearest cell of the kit is ``sg13g2_IOPadInOut30mA``, a bidirectional
pad with thick-oxide drivers on a 3.3 V I/O supply. The ``kit`` bench
drives both pads from a 0.1 ns input edge and holds each pad low by its
own driver for the leakage. The kit's delay is read from its own Liberty
(``sg13g2_io_typ_1p2V_3p3V_25C`` and ``sg13g2_io_slow_1p08V_3p0V_125C``),
because the kit's netlist does not simulate a transmit edge at ss with
any ngspice setting. The gate diode of its NMOS clamp steps its stored
charge at a few millivolts of reverse bias, and ngspice 45 crosses that
step only with time steps of 0.5 ns or more at tt and not at all at ss.
At tt the netlist, so run, gives 2.45 ns (rise) and 2.12 ns (fall) at
10 pF against 2.58 ns and 2.27 ns in the Liberty (``tests/test_kit.py``).
The Liberty's tables end at 10 pF, so both pads are compared there and
not at the 30 pF of the kit_delay row. Leakage is the sum of the
magnitudes of all four supply currents, so a path from a supply to its
ground counts twice, in both pads alike. The figures were made by
``signoff sim signoff/tp.toml kit`` on 2026-12-20.

=========================================  ==============  ==============  ==============  ==============
Figure                                     tp_pad_tol25    Kit cell        tp_pad_tol25    Kit cell
                                           tt              tt              ss              ss
=========================================  ==============  ==============  ==============  ==============
Area (um2, from the LEF)                   14400           14400           14400           14400
Supplies (V)                               1.2             1.2 and 3.3     1.08            1.08 and 3.0
Delay to PAD at 10 pF, worse edge (ns)     0.55            2.58            0.87            4.19
Supply leakage, PAD low (nA)               51.2            4.1             207             30.6
=========================================  ==============  ==============  ==============  ==============

The tolerant pad is 4.7 times faster into 10 pF at tt but leaks 12 times
as much (6.8 times at ss). Its leakage flows almost all from VDD to VSS,
25.6 nA at tt, through thin-oxide devices only. The kit_leak row (at most 1.0)
is not met, and the kit_delay row, which names 30 pF, has no figure;
both stand on the pending list. Note that the kit's Liberty gives its pad
a ``max_capacitance`` of 4.83 pF, so its 10 pF column already lies past
the kit's own stated limit.

10 Simulation Settings
======================

Every simulation carries the ngspice option ``rshunt=1e14``, a 1e14 ohm
resistor from every node to ground. It gives a gate that a planted fault
leaves on a net of its own a DC path, so that the gate settles instead
of floating. At 1e12 ohm the shunt moved the pad's leakage at 2.5 V by
1.4 % and PG's microvolt lag by up to 17 %, and at 1e13 ohm PG's lag
still moved by 2.4 % at ff, so 1e14 ohm was chosen. The table below
gives the figures of the rx_dc bench with and without it, from
``signoff sim signoff/tp.toml rx_dc`` and the same with
``-D shunt=""`` on 2026-12-20, after G6 was held low. The rx and tx benches printed every
figure with and without the shunt within one unit of its fifth digit, at
tt and ss.

=========================================  =============  =============  =============
Figure, with / without the shunt           tt             ss             ff
=========================================  =============  =============  =============
PAD less NW at 2.5 V (uV)                  1.0289 /       28.393 /       0.27295 /
                                           1.0289         28.393         0.27294
PAD less PG at 2.5 V (uV)                  0.22620 /      1.8871 /       0.13567 /
                                           0.22579        1.8866         0.13534
Current into PAD at 2.5 V (nA)             9.2281 /       119.36 /       3.5500 /
                                           9.2267         119.36         3.5487
Largest current, 0 V to 2.5 V (uA)         3.6235 /       1.9856 /       5.8679 /
                                           3.6235         1.9856         5.8679
Input threshold (share of VDD)             0.44627 /      0.44907 /      0.44318 /
                                           0.44627        0.44907        0.44318
Current ratio to tp_pad_conv               1.9694e8 /     1.8210e7 /     4.4334e8 /
                                           1.9697e8       1.8210e7       4.4350e8
=========================================  =============  =============  =============

The largest change is 0.24 % (PG's lag at ff, 0.33 nV).

11 Conventional Reference
=========================

``tp_pad_conv`` is the buffer that the tolerant pad is measured
against. It has the same frame, pins and pre-driver. Its Po1 (800 um,
64 fingers of 12.5 um) has its body and well on VDD and its gate on PU,
a single No1 (400 um, 32 fingers) drives PAD from PD, and INV1 reads PAD
directly into the same ZN buffer as drawn at first (110 um and 60 um).
With PAD at 2.5 V in receive mode the drain of Po1 forward-biases into
its well on VDD. An ideal source then forces about 1.8 A into the pad at
tt (the ratio in section 5 times the tolerant pad's 9.2 nA), which a real
driver would limit by its own impedance. The same state is the negative
case of the oxide check (``tests/test_oxide.py``): No1 and the NMOS of
INV1 hold 2.5 V from gate to drain or source, and Po1's drain is 1.3 V
forward into its well. Po1's own gate is on PU at VDD, so it sees only
1.3 V. The cell is drawn and passes DRC, LVS, extraction, LEF and
originality, and its Liberty is built beside the tolerant pad's
(section 12).

12 Timing Models
================

Both pad cells have a Liberty library at each corner (``lib/tp_tt.lib``,
``lib/tp_ss.lib`` and ``lib/tp_ff.lib``) and a Verilog model
(``verilog/tp_pad_tol25.v``, ``verilog/tp_pad_conv.v``). The libraries
come from ``tpad.char`` on the netlists that ``signoff extract`` writes,
and the models from ``tpad.verilog``, whose specify delays are the
typical library's entries at the middle slew and the middle load. Delays
run from 50 % to 50 % of VDD and slews from 20 % to 80 %, with a
straight input ramp. Every table holds the slowest side state at each
point. The grids are listed below.

========  ===========================  ====================================
Pin       Slews as an input (ns)       Loads as an output (pF)
========  ===========================  ====================================
I, EN     0.05, 0.3, 1.2
PAD       0.2, 1.0, 4.0                1, 4, 12, 40
ZN                                     0.01, 0.3, 3, 30
========  ===========================  ====================================

PAD is an inout pin whose three_state is EN. Its arcs are I to PAD
(positive unate), the EN to PAD enable (negative unate, from the other
rail) and the EN to PAD disable (positive unate). The disable is timed
from EN's 50 % point until the current that the cell drives into a
source holding PAD at a tenth of VDD from its rail has fallen to a tenth
of its value. PAD does not move, so the figure holds for any load, and
its tables run over EN's slew alone. Their transition is the time in
which that current falls from 80 % to 20 %. ZN has PAD to ZN in receive
mode, the slower of I low and I high, and I to ZN in transmit mode
through PAD, with 1 pF on PAD. The capacitance of PAD is the charge over
a 0 V to VDD swing with EN high, the larger of I low and I high. Leakage
is the power from VDD in each of the six stable states of I, EN and PAD.
Internal energy is the energy from VDD over an edge, less the leakage
and less what VDD gives every load that rises over the edge (its C times
VDD times its rise), so the 1 pF on PAD of the I to ZN runs is left out
too. The settled leakage and pin currents are means over the last
nanosecond of a run, because trapezoidal integration leaves the current
of a source on a large capacitance alternating in sign from step to
step. The figures below were read from the libraries of ``make lib``
of 2026-12-20 (after G6 was held low), as committed in ``lib/``.

=====================================  ===========  ===========  ===========
tp_pad_tol25                           tt           ss           ff
=====================================  ===========  ===========  ===========
I to PAD, 0.3 ns, 12 pF (ns)           0.67 / 0.58  1.03 / 0.87  0.46 / 0.40
I to PAD, 0.3 ns, 40 pF (ns)           1.24 / 1.08  1.93 / 1.68  0.83 / 0.76
PAD slew at 40 pF (ns)                 1.18 / 0.97  1.85 / 1.56  0.76 / 0.70
EN to PAD, 0.3 ns, 12 pF (ns)          0.89 / 0.58  1.36 / 0.88  0.62 / 0.39
EN to PAD off, 0.3 ns (ns)             0.34 / 0.71  0.47 / 1.04  0.26 / 0.51
PAD to ZN, 1.0 ns, 0.3 pF (ns)         0.91 / 0.75  1.20 / 1.22  0.69 / 0.44
PAD capacitance, EN high (pF)          0.673        0.665        0.692
I, EN capacitance (fF)                 42, 40       42, 40       42, 40
Leakage, mean of six states (nW)       24.5         123.9        53.8
=====================================  ===========  ===========  ===========

Delays are given as rise / fall of the output, and for the disable as
low to off / high to off. In a trial of the disable run at tt
(2026-12-20) the cell still drew about 0.2 mA from a PAD held at 0.9 of
VDD for some 3 ns after its current had fallen below the tenth
(0.88 mA), while the clear pulse of receive-mode entry was on. The far
end must therefore wait until the clear pulse has ended, as section 3
states, and not only for the disable delay. The conventional
reference is faster into a load, because its Po1 and No1 are five and
two and a half times wider, and its PAD carries more of their drains.

=====================================  ===========  ===========  ===========
tp_pad_conv                            tt           ss           ff
=====================================  ===========  ===========  ===========
I to PAD, 0.3 ns, 40 pF (ns)           0.59 / 0.57  0.90 / 0.86  0.41 / 0.39
PAD capacitance, EN high (pF)          0.949        0.973        0.931
Leakage, mean of six states (nW)       34.2         242.7        47.8
=====================================  ===========  ===========  ===========

The PAD to ZN arc is characterised with PAD swinging from 0 V to VDD,
as a Liberty input must. The 2.5 V swing of receive mode is covered by
the ``rx`` bench (section 5).

``signoff run`` reads each library with OpenSTA and Yosys, compares its
pins, area and senses with the other views, and simulates again one grid
point of each I to PAD and I to ZN table, the capacitance of I, three
leakage states and the energy of PAD and ZN. It does not drive PAD from
outside, so the EN to PAD, PAD to ZN and EN capacitance figures are not
simulated again there. A hand-written deck (``tests/test_char_hand.py``)
checks five of them at tt against the typical library. It gives 0.747 ns
from PAD rising (1.0 ns slew) to ZN falling with 0.3 pF, against 0.747
ns in the table, 0.894 ns from EN falling (0.3 ns) to PAD rising into 12
pF, against 0.893 ns, 0.709 ns from EN rising (0.3 ns) until the 8.8 mA
that the cell drives into PAD held at 1.08 V falls to a tenth, against
0.709 ns, with that current falling from 80 % to 20 % in 70 ps, against
70 ps, and 0.659 pF of charge over swing into PAD with EN high, against
0.647 pF for a rising PAD. The table figures are those of the libraries
of README section 5.1 (2026-12-21). The EN capacitance and the energy of ZN from
PAD are not compared with a second simulation.

Characterising both cells takes 90 ngspice runs a cell and corner. In
the run of README section 5.1 (commit 8f72c72, 2026-12-21, two cores)
their ngspice processes took 318 s at tt, 304 s at ss and 314 s at ff,
with the tolerant pad's parallel fingers merged.

13 PRBS-7 Slice
===============

``tp_prbs_slice`` generates PRBS-7 (x^7 + x^6 + 1) two bits in every
period of its half-rate clock and serialises them with one multiplexer,
so TXD runs at twice the CLK rate and drives I of a pad. Its RTL is
``rtl/tp_prbs_slice.v``, and OpenROAD places and routes it from the row
cells alone (section 13.1). The ports are listed below.

=======  =========  ================================================
Port     Direction  Function
=======  =========  ================================================
CLK      input      half-rate clock
RST_N    input      asynchronous reset, active low
TXD      output     serial PRBS-7 at twice the CLK rate, to I of the
                    pad below
OE_N     input      output enable of the pad below, active low
EN       output     OE_N carried to EN of the pad below
VDD      supply     1.2 V
VSS      supply     ground
=======  =========  ================================================

The state holds the last seven bits, state[0] the newest, and each
rising edge of CLK adds the next two, state[5] xor state[6] and then
state[4] xor state[5]. Every flip-flop resets to 0, the lock-up state of
the register, so state[0] is stored inverted and reset leaves the state
at 7'b0000001. TXD carries state[1] while CLK is low and, while CLK is
high, a copy of state[0] taken on the falling edge, so the bits leave
in time order and neither multiplexer input changes while it is
selected. Generic synthesis in Yosys gives seven rising-edge and one
falling-edge flip-flop, all reset to 0, one XOR, one XNOR, one
multiplexer and one inverter, and no latch (``tests/test_prbs.py``).

``make prbs`` runs the RTL in Icarus (``tests/tb_prbs_slice.v``) with a
10 ns CLK period and RST_N rising at 12 ns, samples TXD at the centre
of each 5 ns bit from the first rising edge after reset, and compares
the samples with ``tpad.prbs``, the project's LFSR model. During the
first CLK-high phase TXD holds the reset value of the falling-edge
register (0). The sequence starts at the next falling edge, one bit
(half a CLK period) after the first rising edge. Its first 14 bits are
0 0 0 0 0 1 1 0 0 0 0 1 0 1, and in the run of 2026-12-20 all 259 bits
from there on equal the model. With the feedback tap moved to
x^7 + x^5 + 1 (the planted fault ``prbs_tap_moved``), 128 of the 259
bits differ. The testbench also drives OE_N to each level and fails
unless EN follows it.

13.1 Routed Block
-----------------

``make`` synthesises the slice onto the library's row cells with
Yosys and places and routes it with OpenROAD-flow-scripts on the
library's own platform (``make slice``, README section 6). The block is
80 um wide, the pad's pitch, and two rows high, so it sits on the pad's
core edge and covers the pad's core pins. TXD and EN are Metal2 pins on
its bottom edge at the x of the pad's I (6.72 um) and EN (7.56 um), and
CLK, RST_N and OE_N are Metal2 pins on its top edge. VDD and VSS are
Metal4 straps across the block's full height. The figures below are
from ``make`` on 2026-12-21 with the libraries of ``make lib`` of the
same day.

=================================  ==============================================
Figure                             Value
=================================  ==============================================
size                               80 um x 8.00 um, 76 % of the core in cells
cells                              8 tp_dfrq_1, 2 tp_xor2_1, 1 tp_mux2_1,
                                   3 tp_inv_1, 3 tp_clkbuf_4, 7 tp_fill_1,
                                   37 tp_fill_2
detailed routing                   no violation
worst setup slack, tt, 100 MHz     2.35 ns
worst hold slack, tt               0.18 ns
signoff's routed check             every row cell used, DRC clean, LVS matches
=================================  ==============================================

The three clock buffers are the clock root and the buffers of RST_N and
TXD, and EN is a wire from OE_N. ``tests/test_slice_cells.py`` reads
the synthesised and the routed netlists and fails if any instance is
not a cell of this library. ``make picture`` writes a picture of the
routed layout with KLayout to ``build/flow/tp_prbs_slice.png``, which is
not committed.

14 Placement in a Pad Ring
==========================

The pad abuts the kit's I/O cells in a ring. ``tp_ring_seg`` places,
from left to right, ``sg13g2_Filler200``, two ``tp_pad_tol25``,
``sg13g2_IOPadIn`` and ``sg13g2_Filler200``, every cell in R0, which is
the kit's orientation on the south edge of a ring (bond pad at y = 0).
The kit's cells are read by reference from its ``sg13g2_io`` GDS when
``make views`` builds the segment, so the segment's GDS holds them only
under ``build/``. Its schematic (``cells/tp_ring_seg.cdl``) takes the
kit's cells from the kit's SPICE netlist, whose resistors are
subcircuits, because signoff reads the resistors of the kit's CDL as
ideal elements.

In the sign-off run of 2026-12-20 the kit's DRC deck found no error in
the segment, so the cell's NWell, implants and rails meet the kit's
cells, which draw NWell 0.62 um and pSD 0.18 um past their own edges,
within the rules. LVS and extraction of the segment stop, because the
kit's cells tap the substrate from both VSS and IOVSS and signoff takes
such a tap as a wire, so it finds the two rails shorted. That item
stands in the pending list with its reason. ``tests/test_junction.py``
stands in for it with ``tpad.junction``, which extracts the metal and
via stack of the segment in KLayout. Each of VDD, VSS, IOVDD and IOVSS
is one net at a point inside every one of the five cells, and no two of
the segment's fourteen port labels lie on one net. Each pad passes LVS
on its own.

15 Row Cells
============

Seven row cells are drawn on the library's own template, which stands
on the kit's ``CoreSite`` (0.48 um by 3.78 um). Every cell is a whole
number of sites wide, with Metal1 rails 0.44 um wide centred on its
bottom (VSS) and top (VDD) edges. The NWell and pSD bands are those of
the kit's filler, so the cells abut each other and the kit's cells in
every flip. Each cell taps the substrate under its VSS rail and its
well under its VDD rail, so a row needs no tap cell. Signal pins are on
Metal1, each under a vertical Metal2 track of the tech LEF's 0.48 um
pitch. The template is ``layout/row.py``, each cell has its own
generator under ``layout/``, and every rule value is read by name from
the kit's DRC table. The cells are listed below.

=============  ===========================  ======================================  =======  =====  ==========
Cell           Function                     Circuit                                 Devices  Sites  Area (um2)
=============  ===========================  ======================================  =======  =====  ==========
tp_dfrq_1      Q = D on CLK rising,         transmission-gate master and slave,     26       24     43.5456
               Q = 0 while RESET_B is low   each loop closed through a NAND
tp_xor2_1      X = A xor B                  NOR2 of the inputs into an AOI21        10       8      14.5152
tp_mux2_1      X = S ? A1 : A0              select inverter, AOI22, output          12       10     18.1440
                                            inverter
tp_inv_1       Y = !A                       inverter of 1.08 um and 0.72 um         2        3      5.4432
tp_clkbuf_4    X = A, rise and fall         inverter of 1.24 um and 0.70 um into    4        8      14.5152
               delays balanced              one of 4.96 um and 2.96 um (4 fingers)
tp_fill_1      filler                       rails, NWell and pSD, no tap            0        1      1.8144
tp_fill_2      filler                       rails, NWell and pSD, no tap            0        2      3.6288
=============  ===========================  ======================================  =======  =====  ==========

The fillers hold the rails and the NWell and pSD bands and no device,
so the flow fills a row's gaps without breaking the rails or the well.
They carry no tap, because every other cell taps itself. Their LEF
class is ``CORE SPACER``, and their Liberty cells hold only the area
and ``is_filler_cell``, as the kit's fillers do.

The flip-flop's master is transparent while CLK is low. Its node M
drives MB = NAND(M, RESET_B), and a keeper clocked by CLK high closes
the loop. The slave is transparent while CLK is high, and its keeper is
a NAND of SB and RESET_B, so a low RESET_B holds S high and Q low at
either level of CLK. CLK is buffered by two inverters inside the cell.
D reaches the master's transmission gate without an input inverter, so
while CLK is low D carries the master node (6.7 fF at tt, where the
kit's flip-flop shows 1.4 fF). Q is driven from S by an inverter of
1.08 um and 0.72 um.

The cells are characterised by ``tpad.char`` into the same libraries as
the pads, with input slews of 0.02, 0.1 and 0.4 ns and loads of 0.002,
0.01, 0.04 and 0.1 pF, which cover the slice's nets and the 0.04 pF of
a pad's I pin. The flip-flop's constraints are searched at two slews of
each pin (CLK 0.02 and 0.1 ns, D and RESET_B 0.02 and 0.4 ns), as
README section 5 describes. The constraints at slews of 0.02 ns on both
pins are listed below, in ps, from the libraries of ``make lib`` of
2026-12-21 (README section 5.1).

=====================================  ==========  ==========  ==========
tp_dfrq_1                              tt          ss          ff
=====================================  ==========  ==========  ==========
setup, D rising / falling              -5 / 22     -7 / 40     -4 / 14
hold, D rising / falling               48 / 0      82 / -3     34 / 0.5
recovery of RESET_B                    -46         -76         -30
removal of RESET_B                     85          146         53
CLK high / low, least width            157 / 123   257 / 195   101 / 77
RESET_B low, least width               200         313         129
=====================================  ==========  ==========  ==========

The comparison with the kit's cells below was written by ``make
compare`` from the committed typical library and the kit's
``sg13g2_stdcell_typ_1p20V_25C.lib``, and ``tests/test_compare.py``
fails when it no longer matches them. The project's figures are the
table entries that the arcs check of ``signoff run`` simulates again.

.. include:: row_compare.rst

The flip-flop is three sites narrower than the kit's and leaks half as
much, but its clock to Q delay at 10 fF is 23 % (rise) and 35 % (fall)
longer and its output slews are 1.5 and 2 times the kit's. The XOR has
the kit's area, and its A to X delay is 27 % and 50 % longer. The
multiplexer has the kit's area and lies within 9 % of its delays.

16 Verification
================

``signoff run signoff/tp.toml`` is the library's sign-off, and only a run
that ends in SIGNOFF PASS is signed off. The run of 2026-12-20 ended in
SIGNOFF OPEN. Both pad cells pass DRC, LVS, extraction, LEF, originality
and rebuilt views, which include the Liberty and the Verilog models.
Every rx, rx_dc, tx and oxide row passes at its corners, and so do the
liberty and arcs checks at tt, ss and ff. The logic check passes for ZN
and fails for PAD, because its pull on a three-stated output moves at
most 0.11 pF in a step, against 0.65 pF on the tolerant pad's PAD and
0.35 pF on the kit's own I/O cell. ``tests/test_pad_release.py`` stands
in for it with a 10 kohm pull to each rail after a transmitted high and
low, at tt and ss. The kit rows are not met (section 9), and every such
item stands in the pending list ``signoff/pending`` with its reason.

In the run of 2026-12-21, after the core pins were moved onto the
routing grid, the seven row cells pass DRC, LVS, extraction, LEF,
originality and rebuilt views, and the five with logic pass the logic,
liberty and arcs checks at tt, ss and ff, including the arcs check's
runs at each setup, hold, recovery, removal and pulse width, where the
cell must work at the table's time and be disturbed 30 % short of it.
The abutment check places every pair of the row cells and three of the
kit's cells in every flip, with no DRC error. The routed check passes
on the PRBS slice of ``make``, which uses every row cell, with no DRC
error and 258 devices matched in LVS (section 13.1). That run ended in
SIGNOFF OPEN on the items of the pending list alone, as the run of
2026-12-20 did.

Five faults are planted in copies of the pad by the same run, each a
patch that changes the schematic and the layout alike, so that LVS
still passes. They are listed below with what the named row read. A
sixth, ``prbs_tap_moved``, moves the slice's feedback tap, and
``make prbs`` finds 128 of 259 bits different (section 13).

===========================  ==============  ==================================  ==========
Fault                        Row             Reading                             Caught
===========================  ==============  ==================================  ==========
Po5's gate cut               rx_leak_cold    5.1 uA to 6.8 uA against 100 nA     yes
Po5's gate cut               rx_pg_follow    at most 0.0029 mV against 100 mV    no
Po5's gate on VDD            tx_pg_low       0.79 mV (tt), 1.01 mV (ss)          no
Po7's source cut from PAD    rx_nw_follow    197 mV to 512 mV against 100 mV     yes
Po2 and Po4 gates swapped    tx_pg_low       unchanged, both gates are on VDD    no
===========================  ==============  ==================================  ==========

The cut leaves Po5 partly on, and PAD leaks through Po4 and Po5 into VDD,
but Po2 alone holds PG with the pad, so only the leakage row sees it.
With Po5's gate on VDD, No3 alone still pulls PG to within 1 mV of VSS.
The three faults that are not caught stand on the pending list.

The whole of ``.ci/run`` was timed on clean clones under two cores.
After the characteriser's sessions, step limits and merged fingers
(commit 7af5fde, 2026-12-21, ``taskset -c 2,3``) the build and the tests
took 3465 s, within the CI's limit of 60 minutes, while a four-core run
of a later commit shared the machine for the first 38 minutes. Of these,
the characterisation took 19 minutes, the build with the slice's flow 3
minutes, the tests 321 s and the sign-off about 29 minutes, in which the
arcs check ran for 1334 s, the spec check for 1295 s, the logic check
for 1114 s and the planted faults for 425 s, partly at the same time.
The four-core run (commit 73189ba, ``taskset -c 4-7``) took 2251 s.
Before the characteriser was reworked, with the seven row cells and the
routed slice (commit 3e9d7b5, ``taskset -c 0,1``) the build and the tests
took 4900 s, which passed the CI's limit of 60 minutes. Of
these, the characterisation of nine cells at three corners took
39 minutes, ``make`` with the slice's flow about 4 minutes, the tests
329 s and the sign-off about 33 minutes, in which the arcs check ran for
1195 s, the spec check for 1155 s, the logic check for 1102 s, the
planted faults for 748 s and the routed check for 185 s, partly at the
same time. The same commit took 2214 s on six cores beside it. On
2026-12-20, after G6 was held low (commit b4e9dcb), the build and the
tests took 4351 s, with 42 minutes of
characterisation, 5 minutes of tests and about 24 minutes of sign-off,
in which the spec check ran for 1029 s because the tx and oxide benches
also run the falling edge after a settled high. The same commit took
2071 s on six cores, while the two-core run shared the machine for its
first 35 minutes. With the three central row cells
(commit e4fa480) the build and the tests took 3930 s, of which the
characterisation of the five cells at three corners took 39 minutes,
the tests 5 minutes and the sign-off 20 minutes. On six cores the same
commit took 1906 s. With the pads' Liberty alone (commit
2c5a7f4) the build and the tests took 1719 s under two cores. The characterisation of
the three corners took about 785 s of it (section 12), and in the
sign-off the arcs check ran for 430 s, the spec check for 505 s, the
logic check for 70 s and the planted faults for 209 s, partly at the
same time. Before the Liberty (commit fce63b3) the build and the tests
took 1027 s.
