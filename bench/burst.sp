* Nunap ranging burst from power-up
.include driver.sp
.include clamp_probe.sp

* supply
Vsup sup 0 {vdd}
Xbonds sup vcc vss bonds
Vrange range_drive 0 {vdd}
Rrange range_drive range 1k

* IREF on at 5 ns
Iref 0 iref pwl(0 0 5n 0 5.1n 200u)
Rref iref 0 100k

* 20 ns burst at -25 dBm available, 100 ns after IREF
Venvelope envelope 0 pwl(0 0 105n 0 105.1n 35.57m 125n 35.57m)
Vcarrier carrier 0 sin(0 1 6.5g)
Bsource source 0 v = v(envelope)*v(carrier)
Rsource source rfin 50
Rload rfout 0 50
Xdut rfin rfout vcc vss iref range nunap
Xprobe xdut.xcore.xclamp_gate vcc vss clamp_probe

.save v(source) v(rfout) i(v.xprobe.vsense)

* Step at 4 ps as the P1dB benches do, since 2 ps gave the same gain within 0.002 dB at tt and slow_hot.
.tran 4p 125n 0 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vsrc = v(source)
let vout = v(rfout)
let iclamp = i(v.xprobe.vsense)
wrdata burst.txt vsrc vout iclamp
echo "waveforms written"
.endc
.end
