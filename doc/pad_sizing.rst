.. ------------------------------------------------------------------
.. pad_sizing.rst    schematic sizing of tp_pad_tol25
.. ------------------------------------------------------------------

================================
tp_pad_tol25: Schematic Sizing
================================

1 Design
========

The devices of ``tp_pad_tol25`` started from the first sizes of the
architecture ("Tolerant Pad and PRBS Slice for IHP SG13G2: Architecture",
section 2.1). They were then re-sized on the schematic
(``cells/tp_pad_tol25.cdl``) with the kit's MOS models at tt and ss, and
the topology and nets were left unchanged. Every figure in this document
is a schematic-level figure without parasitics. The sign-off benches run
later on the extracted netlist and their figures replace these.

The output stage was made smaller because it had about twice the drive
that the slew limit needs at ss. The weak restoring devices Pm1 and Pi1
were made long and narrow to bound the current out of PAD in receive
mode. The floating N-well devices were re-balanced so that NW holds VDD
on a falling PAD edge in transmit mode without lagging a rising PAD in
receive mode.

2 Size Changes
==============

The devices whose size changed are listed below. Sizes are total width
over length in um, with the number of fingers. The deck named in the last
column is the one that gave the figure in the reason.

======  ==================  ==================  ============================================  ===========
Device  Old W / L (ng)      New W / L (ng)      Reason                                        Deck
======  ==================  ==================  ============================================  ===========
Po1     240 / 0.13 (48)     160 / 0.13 (32)     Rising slew at ss was 1.41 ns against         ``tx.cir``
                                                3.0 ns. At 160 um it is 2.04 ns, which
                                                leaves room for layout parasitics. With
                                                No1 and No2 the charge from VDD on a
                                                falling edge drops from 3.0 to 1.8 pC at
                                                ss.
No2     200 / 0.13 (40)     140 / 0.13 (28)     Falling slew at ss was 1.23 ns against        ``tx.cir``
                                                3.0 ns. It is now 1.70 ns.
No1     200 / 0.13 (40)     140 / 0.13 (28)     Kept equal to No2, its series partner.        ``tx.cir``
Pm1     2 / 0.13 (1)        0.3 / 4.0 (1)       With PAD between the input threshold and      ``rx_dc.cir``
                                                VDD less one threshold, Pm1 sources current
                                                out of PAD through MID and No2. The peak
                                                was 359 uA at tt and 602 uA at ff against
                                                10 uA. It is now 3.6 uA at tt and 5.9 uA at
                                                ff, together with Pi1.
Pi1     0.5 / 0.5 (1)       0.3 / 8.0 (1)       The same path through RX and Ni1.             ``rx_dc.cir``
Po6     20 / 0.13 (4)       60 / 0.13 (12)      NW fell 173 mV below VDD on the falling PAD   ``tx.cir``
                                                edge at 1 MHz against 100 mV, because G6
                                                drifts up while PAD is high and Po6 is
                                                nearly off when the edge comes. The wider
                                                device holds NW harder, and its larger gate
                                                slows the drift of G6.
No8     1 / 0.13 (1)        0.3 / 0.13 (1)      Its subthreshold current from PAD is what     ``tx.cir``
                                                lifts G6 while PAD is high in transmit
                                                mode. A longer device is worse, because it
                                                pulls G6 down more slowly on the falling
                                                edge (0.3 / 0.26 um gave 125 mV at tt).
Po8     1 / 0.13 (1)        8 / 0.13 (2)        G6 must follow a rising PAD past the larger   ``rx.cir``
                                                gate of Po6. With Po8 at its first size,
                                                PAD led NW by 0.82 V at tt on a rising
                                                edge in receive mode. It now leads by
                                                0.60 V (0.51 V with the first sizes).
No6     0.3 / 1.0 (1)       1.0 / 0.13 (1)      Its narrow size lifted G3S by subthreshold    ``case3.cir``
                                                balance, which Ps1 now does. The wider
                                                device clears G3 faster, and PG reaches VDD
                                                1.02 ns after EN rises at ss instead of
                                                2.64 ns.
