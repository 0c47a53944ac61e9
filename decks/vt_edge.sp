* {{title}}
* ------------------------------------------------------------------
* vt_edge.sp: one pad edge into its fixture, 20 % and 80 % times
* ------------------------------------------------------------------

{{header}}
{{netlist}}

* supplies and control pins, the data pin switched at t_in
{{sources}}

* fixture
Rfixture pad fixture {{r_fixture}}
Vfixture fixture 0 dc {{v_fixture}}

{{dut}}

* crossings
* autostop ends the run once both crossings are measured. noacct keeps the
* run statistics off stdout, where their lines would read as results.
.option autostop noacct{{integration}}
.tran {{step}} {{stop}} 0 {{step}}
.measure tran t20 when v(pad)={{v20}} {{edge}}=1
.measure tran t80 when v(pad)={{v80}} {{edge}}=1
.end
