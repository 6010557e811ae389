* Nunap model S-parameters
.include $card

* supply
Vsup vcc 0 $vdd

* ports
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50
Ndut rfin rfout vcc 0 $model

.sp lin 599 0.1g 30g

.control
pre_osdi $osdi
set num_threads=1
let Rbase = 50
op
print i(vsup)
run
wrs2p $touchstone
echo "touchstone written"
.endc
.end
