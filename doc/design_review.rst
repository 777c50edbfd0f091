.. ------------------------------------------------------------------
.. design_review.rst    architecture review findings and their coverage
.. ------------------------------------------------------------------

==================================
tp Library: Design Review Findings
==================================

1 Findings
==========

This table carries the findings of the review of the library's architecture
("Tolerant Pad and PRBS Slice for IHP SG13G2: Architecture"). The review was
made on the plan alone, before any design work, and each finding was worked
through a concrete case by reading, without simulation. Every finding has been
fixed in the plan or is kept with its reason. The last column names the
bench, row or test that must show the fix. The rx_dc, rx and tx benches
run on the extracted tp_pad_tol25 in every sign-off run, and so do the
oxide and abuse benches. The loopback benches are not written yet, so
those rows name the release that brings them. Every coverage item that is still missing stands on the
pending list.

The findings are listed below in order of severity.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Receive mode at ss, with PAD stepping from 0 V to 2.5 V and 30 pF on
       ZN. Ni1 cuts RX off near 0.63 V, which leaves the NMOS of INV1 with
       only 0.2 V of overdrive. ZN then takes 8 ns to 15 ns to reach VDD/2,
       which is longer than the 5 ns half period at 100 MHz.
     - high
     - INV1 is kept small and skewed towards a low threshold, and it drives
       only Pi1 and a two-inverter ZN buffer. The rx_delay limit was
       tightened from 6 ns to 3 ns. The buffer's last stage started at
       110 um (PMOS) and 60 um (NMOS). On the extracted cell at ss, ZN then
       reached only 0.909 of VDD by the end of a 100 MHz half period, so
       the PMOS was widened to 154 um and its driver to 6 um (the project's
       pad sizing record, section 2). ZN now crosses VDD/2 2.23 ns after
       PAD at ss and reaches 0.981 of VDD.
     - rx bench at 1 MHz and 100 MHz, tt and ss, rows rx_delay, rx_zn_high
       and rx_zn_low, in every sign-off run.
   * - R2
     - Receive mode at ss after a rising edge. MID has nothing to restore
       it and rests one threshold below VDD, so No2 holds about 1.87 V from
       drain to source. The header of the kit's thin-oxide model file gives
       1.5 V as the maximum.
     - high
     - Pm1 (VDD to MID, gate on RXB) holds MID at VDD while PAD is high.
       The drain-source limit is split into 1.5 V settled and 1.8 V peak.
       The schematic contains Pm1, now at 0.3 / 4 um after the second review (section 2, case 1).
     - oxide bench at tt, ss and ff, rows channel_settled and channel_peak,
       judged by the project's oxide check ``tpad.oxide``. At ss No2 and
       No5 settle at 1.464 V against 1.5 V, and Ni1 peaks at 1.775 V
       against 1.8 V on a 100 MHz rising edge (datasheet, section 8).
   * - R3
     - Loopback at any rate. ZN is the complement of PAD, and a complemented
       PRBS-7 stream is not a shift of the true one, so an XOR checker flags
       127 errors in 127 bits. A self-synchronising checker would also pass
       an RXD stuck at one level.
     - high
     - A tp_inv_1 is placed at the checker's input. A run passes only when
       ERR stays low, the sampled stream equals the LFSR model bit for bit
       and RXD toggles at least 60 times.
     - loop bench, rows loop_errors_2 and loop_errors_200, and a test case
       with RXD held low that must fail. Neither exists yet. Both come with
       release 3.
   * - R4
     - EN falls while PAD is held at 2.5 V, and No3 pulls PG to 0.1 V, so
       Po1 sees 2.4 V from gate to drain. Or VDD ramps up from 0 V with PAD
       at 2.5 V, and every device whose gate is on VDD sees 2.5 V. No
       sizing can prevent either.
     - high
     - No circuit fix. Both are excluded by two operating conditions in the
       datasheet: EN may fall only with PAD at or below VDD, and VDD must
       be up before PAD rises above it. The oxide bench switches EN with
       PAD at 0 V and 1.2 V only. The datasheet states both conditions
       (section 3).
     - abuse bench, rows abuse_turnaround and abuse_powerup, which gate
       nothing. EN falling with PAD at 2.5 V gives 1.71 V to 1.83 V from
       gate to well on Po1 and Po5, and VDD ramping up gives 2.5 V on
       every device whose gate is on VDD and whose channel touches PAD.
   * - R5
     - Receive mode with a fast rising PAD. Po7 conducts only once PAD
       exceeds VDD by a PMOS threshold, so the drain of Po1 leads NW by at
       least 0.41 V on every edge. A 0.3 V forward bound applied at every
       time point cannot be met by this circuit.
     - high
     - The 0.3 V bound applies to settled values only. The transient forward
       peak is printed against 0.6 V in a row that gates nothing.
     - oxide bench, rows junction_forward (binding) and
       junction_forward_peak (gates nothing). The settled forward bias is
       at most 0.093 V (ff), and the peak on a rising receive edge is
       0.55 V to 0.59 V on every PMOS with a terminal on PAD, Po1's drain
       among them, against the 0.6 V of the row that gates nothing.
   * - R6
     - A locked rate-sweep row would make CI run the sweep at every corner,
       which is 25 to 33 loopback runs and 101 to 117 minutes on two cores.
       The ff corner was not budgeted for the pad benches either.
     - high
     - The rate sweep is not a locked row (the locked limits hold no such
       row) and runs in ``make study``. CI runs the loopback at 2 Mb/s and
       200 Mb/s at tt and ss only. The delay and level rows name tt and ss.
       The budget is counted in core-minutes.
     - The CI run timed under ``taskset -c 0,1`` once per release, with the
       figure in the datasheet. A first timing with release 1 partly
       built took 229 s for the build and the tests. ``make study`` does
       not exist yet and comes with release 3.
   * - R7
     - Po5's gate cut, with the rshunt in place. The gate rests near VSS,
       Po5 is stuck on, PG still reaches 0 V in transmit mode and tx_pg_low
       passes. If the cut gate charges high instead, PG settles within a few
       millivolts of 0 V against the 10 mV limit.
     - medium
     - The cut is entered twice, once naming rx_pg_follow and once naming
       rx_leak_cold, because the stuck-on Po5 shows in receive mode. A third
       entry ties the gate to VDD and names tx_pg_low. Its outcome is
       recorded whether it is caught or not. In the drawn cell the cut
       gate (shunted by 1e14 ohm) leaves Po5 partly on, and PAD at 2.5 V
       leaks 6.8 uA (tt) through Po4 and Po5 into VDD, while Po2 still
       holds PG within 3 uV of PAD. The leak entry catches the cut and
       the PG entry does not. With the gate on VDD, PG settles at 0.79 mV
       (tt) and 1.01 mV (ss) in transmit mode against 10 mV, and the
       entry is not caught.
     - The three Po5 fault entries, run in every sign-off run. The two that
       are not caught stand on the pending list with their figures.
   * - R8
     - Po1 at 800 um keeps 0.09 V of overdrive on every falling edge,
       because No3 lifts PG only to VDD less one threshold. This draws 10 mA
       to 27 mA of crowbar current. Po1 is also five to seven times wider
       than a 3 ns slew at ss needs, and its leakage at ff takes most of the
       100 nA bound.
     - medium
     - Po1 started at 240 um and No1 and No2 at 200 um each, and the
       sizing brought them to 160 um and 140 um. The tx bench meters Po1
       and No1 and prints the charge that they pass together on one falling
       and one rising edge. At tt Po1 passes 0.69 pC on a falling edge,
       about 0.73 mA for about 1 ns, and none on a rising edge, which a
       hand estimate in the datasheet matches. A PG pull-up controlled by
       the pre-driver is left to the design study.
     - tx bench, rows tx_delay and tx_slew at tt and ss, rx_dc bench, row
       rx_leak_cold at ff, and the crowbar figures in the datasheet
       (section 4).
   * - R9
     - The area goals were rounded below the kit's own areas (5.44 against
       5.4432 um2, 18.14 against 18.144 um2). A cell exactly as small as the
       kit's would fail, and an inverter one site narrower cannot be drawn.
     - medium
     - The goals hold the kit's exact areas: 5.4432, 14.5152, 18.144 and
       48.9888 um2. The locked limits contain these values.
     - goals check of the sign-off run. In the run of 2026-12-21 every
       row cell with a goal meets it, tp_inv_1 and tp_clkbuf_4 at exactly
       the kit's 5.4432 and 14.5152 um2.

