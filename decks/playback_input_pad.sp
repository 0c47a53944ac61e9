* {{title}}
* ------------------------------------------------------------------
* playback_input_pad.sp: the transistor pad of an input driven through 50 ohm
* ------------------------------------------------------------------

{{header}}
{{netlist}}

* supplies and control pins, high impedance
{{sources}}

* source through 50 ohm, overshooting both rails by 20 %
{{source}}

{{dut}}

.control
tran {{step}} {{stop}} 0 {{step}}
{{measures}}
.endc
.end
