* ==============================================================================
* core.spice                             threshold comparator and reset one-shot
* ==============================================================================

.subckt core VDD VSS INP INN SPIKE RST RSTB ISO ISOB BOOST NB

Xcomparator  VDD VSS INP INN decision NB                         comparator
Xoneshot     VDD VSS decision RST RSTB ISO ISOB BOOST SPIKE NB   oneshot

.ends core