Ps1     none                2.0 / 0.13 (1)      Added, joining G3S to MID outside the clear   ``rx_step.cir``
                                                pulse, so that No5 settles at 1.446 V at ss
                                                instead of 1.525 V. At 0.3 um, extra wiring
                                                on G3S raised No5's peak by 50 mV.
MPZ2    110 / 0.13 (22)     154 / 0.13 (22)     On the extracted cell at ss, ZN rose 2.0 ns   rx bench
                                                after a falling PAD edge began and took
                                                2.9 ns from 10 % to 90 % of VDD, so at
                                                100 MHz it reached 0.909 of VDD when the
                                                next edge came, against 0.95. It now
                                                reaches 0.981.
MNZ1    4 / 0.13 (1)        6 / 0.13 (2)        Drives the wider MPZ2 gate. With MPZ2 alone   rx bench
                                                widened the level was 0.978.
======  ==================  ==================  ============================================  ===========

Ps1 is a change of topology, recorded with its reasons in the project's
record of architecture changes (section 3). So are No9, No10 and Ps2,
which hold G6 low while the cell transmits, and No8's gate, which moved
from VDD to PU (section 4 of the same record). With G6 held low, the
sizes of Po6 and No8 above no longer set NW's hold in transmit mode.

The devices of the G6 hold were sized on trial copies of the schematic
with ``benches/sizing/run.py --cdl`` and its ``rx_step``, ``tx_hold``
and ``entry`` decks, with a capacitor on G6S standing in for the riser
that carries it to the pre-driver rows. The runs are listed below.

=======  ==================  ==========================================  ==================
Device   Size tried          Figure                                      Result
=======  ==================  ==========================================  ==================
Ps2      0.5 / 0.13          No9 peak at ss, 15 fF on G6S                1.862 V
Ps2      1.0 / 0.13          No9 peak at ss, 8 fF on G6S                 1.766 V
Ps2      2.0 / 0.13          No9 peak at ss, 8 fF on G6S                 1.751 V (drawn)
No8      1.0 and 2.0 / 0.13  MID's lowest level at ss, ``entry`` deck    0.791 V and 0.805 V
                                                                         (0.774 V at 0.3 um)
Po6      40 and 20 / 0.13    the same                                    0.803 V and 0.853 V
No9      1.0 / 0.13          G6 before the edge, ``tx_hold`` deck        below 1 uV at every
No10     1.0 / 0.13                                                      corner (drawn)
=======  ==================  ==========================================  ==================

No8 and Po6 kept their sizes, because neither moved MID's dip enough to
keep No2 below 1.5 V while Pm1 restores MID.

Pm1, Pi1 and No8 were first sized at 0.15 um wide. They are drawn at
0.3 um, because the project's device generator puts its contacts on a
straight active, which needs 0.30 um. Pm1 and Pi1 keep the W/L of the
narrow sizes. The wider Pm1 and Pi1 add gate load on RXB, which lengthens
the receive delay at ss from 2.32 ns to 2.52 ns.

The ZN buffer was widened after the sign-off rx bench was written, and
its figures come from that bench on the extracted cell
(``signoff sim signoff/tp.toml rx --corner ss``, 2026-12-20). The bench
reads a 100 MHz level where the next edge starts, which this schematic
runner does not, and it reads the extracted cell's larger load on ZN1.
The trial sizes scaled the fingers of the extracted netlist and ran its
100 MHz deck at ss: MPZ2 at 154 um gave 0.978, with MNZ1 at 6 um 0.981,
and with both at 176 um and 8 um 0.992.

No other device changed. The pre-driver and the gate-tracking devices
met their figures at the first sizes. A wider No4 or Po3
was tried to shorten the time that PG spends at VDD less one threshold on
a falling edge, and it slowed the rising edge more than it saved in
crowbar charge.

3 Figures Against the Specification
===================================

The table below gives the figures of the re-sized schematic beside the
specification's limits. They are made by

.. code-block:: sh

   .venv/bin/python benches/sizing/run.py --cases

