drive_error: error of both op-amps from ideal over VIN = VMID +- 1 V
.include benches/fixture.inc
.include spice/stim_drive.spice
.include spice/stim_channel.spice

Xsupplies vdd dvdd vsup supplies
Xbias vsup ibias ibias_source

* INPUT
* VIN is referred to VMID through 1 k; the sweep stops at the accepted range.
Vsweep sweep 0 0
Bvin vin_src 0 V = v(vmid) + v(sweep)
Rvin vin_src vin 1k

* CONTROL PINS, AWAKE AND OPEN
Rpd pd 0 100
Rshort short 0 100
Rtrim trim 0 100

Xdut vdd 0 dvdd ibias vin vmid outp outn pd short trim trim trim trim trim trim stim_channel
Xload outp outn electrode_sweep

.control
save vin vmid xdut.vp xdut.xcore.vn
dc vsweep -1 1 0.02

* ERROR AT THE PINS
* Ideal VP is VIN at the pin, ideal VN is its mirror about VMID.
let a1_error = abs(v(xdut.vp) - v(vin))
let a2_error = abs(v(xdut.xcore.vn) - (2 * v(vmid) - v(vin)))
let worst = 1e3 * max(vecmax(a1_error), vecmax(a2_error))

* A sweep that stops early leaves short vectors, so the figure is printed only for the whole range.
let points = length(a1_error)
if points = 101
  echo "error_mv = $&worst"
else
  echo "drive_error: the sweep stopped after $&points points"
end
.endc
.end
