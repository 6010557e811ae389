* Nunap bench package
.subckt bonds sup vcc vss

* two supply bond wires
Lvcc_1 sup vcc_1 0.4n
Rvcc_1 vcc_1 vcc 0.2
Lvcc_2 sup vcc_2 0.4n
Rvcc_2 vcc_2 vcc 0.2

* four ground bond wires
Lgnd_1 0 gnd_1 0.4n
Rgnd_1 gnd_1 vss 0.2
Lgnd_2 0 gnd_2 0.4n
Rgnd_2 gnd_2 vss 0.2
Lgnd_3 0 gnd_3 0.4n
Rgnd_3 gnd_3 vss 0.2
Lgnd_4 0 gnd_4 0.4n
Rgnd_4 gnd_4 vss 0.2
.ends bonds
