* Bench parameters that a row may set with its at = {...} key.
* IBIAS in units of its nominal 10 uA
.param ibias_scale = 1
