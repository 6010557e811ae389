* Nunap driver
.subckt nunap rfin rfout vcc vss iref range
XPADIN rfin padin vss pad
XCORE padin base1 cold1 col iref range vcc vss core
XL1 base1 cold1 vss choke l=4n $ 4 nH holds S11 under -15 dB at 3.1 GHz
XOUT col vcc rfout vss output_network

* wiring from the drawn core to the schematic parts
Cwire_base1 base1 vss 8f
Cwire_col col vss 20f
.ends nunap
