* Nunap core
.subckt core rfin base1 cold1 col out iref range vcc vss
XBIAS iref range line1 line2 vcas1 vcas2 vcc vss bias

* input band-pass
XC1 rfin base1 cap_cmim w=36.5u l=36.5u $ 2 pF blocks DC and with L1 sets the low edge of the band-pass
XR1 base1 cold1 vss rsil w=4u l=33.1u $ 60 ohm sets the input match across the band
XRiso line1 cold1 vss rsil w=0.5u l=13.3u $ 200 ohm keeps C2 off the stage-one bias loop
XC2 cold1 vss cap_cmim w=57.7u l=57.7u $ 5 pF is the AC ground at the cold end of L1

* base clamp
* A negative discharge into RFIN reaches base1 through C1, so this junction holds base1 one diode drop under GND.
XMbase1 base1 vss vss vss sg13_hv_nmos w=36u l=0.45u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u $ grounded gate, nine fingers, so that its drain junction holds a negative RFIN discharge to under 1 V of reverse bias on Q1a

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
