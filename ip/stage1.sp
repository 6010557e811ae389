* Nunap stage one
.subckt stage1 base out vcas vcc gnd

* common-emitter device
XQ1a col1 base emit1 gnd npn13G2 Nx=8
XRe1 emit1 gnd gnd rsil w=4u l=10.2u
XCe1 emit1 gnd cap_cmim w=18u l=18u

* common-base device
XQ1b out bcas col1 gnd npn13G2 Nx=8
XRbcas bcas vcas gnd rsil w=1u l=3u

* resistive load
XRL1 vcc out gnd rsil w=4u l=38.8u
.ends stage1
