* Nunap DC power
.include driver.sp

* supply and bias
Vsup sup 0 {vdd}
Xbonds sup vcc vss bonds
Rref iref 0 100k

* high range until 100 ns, then low
Iref 0 iref dc 200u
Vrange range_drive 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Rrange range_drive range 1k

* quiet ports
Rsource rfin 0 50
Rload rfout 0 50
Xdut rfin rfout vcc vss iref range nunap

* Print every 50 ps, since 20 ps gave the same figures at tt and slow_cold.
.tran 50p 200n

.control
set num_threads=1
run

* count the whole reference current as drawn from VCC
let drawn = v(sup)*(200e-6 - i(Vsup))

* average over the last 40 ns of each range
meas tran drawn_high avg drawn from=60n to=100n
meas tran drawn_low avg drawn from=160n to=200n
let pdc_high_mw = 1000*drawn_high
let pdc_low_mw = 1000*drawn_low
print pdc_high_mw pdc_low_mw

* find the least margin of the IREF pin below VCC
let margin = v(vcc) - v(iref)
meas tran headroom_high min margin from=60n to=100n
meas tran headroom_low min margin from=160n to=200n
let iref_headroom_v = min(headroom_high, headroom_low)
print iref_headroom_v

* find the least margin of the stage-two reference collector below VCC
let reference_margin = v(vcc) - v(xdut.xcore.xbias_ref2)
meas tran reference_high min reference_margin from=60n to=100n
meas tran reference_low min reference_margin from=160n to=200n
let reference_headroom_v = min(reference_high, reference_low)
print reference_headroom_v

* find the least margin of the stage-one reference collector below VCC
let mirror_margin = v(vcc) - v(xdut.xcore.xbias_ref1)
meas tran mirror_high min mirror_margin from=60n to=100n
meas tran mirror_low min mirror_margin from=160n to=200n
let mirror_headroom_v = min(mirror_high, mirror_low)
print mirror_headroom_v

* read the IREF pin against GND in the high range
let pin = v(iref) - v(vss)
meas tran iref_pin avg pin from=60n to=100n
let iref_pin_v = iref_pin
print iref_pin_v

.endc
.end
