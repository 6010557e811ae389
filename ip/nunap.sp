* Nunap driver
.subckt nunap rfin rfout vcc gnd iref range
XPADIN rfin padin gnd pad
XCORE padin base1 cold1 col iref range vcc gnd core
XL1 base1 cold1 gnd choke l=4n
XOUT col vcc rfout gnd output_network
.ends nunap
