* Nunap power-down
.include driver.sp

* supply, high range
Vsup sup 0 {vdd}
Xbonds sup vcc vss bonds
Vrange range_drive 0 {vdd}
Rrange range_drive range 1k

* IREF on, then off from 50 ns and held at zero for 50 us
Iref 0 iref pwl(0 200u 50n 200u 50.1n 0)
Rref iref 0 100k

* quiet ports
Rsource rfin 0 50
Rload rfout 0 50
Xdut rfin rfout vcc vss iref range nunap

* Hold the step to 5 ns, because ngspice never steps wider than the print step and 50 us at the
* usual 20 ps would take 2.5 million points. A burst still shortens the step where it starts.
.save v(sup) i(Vsup)
.tran 5n 50.05u 0 5n

.control
set num_threads=1

* turn IREF off from on
run
let supplied = -v(sup)*i(Vsup)
meas tran fall_mean avg supplied from=1.05u to=50.05u
meas tran fall_peak max supplied from=1.05u to=50.05u
let pdc_fall_uw = 1e6*fall_mean
let pdc_fall_peak_uw = 1e6*fall_peak
print pdc_fall_uw pdc_fall_peak_uw

* start from the operating point at IREF zero
alter @iref[pwl] = [ 0 0 1n 0 ]
run
let supplied = -v(sup)*i(Vsup)
meas tran start_mean avg supplied from=1u to=50.05u
meas tran start_peak max supplied from=1u to=50.05u

* report both runs and the larger of each
let pdc_start_uw = 1e6*start_mean
let pdc_start_peak_uw = 1e6*start_peak
let pdc_off_uw = max(tran1.pdc_fall_uw, pdc_start_uw)
let pdc_off_peak_uw = max(tran1.pdc_fall_peak_uw, pdc_start_peak_uw)
print pdc_start_uw pdc_start_peak_uw
print pdc_off_uw pdc_off_peak_uw
.endc
.end
