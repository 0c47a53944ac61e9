* {{title}}
* ------------------------------------------------------------------
* vt.sp: one pad edge into its fixture
* ------------------------------------------------------------------

{{header}}
{{netlist}}

* supplies and control pins, the data pin switched at t_in
{{sources}}

* fixture
Rfixture pad fixture {{r_fixture}}
Vfixture fixture 0 dc {{v_fixture}}

{{dut}}

.control
tran {{step}} {{stop}}
meas tran t20 when v(pad)={{v20}} {{edge}}=1
meas tran t80 when v(pad)={{v80}} {{edge}}=1
.endc
.end
