* ==============================================================================
* ctia.spice                      capacitive transimpedance integrator
* ==============================================================================

.subckt ctia VDD VSS IIN VREF OUT RANGE RST RSTB ISO ISOB BOOST NB PB NC PC

Xota      VDD VSS VREF inn OUT BOOST RSTB NB PB NC PC ota
Xbank     IIN inn OUT VREF RANGE RST RSTB ISO ISOB VDD VSS capbank

* wire loads
XCwi      inn          VSS      cparasitic c=40f
XCwo      OUT          VSS      cparasitic c=10f
XCwnb     NB           VSS      cparasitic c=5f
XCwpb     PB           VSS      cparasitic c=5f
XCwnc     NC           VSS      cparasitic c=5f
XCwpc     PC           VSS      cparasitic c=5f

.ends ctia
