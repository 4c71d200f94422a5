* behavioural bias, ports as the transistor cell

.param bias_current=40u

.subckt bias_core vdd vss en ibias_dco ibias=bias_current
bout vdd ibias_dco i = {ibias} * u(v(en,vss) - v(vdd,vss)/2)
.ends bias_core
