* {{title}}
* ------------------------------------------------------------------
* iv_ramp_read.sp: currents of a finished ramp at chosen voltages
* ------------------------------------------------------------------

* ngspice in batch mode wants a circuit and an analysis before it loads a
* raw file, so a resistor and its operating point stand in.
Rkeep keep 0 1

.control
op
load {{raw}}
{{measures}}
.endc
.end
