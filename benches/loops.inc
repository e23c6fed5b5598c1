* One channel core with its surroundings, with VIN - VMID set by the node DRIVE
* in volts. The loop named by the bench is opened at one gate by the instance's
* pins.
.subckt loop_fixture VSUP DRIVE FB1 FB2 VP SUM CMS CMI RNO RNI RPO RPI
Xbias VSUP ibias ibias_source
Bvin vin_src 0 V = v(vmid) + v(DRIVE)
Rvin vin_src vin 1k
Rpd pd 0 100
Rshort short 0 100
Rtrim trim 0 100
Xdut VSUP 0 dvdd ibias vin vmid outp outn pd short trim trim trim trim trim trim
+ VP SUM FB1 FB2 CMS CMI RNO RNI RPO RPI stim_channel_core
Vdvdd dvdd 0 {dvdd}
Xload outp outn electrode_sweep
.ends loop_fixture
