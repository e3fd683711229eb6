* ----------------------------------------------------------------------
* mcml_dff.sp  MCML flip-flop, rising-edge master-slave
* ----------------------------------------------------------------------
.subckt mcml_dff d dn ck ckn q qn vbn vdd vss

* master transparent while ck is low
xmaster d  dn ckn ck  m  mn vbn vdd vss mcml_latch

* slave transparent while ck is high
xslave  m  mn ck  ckn q  qn vbn vdd vss mcml_latch

.ends mcml_dff
