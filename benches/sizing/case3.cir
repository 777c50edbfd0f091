tp_pad_tol25 turnaround from transmit high to a 2.5 V pad
* ------------------------------------------------------------------
* case3.cir    EN rises with PAD high, then 2.5 V from outside
* ------------------------------------------------------------------

.include setup.inc
.include tp_pad_tol25.spice

.param enable = 20n
.param drive  = 30n
.param high   = 2.5
.param tstop  = 200n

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

* The outside source sits at VDD while the pad drives, so that the two
* do not fight before the turnaround.
VEN     EN     0  PWL(0 0 {enable} 0 {enable + 0.1n} {vdd})
VI      I      0  {vdd}
VSRC    SRC    0  PWL(0 {vdd} {drive} {vdd} {drive + 1n} {high})
RSRC    SRC    PAD  50

.tran 10p {tstop} 0 {tmax}

.control
set num_threads=1
set filetype=binary
run
write case3.raw
.endc

.end
