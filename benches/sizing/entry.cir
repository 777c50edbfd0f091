tp_pad_tol25 entry to receive mode, then 2.5 V at the earliest
* ------------------------------------------------------------------
* entry.cir    transmit high, EN rises at 5 ns, 2.5 V through 50 ohm
*              from 10 ns
* ------------------------------------------------------------------

.include setup.inc
.include tp_pad_tol25.spice

.param enable = 5n
.param drive  = 10n
.param tstop  = 300n

* ==================================================================
* Pad and supplies
* ==================================================================

X1      PAD I EN ZN VDD VSS IOVDD IOVSS  tp_pad_tol25
VVDD    VDD    0  {vdd}
VVSS    VSS    0  0
VIOVDD  IOVDD  0  0
VIOVSS  IOVSS  0  0

* ==================================================================
* Stimulus and loads
* ==================================================================

* the far end is a 50 ohm source that is switched in at drive and then
* ramps from VDD to 2.5 V in 1 ns
VEN     EN     0  PWL(0 0 {enable} 0 {enable + 0.1n} {vdd})
VI      I      0  {vdd}
VFAR    FAR    0  PWL(0 {vdd} {drive} {vdd} {drive + 1n} 2.5)
VON     ON     0  PWL(0 0 {drive - 0.1n} 0 {drive} 1)
BFAR    PAD    0  I = (V(PAD) - V(FAR)) / 50 * V(ON)
CPAD    PAD    0  30p
CZN     ZN     0  30p

.tran 10p {tstop} 0 {tmax}

.control
set num_threads=1
set filetype=binary
run
write entry.raw
.endc

.end
