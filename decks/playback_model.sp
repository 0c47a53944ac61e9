* {{title}}
* ------------------------------------------------------------------
* playback_model.sp: the IBIS model's behavioural buffer into a load
* ------------------------------------------------------------------

{{subckt}}

* supply and data input; the input crosses the trigger level at t_trigger
Vvdd vdd 0 dc {{vdd}}
Vin in 0 pwl(0 {{in_from}} {{in_start}} {{in_from}} {{in_end}} {{in_to}})

* load
{{load}}

Xbuffer pad in vdd 0 {{name}}

* The last sample is pushed past the level, so that a waveform that never
* crosses it in the expected direction is measured at the window's end.
.control
tran {{step}} {{stop}} 0 {{step}}
let last = {{push}} * (time ge {{stop}})
let probe = v(pad) + last
meas tran t50 when probe={{v50}} {{edge}}=1 td={{after}}
wrdata wave.txt v(pad)
.endc
.end
