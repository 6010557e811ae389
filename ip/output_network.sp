* Nunap output network
.subckt output_network col vcc out gnd
XL2 vcc col gnd choke l=3.3n
XRT col term gnd rsil w=8u l=62.8u
XCT term gnd cap_cmim w=36u l=36u
XCC col padside cap_cmim w=45u l=45u
XPAD out padside gnd pad
.ends output_network
