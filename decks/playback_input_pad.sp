* {{title}}
* ------------------------------------------------------------------
* playback_input_pad.sp: the transistor pad of an input driven through 50 ohm
* ------------------------------------------------------------------

{{header}}
{{netlist}}

* the buffer's integration method and trtol, as its edges take them
.option trtol={{trtol}}{{integration}}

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
