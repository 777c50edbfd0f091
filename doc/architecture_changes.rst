.. ------------------------------------------------------------------
.. architecture_changes.rst    changes to the pad's architecture
.. ------------------------------------------------------------------

=========================================
Changes to the Tolerant Pad Architecture
=========================================

1 Receive Mode After a Transmitted High
=======================================

When ``tp_pad_tol25`` has driven PAD high and EN rises, PU returns to VDD
and No3 lifts PG only to VDD less one NMOS threshold (0.85 V at tt). G3 is
still at VDD, held there by Po5, whose gate is PG, and No4 cannot pull it
down while PAD is at VDD. Po3 therefore stays off, PG never reaches VDD
and Po1 conducts with about 0.35 V of gate drive. In signoff's logic check
of the extracted cell, a 17 kohm pull to ground 5.4 ns after EN rose left
PAD at 1.011 V at tt and 0.871 V at ss, so the pad did not release the
line in receive mode.

A short clear pulse on entry to receive mode removes the fault. The added
devices are listed below (terminals drain, gate, source, body).

=======  ======  =====  =====  =====  =====  ================
Device   Kind    D      G      S      B      W / L (um)
=======  ======  =====  =====  =====  =====  ================
Pd1      pmos    PUD    PU2    VDD    VDD    0.3 / 2.0
Nd1      nmos    PUD    PU2    VSS    VSS    0.3 / 0.5
Pc1      pmos    CL1    ENB    VDD    VDD    2.0 / 0.13
Pc2      pmos    CLR    PUD    CL1    VDD    2.0 / 0.13
Nc1      nmos    CLR    ENB    VSS    VSS    1.0 / 0.13
Nc2      nmos    CLR    PUD    VSS    VSS    2.0 / 1.0
No5      nmos    G3     VDD    G3S    VSS    8.0 / 0.13, 2 fingers
No6      nmos    G3S    CLR    VSS    VSS    0.3 / 1.0
=======  ======  =====  =====  =====  =====  ================

PUD is PU delayed by one slow inverter fed from PU2, and CLR = NOR(ENB,
PUD). CLR rises as soon as EN rises and falls only after PU has risen
and PUD has followed it, so the pulse always outlasts the pre-driver's
own delay. During the pulse No5 and No6 pull G3 down, Po3 turns on and
lifts PG to VDD, and Po5 turns off as PG rises. When EN rises while PAD is
low, PU is already high, PUD stays high and no pulse is made. Nc2 is long
and wide so that its gate loads PUD, which sets the pulse width and keeps
PUD within the rails when PU2 switches.

The schematic-level figures of the change are given below. They were made
by a turnaround deck (transmit high, EN rises at 20 ns, 17 kohm to ground,
then 2.5 V through 50 ohm from 60 ns to 300 ns).

========================================  ======  ======  ======
Figure                                    tt      ss      ff
========================================  ======  ======  ======
CLR pulse width (ns)                      2.18    3.35    1.60
PG 35 ns after EN rises (V)               1.200   1.080   1.320
PAD 35 ns after EN rises, 17 kohm (V)     0.048   0.046   0.054
No5 drain to source, PAD at 2.5 V (V)     1.43    1.49    1.35
No5 drain to source, peak (V)             1.66    1.74    1.55
Ni1 drain to source, peak (V)             1.66    1.77    1.53
PUD lowest (V)                            -0.05   -0.02   -0.10
========================================  ======  ======  ======

The pulse adds one operating condition. After EN rises, the far end may
drive PAD above VDD only once the pulse has ended (datasheet, section 3).
While the pulse is on, Po4 and the stack would fight over G3, and No5
could carry up to PAD across its channel.

No5 holds G3S one threshold below VDD less its subthreshold drop while
PAD is at 2.5 V, so its settled drain-source voltage at ss (1.49 V) lies
only 10 mV inside the specification's 1.5 V. The oxide bench on the
extracted netlist must confirm it. A PMOS that restores G3S to VDD would
gain at most 80 mV and would add a path for current out of PAD.

