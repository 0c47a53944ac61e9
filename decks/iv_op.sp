* {{title}}
* ------------------------------------------------------------------
* iv_op.sp: one DC point of the pad, solved alone from rest
* ------------------------------------------------------------------

{{header}}
{{netlist}}

* supplies and control pins, in this point's state
{{sources}}

* pad source at this point's voltage
Vpad padsrc 0 dc {{voltage}}
Vmeas padsrc pad dc 0

{{dut}}

* ngspice's transient operating point from rest, then the currents at it
.control
{{operating_point}}
op
{{reads}}
.endc
.end
