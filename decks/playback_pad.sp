* {{title}}
* ------------------------------------------------------------------
* playback_pad.sp: the transistor pad's edge into a playback load
* ------------------------------------------------------------------

{{header}}
{{netlist}}

* The waveform runs' settings: a 100 ps step limit with the buffer's trtol
.option trtol={{trtol}}{{integration}}

* supplies and control pins, the data pin switched at t_in
{{sources}}

* load
{{load}}

{{dut}}

.control
tran {{step}} {{stop}}
meas tran t50 when v(pad)={{v50}} {{edge}}=1 td={{after}}
wrdata wave.txt v(pad)
.endc
.end
