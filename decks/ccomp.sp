* {{title}}
* ------------------------------------------------------------------
* ccomp.sp: pad admittance at 10 MHz in high impedance
* ------------------------------------------------------------------

{{header}}
{{netlist}}

* supplies and control pins
{{sources}}

* pad bias with a small-signal source
Vpad padsrc 0 dc {{bias}} ac 1
Vmeas padsrc pad dc 0

{{dut}}

.control
ac lin 3 9.9meg 10.1meg
let ccomp = imag(i(vmeas)) / (2 * pi * frequency)
meas ac ccomp_ac find ccomp at=10meg
{{meters}}.endc
.end
