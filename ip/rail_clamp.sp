* Nunap rail clamp
.subckt rail_clamp vcc vss

* trigger
XRtrig vcc trig vss rppd w=1u l=520u $ 135 kohm, the kit's 26 fingers of 20 um in series, with Ctrig holds the clamp off for ramps of 1 us and slower
XCtrig vss trig vss vss sg13_hv_nmos w=126u l=9.5u ng=2 as=42.8p ad=23.9p ps=253.4u pd=126.8u $ the gate area of the kit's 14 capacitors of 9 by 9.5 um, about 5 pF, in two fingers
XMPinv gate trig vcc vcc sg13_hv_pmos w=350u l=0.5u ng=10 as=77p ad=66.5p ps=424.4u pd=353.8u $ the kit's pull-up width, lifts the clamp gate within 1 ns of a 10 ns discharge edge
XMNinv gate trig vss vss sg13_hv_nmos w=108u l=0.5u ng=4 as=28.6p ad=20.5p ps=164.1u pd=109.5u $ the kit's pull-down width, holds the clamp off in use

* clamp in two rows
* Each extracted finger is a device of its own in every bench, so the fingers are 66 um long and few.
* The kit's 4.4 um fingers in this width made 360 devices and doubled the time of a P1dB run.
XMclamp_1 vcc gate vss vss sg13_hv_nmos w=1584u l=0.6u ng=24 as=320.8p ad=301p ps=1726u pd=1593u $ 720 of the kit's 4.4 um fingers in both rows, so that 1.33 A leaves VCC under 4 V at slow_hot
XMclamp_2 vcc gate vss vss sg13_hv_nmos w=1584u l=0.6u ng=24 as=320.8p ad=301p ps=1726u pd=1593u $ second row
.ends rail_clamp
