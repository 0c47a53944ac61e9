* {{title}}
* ------------------------------------------------------------------
* playback_input_model.sp: an input model's behavioural pad driven through 50 ohm
* ------------------------------------------------------------------

{{subckt}}

Vvdd vdd 0 dc {{vdd}}

* source through 50 ohm, overshooting both rails by 20 %
{{source}}

Xpad pad vdd 0 {{name}}

.control
tran {{step}} {{stop}} 0 {{step}}
{{measures}}
.endc
.end
