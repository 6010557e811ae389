* Nunap supply ramp
.include driver.sp
.include clamp_probe.sp

* VCC from zero to the corner's supply over the ramp, then held 14 us
* RANGE follows the supply, as a pin driven from the same rail would, so that its diode to VCC stays off.
.param ramp = 1u
Vsup sup 0 pwl(0 0 {ramp} {vdd} {ramp + 14u} {vdd})
Xbonds sup vcc vss bonds
Vrange range_drive 0 pwl(0 0 {ramp} {vdd} {ramp + 14u} {vdd})
Rrange range_drive range 1k

* IREF on throughout
Iref 0 iref dc 200u
Rref iref 0 100k

* quiet ports
Rsource rfin 0 50
Rload rfout 0 50
Xdut rfin rfout vcc vss iref range nunap
Xprobe xdut.xcore.xclamp_gate vcc vss clamp_probe

* Solve with gear, since the 1 us ramp with fast devices and slow passives at 85 C stopped on a time step too small,
* and with reltol=1e-4, since with the IREF input mirror it stopped so at slow_hot and fast_hot as well.
.option method=gear reltol=1e-4

* Hold the step to 5 ns, because ngspice never steps wider than the print step.
.save v(sup) i(Vsup) i(v.xprobe.vsense)
.tran 5n 15u 0 5n

.control
set num_threads=1

* ramp over 1 us
run
let clamp = abs(i(v.xprobe.vsense))
let drawn = -i(Vsup)
meas tran clamp_during max clamp from=0 to=3u
meas tran clamp_after max clamp from=3u to=15u
meas tran settled avg drawn from=14u to=15u
let deviation = abs(drawn/settled - 1)
meas tran deviation_after max deviation from=3u to=15u
let clamp_1us_ua = 1e6*clamp_after
let clamp_1us_peak_ua = 1e6*clamp_during
let settle_1us_pct = 100*deviation_after
print clamp_1us_ua clamp_1us_peak_ua settle_1us_pct

* ramp over 10 us
alterparam ramp = 10u
reset
tran 5n 24u 0 5n
let clamp = abs(i(v.xprobe.vsense))
let drawn = -i(Vsup)
meas tran clamp_during max clamp from=0 to=12u
meas tran clamp_after max clamp from=12u to=24u
meas tran settled avg drawn from=23u to=24u
let deviation = abs(drawn/settled - 1)
meas tran deviation_after max deviation from=12u to=24u
let clamp_10us_ua = 1e6*clamp_after
let clamp_10us_peak_ua = 1e6*clamp_during
let settle_10us_pct = 100*deviation_after
print clamp_10us_ua clamp_10us_peak_ua settle_10us_pct

* report the larger of each
let clamp_ramp_ua = max(tran1.clamp_1us_ua, clamp_10us_ua)
let supply_settle_pct = max(tran1.settle_1us_pct, settle_10us_pct)
print clamp_ramp_ua supply_settle_pct
.endc
.end
