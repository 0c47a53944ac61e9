* {{title}}
* ------------------------------------------------------------------
* vt.sp: one pad edge into its fixture, sampled until the window ends
* ------------------------------------------------------------------

{{header}}
{{netlist}}

* The step limit keeps the slow tail sampled; trtol = 1, unless the buffer
* asks for another, gives the edge the fine steps that a fixed 10 ps limit
* would (within 0.3 % of dt 20-80)
.option trtol={{trtol}}{{integration}}

* supplies and control pins, the data pin switched at t_in
{{sources}}

* fixture
Rfixture pad fixture {{r_fixture}}
Vfixture fixture 0 dc {{v_fixture}}

{{dut}}

.control
tran {{step}} {{stop}}
meas tran v_last find v(pad) at={{stop}}
wrdata wave.txt v(pad){{meters}}
.endc
.end
