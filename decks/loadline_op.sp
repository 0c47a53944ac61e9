* {{title}}
* ------------------------------------------------------------------
* loadline_op.sp: the pad's DC operating point with a load
* ------------------------------------------------------------------

{{header}}
{{netlist}}

* supplies and control pins
{{sources}}

* load
{{load}}

{{dut}}

* The operating point starts from the tables' solution, so that where the
* pad has more than one, the one nearest the tables' is found.
.nodeset {{nodeset}}

.control
op
{{prints}}
.endc
.end
