* Nunap model fit, transistor S-parameters of both ranges
.include $header
.include $netlist
.include $root/ip/output_network.sp
.include $root/ip/nunap.sp
.include $root/bench/fixture.sp

* supply and bias
Vsup sup 0 {vdd}
Xbonds sup vcc vss bonds
Iref 0 iref dc 200u
Rref iref 0 100k
Vrange range_drive 0 {vdd}
Rrange range_drive range 1k

* ports
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50
Xdut rfin rfout vcc vss iref range nunap

.sp lin 599 0.1g 30g

.control
set num_threads=1
let Rbase = 50

* high range
op
print v(xdut.base1) v(xdut.xcore.vcas1) v(xdut.xcore.line2) v(xdut.xcore.vcas2) v(vcc) v(vss) i(vsup)
run
wrs2p high.s2p

* low range
alter vrange dc=0
op
print v(xdut.base1) v(xdut.xcore.vcas1) v(xdut.xcore.line2) v(xdut.xcore.vcas2) v(vcc) v(vss) i(vsup)
run
wrs2p low.s2p
echo "touchstone written"
.endc
.end
