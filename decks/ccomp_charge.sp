* {{title}}
* ------------------------------------------------------------------
* ccomp_charge.sp: charge drawn by a pad ramp in high impedance
* ------------------------------------------------------------------

{{header}}
{{netlist}}

* supplies and control pins
{{sources}}

* pad ramp of 0.5 V at 1 V/ns across VDD / 2
* The dc value is the level after the ramp, for the closing operating point.
Vpad padsrc 0 dc {{high}} pwl(0 {{low}} {{start}} {{low}} {{end}} {{high}})
Vmeas padsrc pad dc 0

{{dut}}

.control
tran {{step}} {{stop}} 0 {{step}}
meas tran i_before avg i(vmeas) from={{before}} to={{start}}
meas tran charge integ i(vmeas) from={{start}} to={{stop}}
op
let i_after = i(vmeas)
print i_after
.endc
.end
