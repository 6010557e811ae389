* Nunap bias generator
.subckt bias iref range vb1 vb2 vcas1 vcas2 vcc vss

* IREF input mirror
* Mirror the pin current onto the stage-one reference collector, so that the source and whatever
* capacitance it puts on the pin stay outside the stage-one loop.
XMNin ndiode iref vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ the pin sits one Vgs above GND, 1.04 V at tt and 1.10 V at slow_cold
XRlevel_n iref ndiode vss rppd w=1u l=4u $ 1.1 kohm lowers the diode's drain towards that of MNout
XMNout pgate iref vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ same as MNin, short, so that the pin charges its gates within a few ns
XMPin pdiode pgate vcc vcc sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83u $ wide, so that MPout stays saturated under a reference collector at 1.23 V with VCC at 1.71 V
XRlevel_p pdiode pgate vss rppd w=1u l=6u $ 1.6 kohm raises the diode's drain towards that of MPout
XMPout ref1 pgate vcc vcc sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83u $ same as MPin

* stage-one reference
XQR1 ref1 bref1 eref1 vss npn13G2 Nx=1 $ 0.2 mA, 20 times below stage one
XRbref1 vb1 bref1 vss rsil w=0.5u l=290u $ 4 kohm, 20 times Riso so that base drops cancel
XReref1 eref1 vss vss rppd w=0.5u l=0.91u $ 600 ohm trims the 2.5 times density step to Q1a for 4 mA, rppd as Re1

* stage-one line buffer
XMN1 drive1 ref1 src1 vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ long, to limit the line current at power-up, wide enough to keep the reference collector 0.48 V under VCC at slow_cold
XRsrc1 src1 vss vss rsil w=0.5u l=215u $ 3 kohm lowers the loop gain
XMPd1 drive1 drive1 vcc vcc sg13_hv_pmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.4u pd=21.4u $ one unit, a quarter of the line current
XMPo1_1 vb1 drive1 vcc vcc sg13_hv_pmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.4u pd=21.4u $ four units source the line
XMPo1_2 vb1 drive1 vcc vcc sg13_hv_pmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.4u pd=21.4u
XMPo1_3 vb1 drive1 vcc vcc sg13_hv_pmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.4u pd=21.4u
XMPo1_4 vb1 drive1 vcc vcc sg13_hv_pmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.4u pd=21.4u
XRbleed1 vb1 vss vss rsil w=0.5u l=582u $ 8 kohm keeps the line buffer in its working range
XCmiller1 vb1 zero1 cap_cmim w=63u l=63u $ 6 pF Miller capacitor across QR1
XRzero1 zero1 ref1 vss rsil w=0.5u l=725u $ 10 kohm keeps a reference step from reaching the line at once

* reference collector damper
* Damp the stage-one reference collector to GND, because without it the reference charges that node to
* the rail at turn-on and the line overshoots its final value by 21 % at fast_cold.
XRsnub ref1 snub vss rppd w=0.5u l=29.2u $ 15 kohm, well above the node's own impedance in band, so that it damps without loading the reference
XCsnub snub vss cap_cmim w=36.5u l=36.5u $ 2 pF sets the damping corner near 5 MHz, under the loop's crossover

* copy for the stage-two reference
XQC pcopy bcopy ecopy vss npn13G2 Nx=1 $ same as QR1
XRbcopy vb1 bcopy vss rsil w=0.5u l=290u $ matches Rbref1
XRecopy ecopy vss vss rppd w=0.5u l=0.9u $ 595 ohm, 1 % under Reref1, sets the copy that MPa mirrors and so stage two at 18.8 mA
XMPa1 pdrain pcopy vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 as=4.4p ad=4.4p ps=25.8u pd=25.8u $ 0.2 mA in four units of four fingers, against the 50 fingers of MPb
XMPa2 pdrain pcopy vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 as=4.4p ad=4.4p ps=25.8u pd=25.8u
XMPa3 pdrain pcopy vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 as=4.4p ad=4.4p ps=25.8u pd=25.8u
XMPa4 pdrain pcopy vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 as=4.4p ad=4.4p ps=25.8u pd=25.8u
XRlevel pdrain pcopy vss rsil w=0.5u l=45.8u $ 650 ohm lowers the diode's drain to that of MPb at tt
XMPb1 ref2 pfilt vcc vcc sg13_hv_pmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ 0.59 mA in ten units, 3.1 times MPa for 18.8 mA in stage two
XMPb2 ref2 pfilt vcc vcc sg13_hv_pmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMPb3 ref2 pfilt vcc vcc sg13_hv_pmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMPb4 ref2 pfilt vcc vcc sg13_hv_pmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMPb5 ref2 pfilt vcc vcc sg13_hv_pmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMPb6 ref2 pfilt vcc vcc sg13_hv_pmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMPb7 ref2 pfilt vcc vcc sg13_hv_pmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMPb8 ref2 pfilt vcc vcc sg13_hv_pmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMPb9 ref2 pfilt vcc vcc sg13_hv_pmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMPb10 ref2 pfilt vcc vcc sg13_hv_pmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u

