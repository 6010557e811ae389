* Nunap stage one
.subckt stage1 base out vcas vcc vss

* common-emitter device
XQ1a col1 base emit1 vss npn13G2 Nx=8 $ 4 mA at 0.5 mA an emitter, far inside the 3 mA per Nx limit
XRe1 emit1 vss vss rppd w=7.5u l=0.91u m=2 $ 20 ohm spends the excess gain on flatness and linearity, 30 times the width of Reref1 at its length so that the ratio tracks

* common-base device
XQ1b out bcas col1 vss npn13G2 Nx=8 $ same size as Q1a
XRbcas bcas vcas vss rsil w=1u l=3u $ 30 ohm keeps the common-base device stable to 30 GHz

* resistive load
XRL1 vcc out vss rppd w=10u l=1.27u $ 40 ohm sets the stage-one gain low enough above the band for K, rppd so that it holds its value at -40 C
.ends stage1
