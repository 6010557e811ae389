* Nunap driver
.subckt nunap rfin rfout vcc gnd iref range
XPADIN rfin padin gnd pad
XCORE padin base1 cold1 col iref range vcc gnd core
XL1 base1 cold1 gnd choke l=4n $ 4 nH holds S11 under -15 dB at 3.1 GHz
XOUT col vcc rfout gnd output_network

* wiring from the drawn core to the schematic parts
Cwire_base1 base1 gnd 8f
Cwire_col col gnd 20f
.ends nunap