2 Weak MID and RX Restore
=========================

Pm1 holds MID at VDD while PAD is high, so that No2 never carries more
than PAD less VDD. With Pm1 at 2 / 0.13 um, a receive-mode PAD falling
below VDD less one threshold turns No2 on in reverse, and Pm1 then sources
a few hundred microamperes out of PAD through MID. Pm1 is reduced to
0.3 / 4 um and Pi1 to 0.3 / 8 um, which limit that current to 3.6 uA at tt
and 5.9 uA at ff. The weaker Pi1 restores RX more slowly, so Ni1 is
widened from 4 um to 16 um to keep its peak drain-source voltage at ss
below 1.8 V.

The restores still leave a weak keeper. While RXB is low and PAD lies
between the input threshold and VDD less one threshold, Pm1 feeds PAD
through MID and No2, and Pi1 through RX and Ni1. In signoff's logic check
of the extracted cell, a 17 kohm pull to ground left PAD at 0.710 V at tt
5.4 ns after the pad had been released from a high. A restore that turns
on only once PAD is above VDD would remove it, and none has been found
that keeps every device within its limits.

3 Restore of G3S in Receive Mode
================================

No5 and No6 form the clear stack on G3. With PAD at 2.5 V in receive
mode, G3 follows PAD through Po4 while No5, whose gate is on VDD, lifts
G3S only to VDD less one threshold. G3S then rises further by No5's
subthreshold current alone, so its drain-source voltage falls slowly and
counts as settled while it is still above the specification's 1.5 V. A
receive step to 2.5 V at ss gave 1.576 V 20 ns after the step and
1.525 V once every node had settled (schematic, ``rx_step`` deck), and
1.535 V settled on the extracted cell.

G3S is now joined to MID by one PMOS whenever no clear pulse is on, and
No6 is widened. The devices are listed below.

=======  ======  =====  =====  =====  =====  ================  ================
Device   Kind    D      G      S      B      W / L (um)        Before
=======  ======  =====  =====  =====  =====  ================  ================
Ps1      pmos    G3S    CLR    MID    VDD    2.0 / 0.13        none
No6      nmos    G3S    CLR    VSS    VSS    1.0 / 0.13        0.3 / 1.0
=======  ======  =====  =====  =====  =====  ================  ================

MID is held at VDD by Pm1 while PAD is high, so G3S follows it to VDD
and No5 carries exactly what No2 carries. With PAD low, No4 holds G3 at
PAD, No2 holds MID at PAD and Pm1 is off, so G3S, G3 and MID sit at the
same level and no new path from VDD to PAD exists. Between the input
threshold and VDD less one threshold, Pm1 is the only source of current
out of PAD, as before, and Ps1 only shares it between No2 and the path
through No5 and No4. The keeper current is therefore unchanged. During
the clear pulse CLR is high, Ps1 is off and No6 pulls G3S and G3 down as
before. In transmit mode G3S follows MID to 0 V or VDD with the pad.

No6 was made long and narrow only to lift G3S by its subthreshold
balance, which Ps1 now does. At 1.0 / 0.13 um it pulls G3 down faster,
so PG reaches VDD about three times sooner after EN rises. While G3 is
low and PAD is still at VDD, No4 conducts from PAD into G3, so the pulse
also draws the pad's own charge towards VSS. A pad left to a 50 kohm
pull-down therefore releases in 5 ns to 8 ns instead of 37 ns to 40 ns
(extracted). After the pulse, Ps1 lifts G3S to VDD again and No5 lifts
G3 to VDD less one threshold, which leaves Po3 weakly on while PAD stays
at VDD. PG is then held only by its own charge, and a falling PAD couples
it down through Po1's gate overlap until No4 pulls G3 low again.

