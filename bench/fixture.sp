* Nunap bench package
.param paddle_inductance = 5p

.subckt bonds sup vcc vss

* two supply bond wires, 60 fF on each supply pad
Lvcc_1 sup vcc_1 0.4n
Rvcc_1 vcc_1 vcc 0.2
Cvcc_1 vcc vss 60f
Lvcc_2 sup vcc_2 0.4n
Rvcc_2 vcc_2 vcc 0.2
Cvcc_2 vcc vss 60f

* sixteen down-bonds to the exposed paddle, four a side at a 160 um pitch
Lnorth_1 vss north_1 0.25n
Rnorth_1 north_1 paddle 0.1
Lnorth_2 vss north_2 0.25n
Rnorth_2 north_2 paddle 0.1
Lnorth_3 vss north_3 0.25n
Rnorth_3 north_3 paddle 0.1
Lnorth_4 vss north_4 0.25n
Rnorth_4 north_4 paddle 0.1

Least_1 vss east_1 0.25n
Reast_1 east_1 paddle 0.1
Least_2 vss east_2 0.25n
Reast_2 east_2 paddle 0.1
Least_3 vss east_3 0.25n
Reast_3 east_3 paddle 0.1
Least_4 vss east_4 0.25n
Reast_4 east_4 paddle 0.1

Lsouth_1 vss south_1 0.25n
Rsouth_1 south_1 paddle 0.1
Lsouth_2 vss south_2 0.25n
Rsouth_2 south_2 paddle 0.1
Lsouth_3 vss south_3 0.25n
Rsouth_3 south_3 paddle 0.1
Lsouth_4 vss south_4 0.25n
Rsouth_4 south_4 paddle 0.1

Lwest_1 vss west_1 0.25n
Rwest_1 west_1 paddle 0.1
Lwest_2 vss west_2 0.25n
Rwest_2 west_2 paddle 0.1
Lwest_3 vss west_3 0.25n
Rwest_3 west_3 paddle 0.1
Lwest_4 vss west_4 0.25n
Rwest_4 west_4 paddle 0.1

* couple the bonds of each side, neighbours, one apart and two apart
Knorth_12 Lnorth_1 Lnorth_2 0.28
Knorth_23 Lnorth_2 Lnorth_3 0.28
Knorth_34 Lnorth_3 Lnorth_4 0.28
Knorth_13 Lnorth_1 Lnorth_3 0.16
Knorth_24 Lnorth_2 Lnorth_4 0.16
Knorth_14 Lnorth_1 Lnorth_4 0.11

Keast_12 Least_1 Least_2 0.28
Keast_23 Least_2 Least_3 0.28
Keast_34 Least_3 Least_4 0.28
Keast_13 Least_1 Least_3 0.16
Keast_24 Least_2 Least_4 0.16
Keast_14 Least_1 Least_4 0.11

Ksouth_12 Lsouth_1 Lsouth_2 0.28
Ksouth_23 Lsouth_2 Lsouth_3 0.28
Ksouth_34 Lsouth_3 Lsouth_4 0.28
Ksouth_13 Lsouth_1 Lsouth_3 0.16
Ksouth_24 Lsouth_2 Lsouth_4 0.16
Ksouth_14 Lsouth_1 Lsouth_4 0.11

Kwest_12 Lwest_1 Lwest_2 0.28
Kwest_23 Lwest_2 Lwest_3 0.28
Kwest_34 Lwest_3 Lwest_4 0.28
Kwest_13 Lwest_1 Lwest_3 0.16
Kwest_24 Lwest_2 Lwest_4 0.16
Kwest_14 Lwest_1 Lwest_4 0.11

* paddle and vias to the board plane, shared by every ground current
Lpaddle paddle via {paddle_inductance}
Rpaddle via 0 0.01
.ends bonds
