* {{title}}
* ------------------------------------------------------------------
* vt_level.sp: settled pad levels with the load attached
* ------------------------------------------------------------------

{{header}}
{{netlist}}
.option gminfactor=1000 noopiter

* supplies and control pins
{{sources}}

* load
{{load}}
Vidx idx 0 dc 0

{{dut}}

.control
{{levels}}
.endc
.end
