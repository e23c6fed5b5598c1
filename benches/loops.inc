* One channel core with its surroundings, at the drive set by the node DRIVE
* (-1, 0 or +1 of full scale). The loop named by the bench is opened at one
* gate by the instance's pins.
.subckt loop_fixture VSUP DRIVE FB1 FB2 VP SUM CMS CMI RNO RNI RPO RPI
Xbias VSUP ibias ibias_source
Bvin vin_src 0 V = v(vmid) + v(DRIVE) * {vfs27} * pow((temper + 273.15) / 300.15, 0.9)
Rvin vin_src vin 1k
Rpd pd 0 100
Rshort short 0 100
Rtrim trim 0 100
Xdut VSUP 0 dvdd ibias vin vmid outp outn pd short trim trim trim trim trim trim
+ VP SUM FB1 FB2 CMS CMI RNO RNI RPO RPI stim_channel_core
Vdvdd dvdd 0 {dvdd}
Xload outp outn DRIVE electrode_dc
.ends loop_fixture