Ps1 is wide enough that G3S keeps up with MID on a fast rising pad. At
0.3 um wide, 20 fF of extra wiring on G3S raised No5's peak at ss from
1.73 V to 1.78 V on the schematic, and at 2.0 um the same wiring gave
1.75 V. Ps1 sits in the input stage's PMOS row, because it needs a well
on VDD, and G3S reaches it by a Metal2 riser from the tracking row.

Two other restores were simulated and rejected. A PMOS from VDD to G3S
gated by RXB (0.3 / 8 um) settled No5 at 2.5 V less VDD within 50 ns,
but its gate charge kicked G3S down as RXB fell, so No5 peaked at
1.80 V at ss, and it added 1.9 uA to the keeper current at ff (7.8 uA).
The same PMOS gated by a high-threshold inverter on RX flipped inside the
keeper window at ff and raised the keeper current to 9.8 uA.

The figures of the change are given below, on the schematic and on the
netlist that ``signoff extract`` writes. They are made by
``benches/sizing/run.py --cases`` and by the same command with
``--extracted build/extracted/tp_pad_tol25.spice``, decks ``rx_step``,
``case3``, ``release`` and ``rx_dc``. A settled value is the largest after every
probed node has moved by less than 1 mV in 2 ns.

==========================================  ==========  ==========  ==========  ==========  ==========
Figure                                      tt          ss          ff          tt, ext.    ss, ext.
==========================================  ==========  ==========  ==========  ==========  ==========
No5 drain to source, settled, before (V)    1.472       1.525                   1.479       1.535
No5 drain to source, settled (V)            1.312       1.446                   1.322       1.461
No2 drain to source, settled (V)            1.312       1.446                   1.322       1.461
No5 drain to source, peak, before (V)       1.664       1.745                   1.597       1.679
No5 drain to source, peak (V)               1.646       1.732                   1.618       1.702
No2 drain to source, peak (V)               1.640       1.725                   1.615       1.701
Settling time after the step (ns)           90.8        98.6                    124.6       125.2
PG at VDD after EN rises, before (ns)       1.59        2.64                    2.04        3.53
PG at VDD after EN rises (ns)               0.70        1.02                    0.95        1.46
Release, 50 kohm, before (ns)               28.5        26.5                    39.5        37.5
Release, 50 kohm (ns)                       4.2         6.7                     5.2         8.3
VDD less PG at EN + 5 ns, before (mV)      2.0         7.9                     4.6         6.5
VDD less PG at EN + 5 ns (mV)              0.0         0.2                     -1.7        2.9
Keeper current, largest (uA)                3.62        1.99        5.87        3.62        1.99
==========================================  ==========  ==========  ==========  ==========  ==========

No5 and No2 now settle together, and the ss margin of both lies in
MID's restore by Pm1, which stays weak to bound the keeper current.

4 G6 Held Low While Transmitting
================================

In transmit mode with PAD driven high, No8 and Po8 have VDD on their
gates and on their sources, so both are off and G6 is not driven. G6
leaks up towards PAD through Po8, Po6 turns off and NW floats, and the
next falling edge pulls NW down through Po1's drain junction. The tx
bench now starts one falling edge from the settled high, with I high at
the operating point. On the extracted cell that edge took NW 192 mV (tt),
186 mV (ss) and 188 mV (ff) below VDD, against the 100 mV of tx_nw_hold,
with G6 at VDD before the edge.

G6 is now pulled to VSS whenever the cell transmits. The devices that
changed or were added are listed below (terminals drain, gate, source,
body).

=======  ======  =====  =====  =====  =====  ================  ================
Device   Kind    D      G      S      B      W / L (um)        Before
=======  ======  =====  =====  =====  =====  ================  ================
No8      nmos    G6     PU     PAD    VSS    0.3 / 0.13        gate on VDD
No9      nmos    G6     VDD    G6S    VSS    1.0 / 0.13        none
No10     nmos    G6S    ENB    VSS    VSS    1.0 / 0.13        none
Ps2      pmos    G6S    ENB    MID    VDD    2.0 / 0.13        none
=======  ======  =====  =====  =====  =====  ================  ================

