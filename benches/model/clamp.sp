sensor pin clamp level under a reversed current for the model
* ==============================================================================
* clamp.sp                           IIN held by its clamp, current reversed
* ==============================================================================

.param reverse=100n

* ------------------------------------------------------------------------------
* Bank as while the sensor current is reversed
* ------------------------------------------------------------------------------
* OUT sits at its low rail, no spike fires and ISO stays closed, so IIN and
* the summing node rise together until the clamp to VDD conducts the whole
* current. The OTA's gate on the summing node draws nothing, so the bank
* alone gives the level.

Vdd       vdd          0            {vdd}
Vref      vref         0            0.35
Vrange    range        0            0
Vrst      rst          0            0
Vrstb     rstb         0            {vdd}
Viso      iso          0            0
Visob     isob         0            {vdd}
Vout      out          0            0

Irev      0            iin          {reverse}
Xbank     iin inn out vref range rst rstb iso isob vdd 0 capbank

.control
set num_threads=1
op
let clamp_level = v(iin)
let clamp_mv = (v(iin) - v(vdd)) * 1e3
echo "clamp_level = $&clamp_level"
echo "clamp_mv = $&clamp_mv"
.endc
.end
