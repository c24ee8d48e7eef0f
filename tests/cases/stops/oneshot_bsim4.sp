* ==============================================================================
* oneshot_bsim4.sp        the same one-shot on ngspice's built-in BSIM4
* ==============================================================================
* Generic BSIM4 devices (vth0 0.4 V, 2.5 nm oxide) stand under the kit's
* subcircuit names, for diagnosis only. NB is 0.465 V, where a 1/2 um unit
* carries about 0.2 uA, as the kit's unit does at tt. The MIM capacitors are
* the kit's. The one-shot's netlist, trigger and steps are those of
* oneshot_psp.sp.

.lib cornerCAP.lib cap_typ
.subckt sg13_lv_nmos d g s b w=1u l=1u as=0 ad=0 ps=0 pd=0
M1 d g s b nb4 w={w} l={l} as={as} ad={ad} ps={ps} pd={pd}
.model nb4 nmos level=14 version=4.8.1 vth0=0.4 toxe=2.5n toxp=2.5n toxm=2.5n
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u as=0 ad=0 ps=0 pd=0
M1 d g s b pb4 w={w} l={l} as={as} ad={ad} ps={ps} pd={pd}
.model pb4 pmos level=14 version=4.8.1 vth0=-0.4 toxe=2.5n toxp=2.5n toxm=2.5n
.ends
.option reltol=1e-4 method=gear
.param vdd=1.2 fr=700k
.include ../../../../cells/oneshot.spice

Vdd  vdd  0  1.2
Vnb  nb   0  0.465
Vs   s    0  sin(0.6 0.6 {fr})
XI1  a    s  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XI2  a    s  0   0   sg13_lv_nmos w=0.3u l=0.13u
XI3  trig a  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XI4  trig a  0   0   sg13_lv_nmos w=0.3u l=0.13u
Xos  vdd 0 trig rst rstb iso isob boost spike nb oneshot

.control
tran 1n 30u 0 250n
rusage tranpoints
meas tran pulse trig v(rst) val=0.6 rise=10 targ v(rst) val=0.6 fall=10
.endc
.end