which writes ``build/sizing/figures.json`` and prints the same table
(run of 2026-12-20, after G6 was held low while transmitting). A
delay or slew is the worse of the two edges and of the 1 MHz and 100 MHz
runs. A level is taken from the 1 MHz run at the end of a half period,
where every node has moved by less than 1 mV in the last 2 ns. Figures
bounded by a maximum alone are magnitudes. The rx_dc rows are also run at
ff, because the leakage rows name that corner.

===============  ==================  ==========  ==========  ==========  ============
Row              Figure              tt          ss          ff          Limit
===============  ==================  ==========  ==========  ==========  ============
tx_delay         pad_delay_ns        0.91        1.44                    max 2.5
tx_slew          pad_slew_ns         1.32        2.04                    max 3.0
tx_pg_low        pg_low_mv           0.0006      0.0011                  max 10
tx_nw_hold       nw_dev_mv           7.4         6.0                     max 100
tx_pad_high      pad_high_frac       1.000       1.000                   min 0.95
tx_pad_low       pad_low_frac        < 0.001     < 0.001                 max 0.05
rx_delay         zn_delay_ns         1.49        2.11                    max 3.0
rx_zn_high       zn_high_frac        1.000       1.000                   min 0.95
rx_zn_low        zn_low_frac         < 0.001     < 0.001                 max 0.05
rx_nw_follow     nw_lag_mv           0.001       0.029       < 0.001     max 100
rx_pg_follow     pg_lag_mv           < 0.001     0.002       < 0.001     max 100
rx_leak_cold     pad_leak_na         9.5                     3.9         max 100
rx_leak_hot      pad_leak_na                     120.3                   max 2000
rx_leak_peak     peak_leak_ua        3.62        1.99        5.87        max 10
rx_threshold     vth_frac            0.446       0.449                   0.35 to 0.65
===============  ==================  ==========  ==========  ==========  ============

With the first sizes, rx_leak_peak read 359 uA (tt), 209 uA (ss) and
602 uA (ff), and tx_nw_hold read 173 mV (tt) and 172 mV (ss). Every other
row passed at the first sizes. Before G6 was held low, tx_nw_hold read
69.7 mV (tt) and 67.3 mV (ss) on the pulse runs and 224 mV (tt) and
207 mV (ss) on the falling edge after a settled high (``tx_hold`` deck),
which now gives 1.8 mV and 1.6 mV. The tx_nw_hold figures above include
that edge. rx_leak_ratio needs ``tp_pad_conv`` and is
not part of these runs.

4 Other Figures
===============

The sizing also watched the figures below, which no row of the sizing
runs bounds. The channel and junction figures are bounded by the oxide
bench, which runs on the extracted netlist.

==============================================  ==========  ==========  ==============
Figure                                          tt          ss          Deck
==============================================  ==========  ==========  ==============
Charge from VDD per rising edge (pC)            37.5        33.7        ``tx.cir``
Excess over the load charge, rising edge (pC)   1.51        1.28        ``tx.cir``
Charge from VDD per falling edge (pC)           2.12        1.83        ``tx.cir``
No2 drain to source, peak (V)                   1.64        1.72        ``rx.cir``
No2 drain to source, settled at 1 MHz (V)       1.30        1.43        ``rx.cir``
No5 drain to source, peak (V)                   1.65        1.73        ``rx_step.cir``
No5 drain to source, settled (V)                1.31        1.45        ``rx_step.cir``
PAD over NW, peak on a rising edge (V)          0.59        0.60        ``rx.cir``
PAD level where ZN crosses VDD/2 (V)            0.535       0.485       ``rx_dc.cir``
==============================================  ==========  ==========  ==============

Charges are taken from the 1 MHz runs and peaks from both rates. The
charge per edge includes the pre-driver's switching charge. The load
takes 30 pF times the PAD swing on a rising edge, and the rest is the
excess, which is mostly crowbar current through Po1 while PG is at VDD
less one threshold.

5 Testbenches
=============