No9 and No10 form a stack like No5 and No6. While ENB is high, they hold
G6 at VSS and Po6 holds NW on VDD, whatever PAD did before. In receive
mode No10 is off and Ps2 joins G6S to MID, which Pm1 holds at VDD while
PAD is high, so No9 carries exactly what No2 carries. With PAD low, No8
holds G6 at PAD, No2 holds MID at PAD and Pm1 is off, so no path from
VDD to PAD is added.

No8's gate moves from VDD to PU. PU is low only in transmit mode with I
high, which is exactly when the stack holds G6 low with PAD at VDD. With
No8's gate left on VDD, No8 conducts from PAD into G6 against the stack
and the settled transmitted high draws 80 uA from VDD at tt (131 uA at
ff). In receive mode and in a transmitted low PU is at VDD, and No8 acts
as it did before.

Ps2 is as wide as Ps1 for the same reason. G6S must follow MID on a fast
receive edge to 2.5 V, and the riser that carries G6S from the tracking
row to the pre-driver rows adds wiring. With 8 fF on G6S, No9 peaked at
1.766 V at ss with Ps2 at 1.0 um and at 1.751 V at 2.0 um.

The schematic figures of the change are given below. They were made by
``benches/sizing/run.py --cases`` with the ``tx_hold`` deck, which
starts from the operating point with I high and lets I fall once.

==============================================  ==========  ==========  ==========
Figure                                          tt          ss          ff
==============================================  ==========  ==========  ==========
G6 before the edge, before the change (V)       1.200       1.080       1.320
G6 before the edge (V)                          < 0.001     < 0.001     < 0.001
NW below VDD on the edge, before (mV)           224         207         225
NW below VDD on the edge (mV)                   1.8         1.6         1.8
VDD current, transmitted high, settled (uA)     0.02        0.13        0.04
No9 drain to source, peak (V)                   1.65        1.74
No9 drain to source, settled (V)                1.31        1.45
==============================================  ==========  ==========  ==========

Three other fixes were simulated and rejected. The figures are schematic
figures at the corner named.

================================================  ==============================================
Alternative                                       Result
================================================  ==============================================
No9 and No10 alone, G6S floating in receive mode  No9 settles at 1.58 V and peaks at 1.80 V at
                                                  ss with PAD at 2.5 V, above 1.5 V and at the
                                                  1.8 V bound.
G6S restored from VDD by a PMOS gated by ENB      With PAD low in receive mode, VDD feeds PAD
                                                  through the PMOS, No9 and No8 (82 uA at tt in
                                                  the DC sweep, against 10 uA).
No8's gate left on VDD                            80 uA from VDD at tt in a settled transmitted
                                                  high.
================================================  ==============================================

The change costs charge on entry to receive mode. When EN rises after a
transmitted high, G6 and G6S rise from VSS towards VDD less one
threshold, and part of that charge comes from MID, which only the weak
Pm1 restores. In the ``entry`` deck of the sizing runner, where the far
end drives PAD to 2.5 V 5 ns after EN rises, MID falls to 0.78 V at ss
(1.00 V before the change), and No2 and No9 carry up to 1.60 V for about
35 ns while Pm1 restores MID. On the extracted cell the same deck gives 0.87 V, 1.54 V and
38 ns (1.05 V, 1.43 V and none before), much as a receive step from 0 V
leaves No2 at 1.58 V 30 ns after the step. The peak stays below 1.8 V, and no node is settled before
MID has returned (1.45 V at the first settled point). With 8 fF of extra
wiring on G6S, a Po6 of 20 um raised MID's lowest level only from 0.77 V
to 0.85 V and cut the time above 1.5 V from 37 ns to 34 ns, so Po6 was
left at 60 um.
