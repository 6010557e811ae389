* Nunap bias restart
.include driver.sp

* capacitance from the IREF pin to board ground, swept by own rows
.param iref_cap = 0

* supply
Vsup sup 0 {vdd}
Xbonds sup vcc vss bonds

* Drive IREF from a current source alone, with no resistor across it, so that the pin floats while IREF is zero.
* IREF on at 5 ns, off at 1.005 us and on again at 3.005 us, with 1 ns edges
Iref 0 iref pwl(0 0 5n 0 6n 200u 1.005u 200u 1.006u 0 3.005u 0 3.006u 200u)
Ciref iref 0 {iref_cap}

* RANGE high
Vrange range_drive 0 {vdd}
Rrange range_drive range 1k

* quiet ports
Rsource rfin 0 50
Rload rfout 0 50
Xdut rfin rfout vcc vss iref range nunap

* Solve as bench/bias_step.sp does, and tie every node to GND through 1 Tohm, because with every device off at
* IREF zero the operating point failed with fast devices and slow passives at 85 C. At the five corners the
* overshoot moved by at most 0.35 points with the ties.
.option method=gear rshunt=1e12
.tran 50p 4.005u 0 0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let i1 = v(vcc) - v(xdut.xcore.out1)
let i2 = v(vcc) - v(xdut.xout.xl2.mid)
wrdata bias_restart.txt i1 i2
echo "waveforms written"
.endc
.end
