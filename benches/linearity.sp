linearity: channel transfer swept past +-2.2 mA, and the current at +-1 V
.include benches/fixture.inc
.include spice/stim_drive.spice
.include spice/stim_channel.spice

Xsupplies vdd dvdd vsup supplies
Xbias vsup ibias ibias_source

* INPUT
* VIN - VMID is the sum of a slow ramp and a fixed step, through 1 k. Every DC
* point of this channel falls back to gmin stepping, about 2 s each, so the
* transfer is swept by a ramp of 10 mV/us instead. Its lag behind DC is a few uA
* of offset, which the best-fit line takes out, and the measurement checks it
* against operating points at +-0.75 V, inside +-2.2 mA at every corner. Past
* the knee the clamp's own loop lags the ramp, so that is no place to check it.
Vramp ramp 0 dc 0 PWL(0 -1.4 280u 1.4)
Vstep step 0 0
Bvin vin_src 0 V = v(vmid) + v(ramp) + v(step)
Rvin vin_src vin 1k

* CONTROL PINS, AWAKE AND OPEN
Rpd pd 0 100
Rshort short 0 100
Rtrim trim 0 100

Xdut vdd 0 dvdd ibias vin vmid outp outn pd short trim trim trim trim trim trim stim_channel
Xload outp outn electrode_sweep

.control
* CURRENT AT -1 V AND +1 V
dc vstep -1 1 2
if $sim_status
  echo "Error: the operating points at +-1 V failed"
  quit 1
end
let vd = v(vin_src) - v(vmid)
let iel = i(v.xload.vmeter)
wrdata onevolt.txt vd iel

* RAMP CHECK POINTS
dc vstep -0.75 0.75 1.5
if $sim_status
  echo "Error: the operating points at +-0.75 V failed"
  quit 1
end
let vd = v(vin_src) - v(vmid)
let iel = i(v.xload.vmeter)
wrdata rampcheck.txt vd iel

* TRANSFER
tran 0.5u 280u 0 0.5u
if $sim_status
  echo "Error: the sweep did not run to its end"
  quit 1
end
let vd = v(vin_src) - v(vmid)
let iel = i(v.xload.vmeter)
let vleads = v(outp) - v(outn)
wrdata linearity.txt vd iel vleads
.endc
.end