The decks are in ``benches/sizing/``. The runner converts the CDL to an
ngspice netlist (each M device becomes a call of the kit's subcircuit),
writes the corner into ``setup.inc`` and runs every deck single-threaded
with ``ngspice -b`` in its own folder under ``build/sizing/``, next to a
copy of the kit's ``.spiceinit``. The stimuli are listed below.

=============  =============================================  ==========  ==============
Deck           Stimulus                                       Load        Largest step
=============  =============================================  ==========  ==============
``tx.cir``     EN = 0, I square wave 0 to VDD, 0.1 ns edges,  30 pF on    200 ps (1 MHz),
               1 MHz (2 periods) and 100 MHz (4 periods)      PAD         20 ps (100 MHz)
``rx.cir``     EN = VDD, PAD pulsed 0 to 2.5 V through        30 pF on    as ``tx.cir``
               50 ohm, 1 ns edges, 1 MHz and 100 MHz          ZN
``rx_dc.cir``  EN = VDD, PAD swept 0 to 2.5 V and back in     none        DC
               10 mV steps
=============  =============================================  ==========  ==============

The review cases (``--cases``) add the decks below at tt and ss, and
``tx_hold.cir`` also at ff.

================  ===========================================  ==========  ==============
Deck              Stimulus                                     Load        Largest step
================  ===========================================  ==========  ==============
``case1.cir``     EN = VDD, PAD pulled from VDD to 0 V         none        100 ps
                  through 10 kohm
``case1_dc.cir``  EN = VDD, PAD swept from 0 V to VDD and     none        DC
                  back in 10 mV steps
``case3.cir``     transmit high, EN rises at 20 ns, 2.5 V      50 ohm      20 ps
                  through 50 ohm from 30 ns
``rx_step.cir``   EN = VDD, one step of PAD from 0 to 2.5 V    50 ohm      100 ps
                  in 1 ns, held for 390 ns
``release.cir``   transmit high, EN rises at 20 ns, PAD left   50 kohm,    50 ps
                  to a 50 kohm pull-down                       30 pF on
                                                               ZN
``tx_hold.cir``   transmit mode, I high from the operating     30 pF       20 ps
                  point, then I falls at 10 ns
``entry.cir``     transmit high, EN rises at 5 ns, 2.5 V       50 ohm,     20 ps
                  through 50 ohm from 10 ns                    30 pF on
                                                               ZN
================  ===========================================  ==========  ==============

``--extracted build/extracted/tp_pad_tol25.spice`` runs the same decks on
the netlist that ``signoff extract`` writes, in place of the schematic.

Every transient figure is taken from the last full period of its run. A 1 MHz run
repeated with a 20 ps step agreed with the 200 ps run within 4 ps in
delay and slew and within 1.1 mV in NW. The corners are tt (1.20 V,
25 degC), ss (1.08 V, 125 degC) and ff (1.32 V, -40 degC) from the locked limits. The
eleven runs take about 50 core-seconds together.

6 Limitations
=============

G6 is held low while the cell transmits, so NW's hold on a falling edge
no longer depends on how long PAD was high. The cost is charge taken from
MID on entry to receive mode. In the ``entry`` deck MID falls to 0.78 V
at ss, and once 2.5 V arrives No2 and No9 carry up to 1.60 V for 35 ns
while Pm1 restores MID (the record of architecture changes, section 4).

Pm1 is now too weak to restore MID within one edge. On a rising PAD edge
MID follows PAD through No2 to VDD less one threshold, and Pm1 then
needs about 90 ns at ss before MID moves by less than 1 mV in 2 ns.
The peak drain-to-source voltage of No2 is therefore 1.72 V at ss,
against the specification's 1.8 V peak bound, and at 100 MHz MID does
not settle within a half period. The peak changed by less than 10 mV
between a Pm1 of 0.15 / 4 um and one of 0.15 / 1 um. Only the first
size brings it down (to 1.57 V at ss), and that size breaks
rx_leak_peak.

At ss and 100 MHz, ZN reaches only 0.935 VDD by the end of a 5 ns half
period, so the receive levels hold for the 1 MHz run alone.
