.. ------------------------------------------------------------------
.. architecture_changes.rst    changes to the pad's architecture
.. ------------------------------------------------------------------

=========================================
Changes to the Tolerant Pad Architecture
=========================================

1 Receive mode after a transmitted high
=======================================

When ``tp_pad_tol25`` has driven PAD high and EN rises, PU returns to VDD
and No3 lifts PG only to VDD less one NMOS threshold (about 0.85 V at tt).
G3 is still at VDD, held there by Po5, whose gate is PG, and No4 cannot
pull it down while PAD is at VDD. Po3 therefore stays off, PG never
reaches VDD and Po1 (160 um) conducts with about 0.35 V of gate drive. A
17 kohm pull to ground leaves PAD at 1.107 V at tt and 0.975 V at ss
(signoff's logic check of the extracted cell), so the pad does not release
the line in receive mode.

The change adds a short clear pulse on the rising edge of EN. The devices
are listed below.

=======  ======  =====  =====  =====  =====  ================
Device   Kind    D      G      S      B      W / L (um)
=======  ======  =====  =====  =====  =====  ================
Pd1      pmos    ED     ENB    VDD    VDD    0.3 / 1.0
Nd1      nmos    ED     ENB    VSS    VSS    0.3 / 1.0
Pc1      pmos    CL1    ENB    VDD    VDD    2.0 / 0.13
Pc2      pmos    CLR    ED     CL1    VDD    2.0 / 0.13
Nc1      nmos    CLR    ENB    VSS    VSS    1.0 / 0.13
Nc2      nmos    CLR    ED     VSS    VSS    1.0 / 0.13
No5      nmos    G3     VDD    G3S    VSS    2.0 / 0.13
No6      nmos    G3S    CLR    VSS    VSS    2.0 / 0.13
=======  ======  =====  =====  =====  =====  ================

ED is EN delayed by one slow inverter fed from ENB. CLR = NOR(ENB, ED) is
high from the moment EN rises until ED follows, about 1 ns. During that
time No5 and No6 pull G3 to VSS, Po3 turns on and lifts PG to VDD, and Po5
turns off as PG rises. After the pulse G3 is left low, as it is in receive
mode whenever PAD has been low, and Po4 takes it to PAD if PAD later rises
above VDD. No5 keeps No6 below VDD less one threshold, so neither device
carries more than VDD across any pair of terminals while PAD is at or
below VDD.

The pulse adds one operating condition. After EN rises, the far end may
drive PAD above VDD only after 5 ns. Inside that time Po4 and the stack
would fight over G3 and No5 could see up to PAD across its channel.

2 Weak MID restore
==================

Pm1 holds MID at VDD while PAD is high, so that No2 never carries more
than PAD less VDD. With Pm1 at 2 / 0.13 um, a receive-mode PAD falling
below VDD less one threshold turns No2 on in reverse, and Pm1 then sources
a few hundred microamperes out of PAD through MID. Pm1 is reduced to
0.3 / 4 um, which limits that current to a few microamperes and still
restores MID between edges at 1 MHz. Pi1 is reduced to 0.3 / 8 um for the
same reason.
