tee attenuator pad, 25 ohm arms, 50 ohm shunt, written by tests/cases/attenuator_pad.sp (ngspice -b)
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
rin in mid 25
rout mid out 25
rshunt mid 0 50
.sp lin 300 0.1e9 30e9
.control
set num_threads=1
run
let Rbase=50
wrs2p attenuator_pad.s2p
.endc
.end