One case was kept without change. Swapping the gate nets of Po2 and Po4 leaves
the netlist unchanged, because both gates are on VDD. Its fault entry is still
written and stays on the pending list as a fault that changes nothing. The
topology is not changed to make the fault visible, because a design is never
weakened or altered for the sake of a test.

2 Cases from the second review
==============================

The cases below were found by reading the plan and the specification. Each
was then worked by the shortest simulation that shows it, on the
schematic at tt and ss (``benches/sizing/run.py --cases``), and by the
logic check of the sign-off run on the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 4 42 8 26 20

   * - No.
     - Case
     - Severity
     - Status and fix
     - Covered by
   * - 1
     - Receive mode, PAD falling from 1.2 V through 10 kohm. RXB is low, so
       Pm1 is on and No2 conducts with its gate at VDD, and current flows
       from VDD through Pm1, MID and No2 out of PAD. With the first sizes
       PAD stalled at 0.764 V at tt with 76 uA out of it, and the DC peak
       was 359 uA at tt and 602 uA at ff against 10 uA.
     - high
     - Still open, and listed. Pm1 is 0.3 / 4 um and Pi1 0.3 / 8 um,
       which cut the DC peak to 3.6 uA at tt and 5.9 uA at ff, and PAD now
       falls to 0.1 mV through 10 kohm on the schematic. The few
       microamperes that remain still hold PAD near VDD less one threshold
       against the logic check's pull on the extracted cell (0.71 V at tt
       after 5.4 ns). Ni1 was widened to 16 um so that its peak
       drain-source voltage at ss stays at 1.77 V.
     - case1 and rx_dc sizing decks; logic check of the sign-off run,
       pending as ``tp:logic:tp_pad_tol25/*/verilog/PAD``; row rx_leak_peak,
       whose extracted bench is pending.
   * - 2
     - The loopback rows run at 100 Mb/s, whose fastest pattern (1010) is a
       50 MHz square wave, while the paper's 100 MHz and the pad benches
       use 5 ns per level. A link that first fails at 125 Mb/s would pass
       loop_errors_100 and be reported as meeting the 100 MHz target.
     - medium
     - Fixed in the specification. The locked rows are now
       loop_errors_2 and loop_errors_200 (the paper's 1 MHz and 100 MHz
       square waves), and slice_errors runs at 200 Mb/s. The loopback is
       not built yet.
     - rows loop_errors_2, loop_errors_200 and slice_errors, pending until
       release 3 and release 2 build their benches.
   * - 3
     - Transmit mode with I high leaves PAD at VDD, PG at 0 V and G3 at VDD.
       When EN rises, No3 lifts PG only to 0.85 V at tt, Po5 keeps G3 high
       and Po3 off, so Po1 stays on. A 17 kohm pull to ground left PAD at
       1.011 V at tt 5.4 ns after EN rose (logic check of the extracted
       cell), and a 2.5 V driver 10 ns later drew 2.8 mA into VDD.
     - high
     - Fixed by the clear pulse of the architecture change (section 3).
       PG reaches VDD 1.6 ns after EN rises at tt and 2.6 ns at ss, and
       the peak current into VDD falls to 0.46 mA.
     - logic check of the sign-off run (the pull after a transmitted
       high) and the case3 sizing deck. A turnaround bench on the
       extracted netlist is pending (case/turnaround).

3 Review of the architecture change
===================================

The first version of the clear pulse and the weak restores ("Changes to
the Tolerant Pad Architecture") was reviewed before anything of it was
built, on the statement of work, the plan and the change alone. Each case
was worked on a schematic model built from the plan, with an assumed
pre-driver. The revised change answers the findings below and was not
reviewed again. The findings and what was done with them are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 4 42 8 26 20

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Transmit high, EN rises. The first pulse, made from ENB by one slow
       inverter, lasted 0.19 ns at ff and 0.44 ns at ss. Delaying PU by
       15 ps to 25 ps made the clear fail and left PAD at 1.23 V at ff.
     - high
     - The pulse is now timed from PU2, so it always ends after PU has
       risen, and Nc2 loads PUD. It lasts 1.6 ns (ff) to 3.35 ns (ss).
     - turnaround deck of the change; logic check of the sign-off run.
   * - C2
     - Receive mode, PAD at 2.5 V. The node between the two stack devices
       rests one threshold below VDD, so No5 carries 1.51 V settled at ss
       against 1.5 V.
     - high
     - No5 was widened to 8 um and No6 narrowed to 0.3 / 1.0 um, which
       lifted the node by its subthreshold balance. The extracted cell
       then gave 1.535 V settled at ss, so the case came back as S5 of
       section 4 and is fixed there by Ps1.
     - row channel_settled on the extracted netlist, whose oxide bench is
       pending.
   * - C3
     - Receive at ss, PAD 0 V to 2.5 V in 1 ns. With Pi1 at 0.3 / 8 um, RX
       is still at 0.67 V when PAD reaches 2.45 V, and Ni1 peaks at 1.83 V
       against 1.8 V.
     - medium
     - Ni1 widened from 4 um to 16 um. It peaks at 1.77 V at ss.
     - turnaround deck; row channel_peak, pending.
   * - C4
     - The slow inverter's channel capacitance kicked its output past the
       rails (1.65 V at ff), over the gate limit of the NOR's devices.
     - low
     - The output now drives the gate of the long Nc2. PUD stays between
       -0.10 V and VDD at ff.
     - turnaround deck; row oxide_gate, pending.
   * - C5
     - The 5 ns wait after EN rises was not derived, and no abuse case
       covers a far end that drives early.
     - low
     - The far end waits until the pulse has ended (row D1). An early
       drive is an abuse case like the two of the plan.
     - pending row case/early_drive.

4 Cases of the second review of the plan
========================================

The plan was reviewed again after the pad had been drawn and extracted
("Tolerant Pad and PRBS Slice for IHP SG13G2: Design Review",
section 3). Its cases are carried below with what now covers each. The
figures were made on the extracted cell with the sizing runner
(``benches/sizing/run.py --cases --extracted
build/extracted/tp_pad_tol25.spice``) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Receive mode, PAD falling from 1.2 V to 0.7 V. While RXB is low,
       Pm1 and Pi1 feed current out of PAD through No2 and Ni1.
     - medium
     - Pm1 and Pi1 are long and narrow. The largest keeper current is
       3.62 uA (tt), 1.99 uA (ss) and 5.87 uA (ff) against 10 uA. Ps1
       adds no source of current to the window.
     - rx_input bench (keeper figures, no row); row rx_leak_peak, whose
       rx_dc bench comes with release 1 and is pending.
   * - S2
     - The loopback target of 100 MHz was tested at 100 Mb/s, a 50 MHz
       square wave, while the paper's benches run square waves.
     - high
     - The locked rows run the loopback at 2 Mb/s and 200 Mb/s and the
       slice at 200 Mb/s.
     - rows loop_errors_2, loop_errors_200 and slice_errors. Their benches
       come with releases 2 and 3 and are pending.
   * - S3
     - After a transmitted high, EN rises and No3 lifts PG only to VDD
       less one threshold, so Po1 conducts when the far end drives PAD
       above VDD.
     - high
     - The clear pulse on G3, and the 5 ns turnaround condition. With No6
       widened, PG reaches VDD 0.95 ns (tt) and 1.46 ns (ss) after EN
       rises.
     - case3 deck of the sizing runner. A turnaround bench under
       sign-off is pending (case/turnaround).
   * - S4
     - signoff's logic check cannot judge PAD as floating, because its
       pull moves at most about 0.11 pF to within 10 % of a rail and PAD
       carries far more while MID and RX join it.
     - high
     - None in the circuit. The logic check now leaves PAD at 0.557 V
       (tt), 0.479 V (ss) and 0.635 V (ff) after 5.4 ns. The pending row
       gives these figures and the pad's measured capacitance. It becomes
       a 'tool:' row only once the pad's Liberty exists and the check
       still fails for this cause alone.
     - rows rx_release and rx_leak_peak; rx_input bench for the
       capacitance.
   * - S5
     - Receive mode at ss, PAD held at 2.5 V. No5 holds G3S one threshold
       below VDD and its drain-source voltage counts as settled above
       1.5 V.
     - high
     - Ps1 joins G3S to MID outside the clear pulse (the record of
       architecture changes, section 3). No5 settles at 1.461 V at ss
       (1.535 V before), equal to No2.
     - rx_step deck of the sizing runner; row channel_settled at ss, whose
       oxide bench comes with release 1 and is pending.
   * - S6
     - Receive mode at ss, each 2.5 V rising edge. MID starts at 0 V and
       No2 carries 2.5 V less VDD less one threshold until Pm1 restores
       MID.
     - medium
     - None. No2 peaks at 1.70 V and settles at 1.461 V at ss, within
       1.8 V and 1.5 V.
     - rx_step deck; rows channel_peak and channel_settled, pending with
       the oxide bench.
   * - S7
     - Running the 2 Mb/s loopback at tt only would leave loop_errors_2
       without its ss figure.
     - medium
     - No row loses a corner. The 2 Mb/s deck will set its own largest
       time step.
     - the CI run timed under two cores, 3465 s at commit 7af5fde
       (datasheet section 16).
   * - S8
     - The rate study starting at the target gives a corner that fails
       200 Mb/s no highest passing rate.
     - medium
     - The study's list starts at 50 Mb/s.
     - pending row study/rate, until release 3 builds the study.
   * - S9
     - Keeper at ff against a 50 kohm pull, estimated to stall PAD near
       0.45 V.
     - low
     - None needed. The clear pulse now also draws the pad's charge
       through No4, and ZN rises 5.2 ns (tt) and 8.3 ns (ss) after EN
       (37 ns to 40 ns before the change).
     - row rx_release at tt and ss (rx bench).

5 Review of the G3S restore
===========================

The restore of G3S by Ps1 was reviewed on the statement of work, the
plan, the locked limits and the record of architecture changes alone. The
review started before the layout was changed and reported after the
change had been drawn. The reviewer built a schematic model from
those documents and worked each case in ngspice at tt, ss and ff. The
version reviewed kept No6 at 0.3 / 1.0 um. The wider No6 was added
afterwards and was not reviewed again. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 42 8 26 20

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - Receive step to 2.5 V at ss with MID heavily loaded. No5 now
       settles with No2, so its margin depends on MID's capacitance. With
       about 440 fF of wiring on MID the model's No2 and No5 settle above
       1.5 V (1.513 V at 560 fF).
     - medium
     - None needed for the drawn cell. Its extracted MID carries 89 fF of
       wiring, and No2 and No5 settle at 1.461 V at ss.
     - rx_step deck on the extracted cell; row channel_settled at ss,
       pending with the oxide bench.
   * - G2
     - Transmitted high, then EN rises with PAD left to 50 kohm. After the
       pulse Ps1 lifts G3 through No5, Po3 turns off before PG reaches
       VDD, and PG sags 77 mV to 111 mV below VDD while PAD falls. Po1
       then carries 0.38 uA at ss. No limit fails.
     - low
     - The wider No6 finishes the clear within the pulse and pulls PAD
       down through No4, so on the extracted cell PG is within 3 mV of
       VDD 5 ns after EN rises, and ZN rises before PG can sag further.
       The record states PG at EN + 5 ns and describes the sag.
     - release deck of the sizing runner; row rx_release.

6 Review of the G6 hold
=======================

The hold of G6 in transmit mode (the record of architecture changes,
section 4) was reviewed before its layout was drawn, on the statement of
work, the plan and the change alone. The reviewer ran its own decks on
the schematic before and after the change at tt, ss and ff. The version
reviewed had Ps2 at 1.0 um, and it was widened to 2.0 um afterwards for
the wiring of G6S. Figures are given as tt / ss / ff.

.. list-table::
   :header-rows: 1
   :widths: 4 42 8 26 20

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - Transmitted high, EN rises at 5 ns, and the far end drives PAD to
       2.5 V through 50 ohm at 10 ns. G6 and G6S rise from VSS and take
       part of their charge from MID, which falls to 0.86 / 0.79 /
       0.93 V (1.11 / 1.00 / 1.21 V before). No2 and No9 then carry up
       to 1.51 / 1.59 / 1.39 V, above 1.5 V for about 37 ns at ss while
       Pm1 restores MID.
     - medium
     - None. The peak stays below 1.8 V, and the nodes are not settled
       while MID returns (1.45 V at ss at the first settled point). A
       receive step from 0 V to 2.5 V already leaves No2 at 1.58 V 30 ns
       after the step at ss on the extracted cell, before and after the
       change, because Pm1 stays weak to bound the keeper current. A Po6
       of 20 um cut the time above 1.5 V only to 34 ns. On the extracted
       cell the entry deck gives MID 0.87 V, No2 1.54 V at peak and
       38 ns above 1.5 V at ss (1.05 V, 1.43 V and none before).
     - entry deck of the sizing runner, schematic and extracted; rows
       channel_peak and channel_settled. The pending row
       case/turnaround covers a sign-off bench of this sequence.
   * - H2
     - Receive mode with 1.2 V logic, PAD held at VDD for 2 us and then
       falling in 1 ns. No9 lifts G6 to VDD less one threshold
       (0.93 / 0.88 / 1.03 V, 0.87 / 0.81 / 0.98 V before), and the edge
       takes NW 195 / 234 / 147 mV below VDD for less than 1 ns (144 /
       186 / 106 mV before).
     - low
     - None. The forward bias of Po1's source junction stays below
       0.3 V, and no row of the specification bounds NW in receive mode.
     - pending row case/rx_low_logic, until a receive bench runs 1.2 V
       logic.
   * - H3
     - EN falls with PAD held at VDD and I high. NW dips 139 / 119 /
       136 mV for about 0.3 ns, and Po6 restores it within 1 ns. Before
       the change the dip was 105 / 91 / 117 mV and NW stayed there.
     - low
     - None. The lasting fault is gone. tx_nw_hold is measured with EN
       held low.
     - oxide bench, EN switching with PAD held at 1.2 V (junction rows).
   * - H4
     - Abuse cases. EN falls with PAD held at 2.5 V and I high, so PU falls
       and No8 sees 2.33 / 2.32 / 2.32 V from gate to source. No9 carries
       up to 2.27 V from drain to source, and VDD ramping up with PAD at
       2.5 V gives No9 2.50 V from gate to drain.
     - low
     - None. Both cases are outside the operating conditions, as for the
       devices that already had them.
     - abuse bench, rows abuse_turnaround and abuse_powerup, which gate
       nothing.
   * - H5
     - The plan still shows No8's gate on VDD, lacks No9, No10, Ps2 and
       G6S, and calls G6 floating in receive mode with PAD at VDD, where
       No9 now holds it at VDD less one threshold.
     - low
     - The change is recorded in the record of architecture changes,
       section 4, and the datasheet's device stress section. Ps2 sits in
       a VDD well of the pre-driver rows.
     - lvs of the sign-off run against ``cells/tp_pad_tol25.cdl``.

The reviewer ran the three rejected alternatives again. No8 left on VDD
drew 79.8 / 42.6 / 131.3 uA in a transmitted high, a G6S restored from
VDD fed a static 84.4 / 44.8 / 139.6 uA into PAD held at 0 V in receive
mode, and a floating G6S let No9 peak at 1.804 V at ss and stay at
1.517 V after 2 us. No simpler fix was found.

7 Cases of the third review of the plan
=======================================

The plan was reviewed a third time before the slice and the checker are
drawn ("Tolerant Pad and PRBS Slice for IHP SG13G2: Design Review",
section 4). Its cases are carried below with what now covers each. Where
the part is not built yet, the row names the bench or row that a later
issue adds.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - Transmit mode, PAD held high, then I falls. G6 floated up towards
       PAD and Po6 let go of NW. Starting from the settled high, the
       extracted cell took NW 192 / 186 / 188 mV below VDD at tt / ss /
       ff, with G6 at VDD before the edge.
     - high
     - No9 and No10 hold G6 low while transmitting, Ps2 joins G6S to MID
       in receive mode, and No8's gate moved to PU (section 6 and the
       record of architecture changes, section 4).
     - tx bench, row tx_nw_hold at tt and ss, with one falling edge from
       the settled high; oxide bench at tt, ss and ff, which runs the
       same edge.
   * - T2
     - The fault "Po5 never on" was expected to leave PG above 0 V in
       transmit mode, but No3 alone pulls PG down and Po3 stays off.
     - low
     - None. The fault is benign in this topology and no row can catch
       it honestly. It stays a listed miss.
     - fault entry po5_never_on, pending as not caught with PG at
       0.79 mV (tt) and 1.01 mV (ss) against 10 mV.
   * - T3
     - CI budget. Release 1 alone took 26 minutes on two cores, and the
       three central row cells brought it to 3930 s.
     - high
     - The budget is re-based on measurement. Each issue times its own
       steps, and savings that cost no check come first.
     - the CI run timed under two cores, 3465 s at commit 7af5fde, so
       the ci/timing row has left the pending list.
   * - T4
     - The 2 Mb/s loopback switches about 430 clock edges and 72 PAD
       edges in 71.5 us, so a fixed fine step costs tens of minutes a
       run.
     - high
     - A short lane run is timed before the loopback bench is set, with
       fine steps after edges only.
     - loop bench, row loop_errors_2, added by release 3 (pending rows
       bench/loop and tp:spec:loop_errors_2).
   * - T5
     - A slice on the pad's core edge covers the pad's EN pin, and a
       checker covers EN and I, so the mode cannot be set once the block
       is placed.
     - high
     - The slice and the checker carry their pad's EN (and the checker
       its I) from top-edge pins to bottom-edge pins at the pad's x. The
       lanes tp_tx_lane and tp_rx_lane are cells, so DRC and LVS judge
       the joins.
     - drc and lvs of tp_tx_lane and tp_rx_lane, added by the issues
       that draw them (pending row cell/tp_prbs_slice).
   * - T6
     - A tie cell used by only one block fails the routed check, which
       requires the routed block to use every row cell.
     - medium
     - No tie cells. Constants come from the level above through pins,
       and the checker uses no cell that the slice does not.
     - routed check of the sign-off run, once the slice is routed
       (pending row tp:routed).
   * - T7
     - A checker whose flip-flops never clock keeps ERR at its reset
       value, and the loopback's three criteria still pass.
     - medium
     - ERR during the lock bits must equal the model's prediction for a
       register leaving reset at zero.
     - loop bench, added by release 3 (pending row bench/loop).

8 Operating conditions
======================

The finding below came from runs of the extracted cell with the
datasheet's own stimuli, at the corners and between them.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The clear pulse outlasts the 5 ns wait at ss, and some limits fail
       off the corners.
     - medium
     - The datasheet states limits at the corners only, and the wait
       until the pulse ends.
     - datasheet, section 3; row case/early_drive.
