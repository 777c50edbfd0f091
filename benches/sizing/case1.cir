tp_pad_tol25 receive mode, pad released through 10 kohm
* ------------------------------------------------------------------
* case1.cir    receive mode, PAD pulled from VDD to 0 V by 10 kohm
* ------------------------------------------------------------------

.include setup.inc
.include tp_pad_tol25.spice

.param delay = 10n
.param edge  = 1n
.param tstop = 2u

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
VSRC    SRC    0  PWL(0 {vdd} {delay} {vdd} {delay + edge} 0)
RSRC    SRC    PAD  10k

.tran 10p {tstop} 0 {tmax}

.control
set num_threads=1
set filetype=binary
run
write case1.raw
.endc

.end
