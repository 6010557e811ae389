* Nunap output match
.subckt output_match col out vss
XRT col term vss rppd w=8u l=2.2u $ 80 ohm terminates the collector in band and leaves more of the swing to the load, rppd for its low temperature coefficient
XCT term vss cap_cmim w=36u l=36u $ 1.9 pF lifts the termination below the band, where L2 shunts the collector
XCC col out cap_cmim w=45u l=45u $ 3 pF couples to the pad with 17 ohm of reactance at 3.1 GHz
.ends output_match
