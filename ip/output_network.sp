* Nunap output network
.subckt output_network col padside vcc out vss
XL2 vcc col vss choke l=3n $ 3 nH resonates the collector and the pad's ESD capacitance near the middle of the band and drops 0.13 V at 18.8 mA
XPAD out padside vss pad
.ends output_network
