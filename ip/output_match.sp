* Nunap output match
.subckt output_match col out vss
XRT col term vss rppd w=8u l=1.8u $ 67 ohm terminates the collector in band, low enough to hold S22 with the ESD diodes at the pad and high enough to leave the swing to the load, rppd for its low temperature coefficient
XCT term vss cap_cmim w=60u l=60u $ 5.4 pF lifts the termination below the band, where L2 shunts the collector
XCC col out cap_cmim w=40u l=40u $ 2.4 pF couples to the pad with 21 ohm of reactance at 3.1 GHz, small for its plate's capacitance to the substrate
.ends output_match
