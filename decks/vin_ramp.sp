* {{title}}
* ------------------------------------------------------------------
* vin_ramp.sp: input thresholds on a slow ramp of the pad
* ------------------------------------------------------------------

{{header}}
{{netlist}}

* supplies and control pins
{{sources}}

* The pad ramps from ground to VDD in 1 ms and back in 1 ms. The step limit
* gives a sample every {{sample_mv}} mV, because a coarser ramp moves the
* thresholds of a Schmitt trigger.
.param ramp_half = 1m
Vpad padsrc 0 pwl(0 0 {ramp_half} {{vdd}} {2 * ramp_half} 0)
Vmeas padsrc pad dc 0

{{dut}}

.tran {{step}} {2 * ramp_half} 0 {{step}}

.control
set wr_singlescale
set wr_vecnames
run

* Vinh on the upward half, Vinl on the downward half
meas tran vinh find v(pad) when v({{node}})={{level}} rise=1
meas tran vinl find v(pad) when v({{node}})={{level}} fall=1
wrdata ramp.txt v(pad) i(vmeas) v({{node}})
.endc
.end
