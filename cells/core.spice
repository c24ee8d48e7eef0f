* ==============================================================================
* core.spice                             threshold comparator and reset one-shot
* ==============================================================================

.subckt core VDD VSS INP INN SPIKE RST RSTB ISO ISOB BOOST NB

Xcomparator  VDD VSS INP INN decision NB                         comparator
Xoneshot     VDD VSS decision RST RSTB ISO ISOB BOOST SPIKE NB   oneshot

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Internal nodes of both blocks carry their own estimates; these are the nets
* between them and the input routing.

XCdecision   decision  VSS  cparasitic c=3f
XCinp        INP       VSS  cparasitic c=3f
XCinn        INN       VSS  cparasitic c=3f
XCnb         NB        VSS  cparasitic c=3f

.ends core
