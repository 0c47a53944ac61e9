* {{title}}
* ------------------------------------------------------------------
* vt_level.sp: settled pad levels with the fixture attached
* ------------------------------------------------------------------

{{header}}
{{netlist}}
.option gminfactor=1000 noopiter

* supplies and control pins
{{sources}}

* fixture
Rfixture pad fixture {{r_fixture}}
Vfixture fixture 0 dc {{v_fixture}}
Vidx idx 0 dc 0

{{dut}}

.control
{{levels}}
.endc
.end
