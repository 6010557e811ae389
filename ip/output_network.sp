* Nunap output network
.subckt output_network col vcc out vss
XL2 vcc col vss choke l=3.9n $ 3.9 nH keeps S21 within 1 dB of flat down to 3.1 GHz, holds S22 there and drops 0.17 V at 18.8 mA
XRT col term vss rppd w=8u l=2.2u $ 80 ohm terminates the collector in band and leaves more of the swing to the load, which S22 allows up to about 80 ohm, rppd for its low temperature coefficient
XCT term vss cap_cmim w=36u l=36u $ 1.9 pF lifts the termination below the band, where L2 shunts the collector
XCC col padside cap_cmim w=45u l=45u $ 3 pF couples to the pad with 17 ohm of reactance at 3.1 GHz
XPAD out padside vss pad
.ends output_network
