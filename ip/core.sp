* Nunap core
.subckt core rfin base1 cold1 col out iref range vcc vss
XBIAS iref range line1 line2 vcas1 vcas2 vcc vss bias

* input band-pass
XC1 rfin base1 cap_cmim w=42u l=42u $ 2.7 pF blocks DC and with L1 sets the low edge of the band-pass, larger for the ESD diodes' capacitance at the pad
XR1 base1 cold1 vss rsil w=4u l=37u $ 67 ohm sets the input match across the band, and keeps S11 under -8.8 dB at fast_cold, where rsil is least
XRiso line1 cold1 vss rsil w=0.5u l=13.3u $ 200 ohm keeps C2 off the stage-one bias loop
XC2 cold1 vss cap_cmim w=57.7u l=57.7u $ 5 pF is the AC ground at the cold end of L1

* base clamp
* A negative discharge into RFIN reaches base1 through C1, so this junction holds base1 one diode drop under GND.
XMbase1 base1 vss vss vss sg13_hv_nmos w=36u l=0.45u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u $ grounded gate, 36 um of drain junction holds a negative RFIN discharge to under 1 V of reverse bias on Q1a

* stage one
XS1 base1 out1 vcas1 vcc vss stage1

* interstage
XIS out1 base2 line2 vss interstage

* stage two
XS2 base2 col vcas2 vss stage2

* output match
XMATCH col out vss output_match

* supply decoupling
XRvcc vcc decv vss rsil w=10u l=3u $ 3 ohm damps the bond wire and decoupling resonance near 2.5 GHz
XCvcc decv vss cap_cmim w=115u l=115u $ 20 pF supply decoupling

* rail clamp
XCLAMP vcc vss rail_clamp
.ends core
