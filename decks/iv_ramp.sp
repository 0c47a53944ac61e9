* {{title}}
* ------------------------------------------------------------------
* iv_ramp.sp: slow ramp of the pad, up and back down
* ------------------------------------------------------------------

{{header}}
{{netlist}}

* supplies and control pins
{{sources}}

* The pad ramps from 2 % of the range below -VDD to 2 % above 2 VDD in
* ramp_half and back in another ramp_half, so that every table voltage is a
* true crossing. The step limit gives a sample every {{sample_mv}} mV at 1 ms.
.param ramp_half = 1m
Vpad padsrc 0 pwl(0 {{low}} {ramp_half} {{high}} {2 * ramp_half} {{low}})
Vmeas padsrc pad dc 0

{{dut}}

.tran {{step}} {2 * ramp_half} 0 {{step}}

.control
set wr_singlescale
set wr_vecnames
run

* crossings of the table's end voltages, for the ramp's own slope
meas tran t_up_first when v(pad)={{first}} rise=1
meas tran t_up_last when v(pad)={{last}} rise=1
meas tran t_down_last when v(pad)={{last}} fall=1
meas tran t_down_first when v(pad)={{first}} fall=1
write ramp.raw v(pad) i(vmeas)
wrdata ramp.txt v(pad) i(vmeas)
.endc
.end
