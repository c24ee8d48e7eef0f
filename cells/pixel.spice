* ==============================================================================
* pixel.spice                      bias, integrator and spike core of a pixel
* ==============================================================================

.subckt pixel VDD VSS IIN VREF VTH RANGE SPIKE

Xbias     VDD VSS nb pb nc pc                                         bias
Xctia     VDD VSS IIN VREF out RANGE rst rstb iso isob boost nb pb nc pc ctia
Xcore     VDD VSS out VTH SPIKE rst rstb iso isob boost nb            core

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Reset and isolation lines run across the capacitor bank, about 60 um each.

XCrst     rst          VSS      cparasitic c=6f
XCrstb    rstb         VSS      cparasitic c=6f
XCiso     iso          VSS      cparasitic c=4f
XCisob    isob         VSS      cparasitic c=4f
XCboost   boost        VSS      cparasitic c=3f
XCout     out          VSS      cparasitic c=4f
XCvref    VREF         VSS      cparasitic c=10f
XCvth     VTH          VSS      cparasitic c=3f
XCspike   SPIKE        VSS      cparasitic c=3f

.ends pixel
