* Nunap choke
.subckt choke a b vss l=2.8n
.param w0 = {2*3.14159265*5.73e9}

* Q of 16 in each loss resistor gives a peak Q of 8 at the band's geometric centre
Rseries a mid {w0*l/16}
Lcoil mid b {l}
Rparallel mid b {16*w0*l}

* turn capacitance to the substrate
Cend_a a vss 30f
Cend_b b vss 30f
.ends choke