* reference gate filter
* Filter the MPb gates, which lie outside the stage-two loop, because a reference step that reaches the
* reference collector at once passes the Miller capacitor onto the line and overshoots by more than 10 %.
XRfilt pcopy pfilt vss rsil w=0.5u l=217u $ 3 kohm and Cfilt give about 9 ns
XCfilt pfilt vcc cap_cmim w=41u l=41u $ 2.5 pF to VCC, so that supply steps do not move the gates

* stage-two reference
XQR2 ref2 bref2 eref2 vss npn13G2 Nx=1 $ 0.59 mA in one emitter, the density of stage two
XRbref2 vb2 bref2 vss rsil w=0.5u l=872u $ 12 kohm, 32 times the four RB2 in parallel
XReref2 eref2 vss vss rppd w=2.5u l=0.66u $ 96 ohm, an eighth of the width of Re2 at its length

* second reference for the low range
XQR2L ref2 brefl erefl vss npn13G2 Nx=1 $ takes just over half of the reference when it conducts
XRbrefl vb2 brefl vss rsil w=0.5u l=872u $ high, so that the switch draws only 75 uA from the line
XRerefl erefl vss vss rppd w=3u l=0.6u $ 75 ohm, a fifth under Reref2, so that QR2L takes 52 % and the low range stays under 27 mW at tt
XMS brefl rangei vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ground-referenced, so its gate sees all of VCC

* range pin
XRrange range rangei vss rsil w=0.5u l=13.3u $ 200 ohm in series with the switch gate
XMpull rangei vcc vss vss sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-down, low range when open

* stage-two line buffer
XMN2 drive2 ref2 src2 vss sg13_hv_nmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ wide, so that the reference collector sits 0.5 V under VCC at slow_cold
XRsrc2 src2 vss vss rsil w=0.5u l=217u $ 3 kohm limits the line current at power-up and sets the loop gain
XMPd2 drive2 drive2 vcc vcc sg13_hv_pmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.4u pd=21.4u $ one unit, a quarter of the line current
XMPo2_1 vb2 drive2 vcc vcc sg13_hv_pmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.4u pd=21.4u $ also sinks the range switch current in the high range
XMPo2_2 vb2 drive2 vcc vcc sg13_hv_pmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.4u pd=21.4u
XMPo2_3 vb2 drive2 vcc vcc sg13_hv_pmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.4u pd=21.4u
XMPo2_4 vb2 drive2 vcc vcc sg13_hv_pmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.4u pd=21.4u
XRbleed2 vb2 vss vss rsil w=0.5u l=582u $ 8 kohm keeps the buffer working in the low range, where the switch draws nothing
XCmiller2 vb2 zero2 cap_cmim w=58u l=58u $ 5 pF keeps the loop damped with 80 fF of wiring on the reference collector
XRzero2 zero2 ref2 vss rsil w=0.5u l=86.5u $ 1.2 kohm, above 1/gm of the buffer and mirror, damps the power-up from the held-off loop without ringing on a range step

* power-down hold-off
* Hold both reference collectors low while IREF is zero, because leakage otherwise charges them
* until a loop turns on and fires a supply burst.
XMHpull hold vss vcc vcc sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up, the only current the hold-off draws with IREF on
XMHsense hold iref vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one Vgs on the IREF pin pulls hold low against the pull-up
XMHold1 ref1 hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the stage-one reference collector, which MPout's leakage would otherwise lift
XMHold2 ref2 hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, so that it adds little to the reference collector

* cascode bases
XQK1 ck1 bk1 ek1 vss npn13G2 Nx=1 $ 0.2 mA, same as QR1
XRck1 vcas1 ck1 vss rppd w=0.5u l=4.65u $ 2.5 kohm holds its Vce near 1.1 V, rppd so that it keeps its drop at -40 C
XRbk1 vb1 bk1 vss rsil w=0.5u l=290u $ matches Rbref1
XRek1 ek1 vss vss rppd w=0.5u l=0.83u $ 560 ohm as Recopy, 0.21 mA
XRk1 vcc vcas1 vss rsil w=1u l=96.8u $ 680 ohm sets VCAS1 0.13 V below VCC
XRdamp1 vcas1 dec1 vss rsil w=2u l=2u $ 10 ohm damps the decoupling against the base wiring
XCdec1 dec1 vss cap_cmim w=36.5u l=36.5u $ 2 pF holds the cascode base at AC ground

XQK2a ck2a bk2a ek2a vss npn13G2 Nx=1 $ two units give 0.4 mA
XRck2a vcas2 ck2a vss rppd w=0.5u l=4.65u $ as Rck1
XRbk2a vb1 bk2a vss rsil w=0.5u l=290u $ matches Rbref1
XRek2a ek2a vss vss rppd w=0.5u l=0.83u $ as Rek1
XQK2b ck2b bk2b ek2b vss npn13G2 Nx=1 $ second unit
XRck2b vcas2 ck2b vss rppd w=0.5u l=4.65u $ as Rck1
XRbk2b vb1 bk2b vss rsil w=0.5u l=290u $ matches Rbref1
XRek2b ek2b vss vss rppd w=0.5u l=0.83u $ as Rek1
XRk2 vcc vcas2 vss rsil w=2u l=96.3u $ 340 ohm at 0.4 mA, low enough for the stage-two base current
XRdamp2 vcas2 dec2 vss rsil w=2u l=2u $ as Rdamp1
XCdec2 dec2 vss cap_cmim w=36.5u l=36.5u $ as Cdec1
.ends bias
