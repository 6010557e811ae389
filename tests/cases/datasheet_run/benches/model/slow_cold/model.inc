* cards at slow_cold
.model nunap_high nunap range=1
+ gm_high=-0.29
.model nunap_low nunap range=0
+ gm_low=-0.2
