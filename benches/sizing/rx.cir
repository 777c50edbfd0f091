tp_pad_tol25 receive sizing bench
* ------------------------------------------------------------------
* rx.cir    receive mode, 2.5 V pulses on PAD, 30 pF on ZN
* ------------------------------------------------------------------

.include setup.inc
.include tp_pad_tol25.spice

.param delay = 10n
.param edge  = 1n
.param high  = 2.5
.param tstop = {delay + cycles*period}

* ==================================================================
* Pad and supplies
* ==================================================================

X1      PAD I EN ZN VDD VSS IOVDD IOVSS  tp_pad_tol25
VVDD    VDD    0  {vdd}
VVSS    VSS    0  0
VIOVDD  IOVDD  0  0
VIOVSS  IOVSS  0  0

* ==================================================================
* Stimulus and load
* ==================================================================

VEN     EN     0  {vdd}
VI      I      0  0
VSRC    SRC    0  PULSE(0 {high} {delay} {edge} {edge} {period/2 - edge} {period})
RSRC    SRC    PAD  50
CZN     ZN     0  30p

.tran 10p {tstop} 0 {tmax}

.control
set num_threads=1
set filetype=binary
run
write rx.raw
.endc

.end
