* {{title}}
* ------------------------------------------------------------------
* iv_dc.sp: DC sweep of the pad through chosen points
* ------------------------------------------------------------------

{{header}}
{{netlist}}

* Under ngspice's HSPICE compatibility every DC point is a fresh operating
* point. Going straight to coarse gmin steps cuts its cost at -40 C by three
* quarters and leaves the solution as it was.
.option gminfactor=1000 noopiter

* supplies and control pins
{{sources}}

* pad source: vidx steps through the chosen pad voltages
Vidx idx 0 dc 0
Bpad padsrc 0 V = pwl(v(idx), {{points}})
Vmeas padsrc pad dc 0

{{dut}}

.control
{{sweeps}}
.endc
.end
