* Nunap clamp current probe
* The extracted core renumbers its devices, so the clamp's current cannot be read from its own instances.
* This replica of its two rows copies the die's clamp gate and supply through ideal followers, which load
* nothing on the die, and carries the current that the drawn clamp carries at the same voltages.
.subckt clamp_probe gate vcc vss
Egate replica_gate 0 gate vss 1
Esupply replica_supply 0 vcc vss 1
Vsense replica_supply replica_drain 0
XMreplica_1 replica_drain replica_gate 0 0 sg13_hv_nmos w=1584u l=0.6u ng=24 as=320.8p ad=301p ps=1726u pd=1593u
XMreplica_2 replica_drain replica_gate 0 0 sg13_hv_nmos w=1584u l=0.6u ng=24 as=320.8p ad=301p ps=1726u pd=1593u
.ends clamp_probe
