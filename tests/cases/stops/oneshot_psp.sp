* ==============================================================================
* oneshot_psp.sp               one-shot alone on the kit's PSP103 devices
* ==============================================================================
* The one-shot on an ideal NB (0.2427 V, the bias cell's NB at tt), its
* trigger a sine squared by two inverters, so no source sets a breakpoint
* at the edges. run.sh sets the sine's frequency (fr) and the maximum step.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.option reltol=1e-4 method=gear
.param vdd=1.2 fr=700k
.include ../../../../cells/oneshot.spice

Vdd  vdd  0  1.2
Vnb  nb   0  0.2427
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
