* Nunap driver
.subckt nunap rfin rfout vcc vss iref range

* pads and their protection
XPADIN rfin padin vss pad
XESDIN padin vcc vss esd_pin
XESDOUT padout vcc vss esd_pin
XPADIREF iref irefpad vss pad
XESDIREF irefpad iref_die vcc vss esd_bias_pin
XPADRANGE range rangepad vss pad
XESDRANGE rangepad range_die vcc vss esd_bias_pin

XCORE padin base1 cold1 col padout iref_die range_die vcc vss core
XL1 base1 cold1 vss choke l=3.8n $ 3.8 nH holds S11 at 3.1 GHz with the larger C1
XOUT col padout vcc rfout vss output_network

* wiring from the drawn core to L1
Cwire_base1 base1 vss 8f
.ends nunap
