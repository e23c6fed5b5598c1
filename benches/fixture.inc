* Shared bench pieces: supply meters, bias source, input source and electrode.

* SUPPLIES
* The macro's VDD, DVDD and IBIAS currents pass through meters, so the figures
* count exactly what the channel takes.
.subckt supplies VDD_PIN DVDD_PIN VSUP
Vsup VSUP 0 {vdd}
Vmeter_vdd VSUP VDD_PIN 0
Vdvdd dvdd_src 0 {dvdd}
Vmeter_dvdd dvdd_src DVDD_PIN 0
.ends supplies

* BIAS SOURCE
* A kit pMOS mirror on VDD sources 10 uA into IBIAS through a meter, scaled by
* ibias_scale for the rows at the bias current's tolerance.
.subckt ibias_source VSUP IBIAS_PIN
Iref pref 0 {10u * ibias_scale}
XMref pref pref VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMout pout pref VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
Vmeter_ibias pout IBIAS_PIN 0
.ends ibias_source

* ELECTRODE
* 1 k in series with 1 uF, 100 pF from each lead to ground.
.subckt electrode PLUS MINUS
Vmeter PLUS tissue 0
Rtissue tissue mid 1k
Cblock mid MINUS 1u
Clead_p PLUS 0 100p
Clead_n MINUS 0 100p
.ends electrode

* ELECTRODE AT DC
* The 1 uF is replaced by a source that opposes the current, as the charged
* capacitor does at the end of a phase: 0.2 V at full scale, in proportion below.
.subckt electrode_dc PLUS MINUS SHAPE
Vmeter PLUS tissue 0
Rtissue tissue mid 1k
Bblock mid MINUS V = 0.2 * v(SHAPE)
Clead_p PLUS 0 100p
Clead_n MINUS 0 100p
.ends electrode_dc

* ELECTRODE IN A DC SWEEP
* Here the opposing source follows the current itself, 0.2 V at 2 mA, as the
* capacitor's charge at the end of a phase of that current.
.subckt electrode_sweep PLUS MINUS
Vmeter PLUS tissue 0
Rtissue tissue mid 1k
Bblock mid MINUS V = 0.2 * i(Vmeter) / 2m
Clead_p PLUS 0 100p
Clead_n MINUS 0 100p
.ends electrode_sweep
