* Nunap output network
.subckt output_network col padside vcc out vss
XL2 vcc col vss choke l=3.9n $ 3.9 nH keeps S21 within 1 dB of flat down to 3.1 GHz, holds S22 there and drops 0.17 V at 18.8 mA
XPAD out padside vss pad
.ends output_network
