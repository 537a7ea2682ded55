* sasbiq top level

.subckt sasbiq vdd vss vin vcm ib1 ib2 lp bp hp
XCORE vdd vss vin vcm lp bp hp x x bias_ddcc bias_c1 bias_c2 sasbiq_core
XBIAS vdd vss ib1 ib2 bias_ddcc bias_c1 bias_c2 sasbiq_bias

* wire estimates
Cw_ib1 ib1 vss 50f
Cw_ib2 ib2 vss 50f
Cw_bias_ddcc bias_ddcc vss 40f
Cw_bias_c1 bias_c1 vss 40f
Cw_bias_c2 bias_c2 vss 40f
.ends sasbiq
