* Nunap bias steps
.include driver.sp

* capacitance from the IREF pin to board ground, swept by own rows
.param iref_cap = 0

* supply
Vsup sup 0 {vdd}
Xbonds sup vcc vss bonds

* IREF on at 5 ns, down to 150 uA at 2.005 us and back at 2.505 us
Iref 0 iref pwl(0 0 5n 0 5.1n 200u 2.005u 200u 2.0051u 150u 2.505u 150u 2.5051u 200u)
Rref iref 0 100k
Ciref iref 0 {iref_cap}

* RANGE low at 1.005 us and high again at 1.505 us
Vrange range_drive 0 pwl(0 {vdd} 1.005u {vdd} 1.0051u 0 1.505u 0 1.5051u {vdd})
Rrange range_drive range 1k

* quiet ports
Rsource rfin 0 50
Rload rfout 0 50
Xdut rfin rfout vcc vss iref range nunap

* Solve with gear and hold the internal step to 0.5 ns. With 2 ns the turn-on showed a false peak, and the trapezoidal
* rule stopped on a time step too small at fast_hot. Gear read the overshoot within 0.04 points of a 50 ps trapezoidal run.
.option method=gear
.tran 50p 3.005u 0 0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let i1 = v(vcc) - v(xdut.xcore.out1)
let i2 = v(vcc) - v(xdut.xout.xl2.mid)
wrdata bias_step.txt i1 i2
echo "waveforms written"
.endc
.end
