tp_pad_tol25 release after a transmitted high
* ------------------------------------------------------------------
* release.cir    EN rises with PAD left to a 50 kohm pull-down
* ------------------------------------------------------------------

.include setup.inc
.include tp_pad_tol25.spice

.param enable = 20n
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
* Stimulus and loads
* ==================================================================

VEN     EN     0  PWL(0 0 {enable} 0 {enable + 0.1n} {vdd})
VI      I      0  {vdd}
RPULL   PAD    0  50k
CZN     ZN     0  30p

.tran 10p {tstop} 0 {tmax}

.control
set num_threads=1
set filetype=binary
run
write release.raw
.endc

.end
