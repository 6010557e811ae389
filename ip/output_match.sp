* Nunap output match
.subckt output_match col out vss
XRT col term vss rppd w=8u l=1.8u $ 67 ohm terminates the collector in band, low enough to hold S22 with the ESD diodes at the pad and high enough to leave the swing to the load, rppd for its low temperature coefficient
XCT term vss cap_cmim w=60u l=60u $ 5.4 pF lifts the termination below the band, where L2 shunts the collector
XCC col out cap_cmim w=45u l=45u $ 3 pF couples to the pad with 17 ohm of reactance at 3.1 GHz and keeps abs(delta) near 0.25 GHz under 0.991
.ends output_match
