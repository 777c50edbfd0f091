tp_pad_tol25 receive mode, PAD swept between 0 V and VDD
* ------------------------------------------------------------------
* case1_dc.cir    receive mode, PAD swept to VDD and back
* ------------------------------------------------------------------

.include setup.inc
.include tp_pad_tol25.spice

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
VPAD    PAD    0  0

.control
set num_threads=1
set filetype=binary
dc VPAD 0 1.2 0.01
write case1_dc_up.raw
dc VPAD 1.2 0 -0.01
write case1_dc_down.raw
.endc

.end
