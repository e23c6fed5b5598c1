wake: drive applied before WAKE, release, then sleep and a second wake at zero drive
.include benches/fixture.inc
.include spice/stim_drive.spice
.include spice/stim_channel.spice
.include spice/stim_seq_cosim.spice

Xsupplies vdd dvdd vsup supplies
Xbias vsup ibias ibias_source

* CLOCK AND SEQUENCER
Vclk clk_src 0 PULSE(0 {dvdd} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 0.2u 0 0.205u {dvdd})
Rrst rst_src rst_n 100
Vwake wake_src 0 PWL(0 0 5.2u 0 5.205u {dvdd} 45u {dvdd} 45.005u 0 55u 0 55.005u {dvdd})
Rwake wake_src wake 100

* SHORT_REQ falls just after READY and rises before sleep
Vreq req_src 0 PWL(0 {dvdd} 17.6u {dvdd} 17.605u 0 41u 0 41.005u {dvdd})
Rreq req_src short_req 100
Xseq dvdd 0 clk rst_n wake short_req pd short ready stim_seq_cosim

* INPUT
* Half of full scale (1 mA) is applied before WAKE, so the hold must mute it.
* After the settling window an equal opposite phase returns the blocking
* capacitor's charge, so the later zero-drive events start from rest.
Vshape shape 0 PWL(0 0 1u 0 1.2u 0.5 30u 0.5 30.2u -0.5 39.5u -0.5 39.7u 0)
Bvin vin_src 0 V = v(vmid) + v(shape) * {vfs27} * pow((temper + 273.15) / 300.15, 0.9)
Rvin vin_src vin 1k

* TRIM AT ZERO
Rtrim trim 0 100

Xdut vdd 0 dvdd ibias vin vmid outp outn pd short trim trim trim trim trim trim stim_channel
Xload outp outn electrode

.control
tran 20n 75u 0 50n
let iel = i(v.xload.vmeter)
wrdata wake.txt iel v(wake) v(short)
.endc
.end
