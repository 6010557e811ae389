* Nunap stage two
.subckt stage2 base col vcas vss
XQ2a_1 mid_1 base emit_1 vss npn13G2 Nx=8 $ four cells at 0.59 mA an emitter make 18.8 mA for the output swing
XRe2_1 emit_1 vss vss rppd w=10u l=0.66u m=2 $ 12 ohm, eight times the width of Reref2 at its length, so that the contacts keep the same share
XQ2b_1 col bcas_1 mid_1 vss npn13G2 Nx=8 $ same size as Q2a
XRbcas_1 bcas_1 vcas vss rsil w=1u l=4.5u $ 40 ohm a cell keeps the common-base devices stable to 30 GHz

XQ2a_2 mid_2 base emit_2 vss npn13G2 Nx=8
XRe2_2 emit_2 vss vss rppd w=10u l=0.66u m=2
XQ2b_2 col bcas_2 mid_2 vss npn13G2 Nx=8
XRbcas_2 bcas_2 vcas vss rsil w=1u l=4.5u

XQ2a_3 mid_3 base emit_3 vss npn13G2 Nx=8
XRe2_3 emit_3 vss vss rppd w=10u l=0.66u m=2
XQ2b_3 col bcas_3 mid_3 vss npn13G2 Nx=8
XRbcas_3 bcas_3 vcas vss rsil w=1u l=4.5u

XQ2a_4 mid_4 base emit_4 vss npn13G2 Nx=8
XRe2_4 emit_4 vss vss rppd w=10u l=0.66u m=2
XQ2b_4 col bcas_4 mid_4 vss npn13G2 Nx=8
XRbcas_4 bcas_4 vcas vss rsil w=1u l=4.5u
.ends stage2
