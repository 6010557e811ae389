* Nunap bias steps
.include driver.sp

* supply
Vsup sup 0 {vdd}
Xbonds sup vcc vss bonds

* IREF on at 5 ns, down to 150 uA at 305 ns and back at 405 ns
Iref 0 iref pwl(0 0 5n 0 5.1n 200u 305n 200u 305.1n 150u 405n 150u 405.1n 200u)
Rref iref 0 100k

* RANGE low at 105 ns and high again at 205 ns
Vrange range_drive 0 pwl(0 {vdd} 105n {vdd} 105.1n 0 205n 0 205.1n {vdd})
Rrange range_drive range 1k

* quiet ports
Rsource rfin 0 50
Rload rfout 0 50
Xdut rfin rfout vcc vss iref range nunap

* Print every 50 ps, since 20 ps gave an overshoot only 0.08 points lower (7.10 against 7.18 % at fast_cold)
* and the same range ratio and settling times at fast_cold, tt and slow_hot.
.tran 50p 505n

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
