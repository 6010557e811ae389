* Nunap low-range S-parameters
.include driver.sp

* supply and bias
Vsup sup 0 {vdd}
Xbonds sup vcc vss bonds
Iref 0 iref dc 200u
Rref iref 0 100k
Vrange range_drive 0 0
Rrange range_drive range 1k

* ports
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50
Xdut rfin rfout vcc vss iref range nunap

* sweep to 50 GHz in 50 MHz steps, so that both band edges are points
.sp lin 999 0.1g 50g

.control
set num_threads=1
run
let Rbase = 50
wrs2p sp.s2p
echo "touchstone written"
.endc
.end
