integrator capacitances, ramp tracking and noise for the model
* ==============================================================================
* integrator.sp                 Cint, Cn, Cc/gm1 and noise of the integrator
* ==============================================================================

* ctia_open is the project's ctia with its summing node brought out as a port,
* written by the model bench from cells/ctia.spice.
.include ctia_open.spice

.param rangesel=0 level=0.55 mode=0 isense=100n

* ------------------------------------------------------------------------------
* Supply, bias and references
* ------------------------------------------------------------------------------

Vdd       vdd          0            {vdd}
Xbias     vdd 0 nb pb nc pc bias
Vrefsrc   vref_src     0            0.35
Rref      vref_src     vref         1k

* ------------------------------------------------------------------------------
* Switch levels
* ------------------------------------------------------------------------------
* RST open and ISO closed, as while OUT ramps. The Cn case opens ISO, so the
* sensor side of the isolation switch, which is not reset, stays out of Cn.

Vrange    range        0            {vdd*rangesel}
Vrst      rst          0            0
Vrstb     rstb         0            {vdd}
Viso      iso          0            {vdd*(mode == 1)}
Visob     isob         0            {vdd*(mode != 1)}
Vboost    boost        0            0

Xctia     vdd 0 iin vref out range rst rstb iso isob boost nb pb nc pc inn ctia_open

.if (mode == 0)

* ------------------------------------------------------------------------------
* Cint: OUT driven, summing node held at VREF
* ------------------------------------------------------------------------------

Vout      out          0            dc {level} ac 1
Vinn      inn          0            dc 0.35

.elseif (mode == 1)

* ------------------------------------------------------------------------------
* Cn: summing node driven, OUT and the sensor pin held
* ------------------------------------------------------------------------------

Vout      out          0            dc {level}
Vinn      inn          0            dc 0.35 ac 1
Viin      iin          0            dc 0.35

.else

* ------------------------------------------------------------------------------
* Integrating, range L at full scale
* ------------------------------------------------------------------------------
* A 0.2 V source behind a huge inductor carries the sensor current from OUT to
* the summing node at DC, so OUT rests mid-ramp. It is open above 0.01 Hz.

Cs        iin          0            5p
Isens     iin          0            dc {isense} ac 1
Vhold     out          hold         0.2
Lhold     hold         inn          1e15

.endif

* comparator input replica on OUT: the main pair and the offset sense device
XMc1      vdd out  ctail  0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc2      vdd vthr ctail  0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Ictail    ctail        0            0.4u
XMc3      vdd out  csense 0 sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
Icsense   csense       0            0.2u
Vthr      vthr         0            0.75

* ------------------------------------------------------------------------------
* Noise references
* ------------------------------------------------------------------------------
* An rppd resistor alone, and an isolation switch held fully on at VREF, each
* driven by a test current, so their noise can be set against 4kT Re(Z).

Iresistor 0            rnode        dc 0 ac 1
XRcheck   rnode        0            rbulk rppd w=0.5u l=19.2u b=3
Vrbulk    rbulk        0            0
Iswitch   0            snode        dc 0 ac 1
XMcheck   snode        vdd          sref  0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vsref     sref         0            0.35

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Cint at five OUT levels in each range
* ------------------------------------------------------------------------------
* The current into the held summing node is the charge that crosses Cint.

alterparam mode = 0
foreach rangesel 0 1
  alterparam rangesel = $rangesel
  set index = 0
  foreach level 0.35 0.45 0.55 0.65 0.75
    alterparam level = $level
    reset
    save i(vinn)
    ac lin 1 100k 100k
    let capacitance = imag(i(vinn))/(2*pi*100e3)
    echo "cint_{$rangesel}_{$index} = $&capacitance"
    echo "level_{$index} = $level"
    let index = $index + 1
    set index = "$&index"
  end
end

* ------------------------------------------------------------------------------
* Cn, range L, OUT mid-ramp
* ------------------------------------------------------------------------------
* The summing node sees Cint and Cn, with OUT held.

alterparam rangesel = 0
alterparam level = 0.55
alterparam mode = 1
reset
save i(vinn)
ac lin 1 100k 100k
let total = -imag(i(vinn))/(2*pi*100e3)
echo "summing_total = $&total"

* ------------------------------------------------------------------------------
* Ramp tracking
* ------------------------------------------------------------------------------
* 1/A is about jw Cc/gm1 between the OTA's first pole and its crossover, so
* the summing node lags a ramp on OUT by Cc/gm1 times the slope.

alterparam mode = 2
reset
save v(out) v(inn)
ac lin 1 100k 100k
let tracking = -imag(v(inn)/v(out))/(2*pi*100e3)
echo "tracking = $&tracking"

* ------------------------------------------------------------------------------
* Noise of OUT and of the summing node
* ------------------------------------------------------------------------------

reset
save all
noise v(out) Isens dec 20 1 1e9
setplot previous
wrdata noise_out.txt onoise_spectrum
reset
save all
noise v(inn) Isens dec 20 1 1e9
setplot previous
wrdata noise_summing.txt onoise_spectrum

* ------------------------------------------------------------------------------
* Noise references
* ------------------------------------------------------------------------------

reset
save v(rnode) v(snode)
ac lin 1 10k 10k
let resistor_real = real(v(rnode))
let switch_real = real(v(snode))
echo "resistor_ohm = $&resistor_real"
echo "switch_ohm = $&switch_real"
reset
save all
noise v(rnode) Iresistor lin 2 10k 20k
setplot previous
let density = onoise_spectrum[0]
echo "resistor_noise = $&density"
reset
save all
noise v(snode) Iswitch lin 2 10k 20k
setplot previous
let density = onoise_spectrum[0]
echo "switch_noise = $&density"
.endc
.end
