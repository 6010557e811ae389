* Nunap power-down
.include driver.sp

* supply and bias, IREF off from 50 ns, high range
Vsup sup 0 {vdd}
Xbonds sup vcc vss bonds
Iref 0 iref pwl(0 200u 50n 200u 50.1n 0)
Rref iref 0 100k
Vrange range_drive 0 {vdd}
Rrange range_drive range 1k

* quiet ports
Rsource rfin 0 50
Rload rfout 0 50
Xdut rfin rfout vcc vss iref range nunap

.tran 20p 550n

.control
set num_threads=1
run

* average the power from VCC with IREF off
* The bias generator takes about 300 ns to discharge after IREF stops, so 400 to 500 ns after it are read.
* Later the stage-two reference node charges from leakage until its loop fires a short burst (first
* near 10 us at tt), so this is the quiet level after turn-off and not a mean over those bursts.
let supplied = -v(sup)*i(Vsup)
meas tran supplied_off avg supplied from=450n to=550n
let pdc_off_uw = 1e6*supplied_off
print pdc_off_uw
.endc
.end
