tp_pad_tol25 receive step sizing bench
* ------------------------------------------------------------------
* rx_step.cir    receive mode, one 2.5 V step held on PAD
* ------------------------------------------------------------------

.include setup.inc
.include tp_pad_tol25.spice

.param delay = 10n
.param edge  = 1n
.param high  = 2.5
.param tstop = 400n

* ==================================================================
* Pad and supplies
* ==================================================================

X1      PAD I EN ZN VDD VSS IOVDD IOVSS  tp_pad_tol25
VVDD    VDD    0  {vdd}
VVSS    VSS    0  0
VIOVDD  IOVDD  0  0
VIOVSS  IOVSS  0  0

* ==================================================================
* Stimulus
* ==================================================================

VEN     EN     0  {vdd}
VI      I      0  0
VSRC    SRC    0  PWL(0 0 {delay} 0 {delay + edge} {high})
RSRC    SRC    PAD  50

.tran 10p {tstop} 0 {tmax}

.control
set num_threads=1
set filetype=binary
run
write rx_step.raw
.endc

.end
