* Bench parameters that a row may set with its at = {...} key.
* IBIAS in units of its nominal 10 uA
.param ibias_scale = 1

* Latch states of the level shifters at the start of the no_dvdd bench, 1 for
* the state that a 1 on the shifter's input leaves
.param pd_latch = 0
.param short_latch = 0
.param trim_latch = 1
