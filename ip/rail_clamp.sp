* Nunap rail clamp
.subckt rail_clamp vcc vss

* trigger
XRtrig vcc trig vss rppd w=1u l=520u $ 135 kohm, the kit's 26 fingers of 20 um in series, with Ctrig holds the clamp off for ramps of 1 us and slower
XCtrig vss trig vss vss sg13_hv_nmos w=126u l=9.5u ng=14 as=26.6p ad=23.9p ps=149.9u pd=131.3u $ the kit's 14 gate capacitors of 9 by 9.5 um, about 5 pF
XMPinv gate trig vcc vcc sg13_hv_pmos w=350u l=0.5u ng=50 as=68.6p ad=66.5p ps=383.6u pd=369u $ the kit's pull-up, lifts the clamp gate within 1 ns of a 10 ns discharge edge
XMNinv gate trig vss vss sg13_hv_nmos w=108u l=0.5u ng=12 as=23.2p ad=20.5p ps=131.2u pd=112.6u $ the kit's pull-down, holds the clamp off in use

* clamp in two rows
XMclamp_1 vcc gate vss vss sg13_hv_nmos w=1584u l=0.6u ng=180 as=303.6p ad=301p ps=1671u pd=1652u $ 180 fingers of 8.8 um a row, so that both rows hold 720 of the kit's 4.4 um fingers and 1.33 A leaves VCC under 4 V at slow_hot
XMclamp_2 vcc gate vss vss sg13_hv_nmos w=1584u l=0.6u ng=180 as=303.6p ad=301p ps=1671u pd=1652u $ second row
.ends rail_clamp
