* Nunap interstage
.subckt interstage out1 base2 line2 vss
XRI out1 couple vss rppd w=14u l=0.55u $ 15 ohm damps stage one above the band and keeps 1.5 dB of S21 margin at 10.6 GHz
XCI couple base2 cap_cmim w=36.5u l=36.5u $ 2 pF, 26 ohm at 3.1 GHz, small against the stage-two input
XRB2_1 line2 base2 vss rsil w=0.5u l=107u $ 1.5 kohm a cell, light on the interstage
XRB2_2 line2 base2 vss rsil w=0.5u l=107u
XRB2_3 line2 base2 vss rsil w=0.5u l=107u
XRB2_4 line2 base2 vss rsil w=0.5u l=107u
.ends interstage
