channel: wake, a +-2 mA 100 us biphasic pair and sleep under stim_seq
.include benches/fixture.inc
.include spice/stim_drive.spice
.include spice/stim_channel.spice
.include spice/stim_seq_cosim.spice

Xsupplies vdd dvdd vsup supplies
Xbias vsup ibias ibias_source

* CLOCK AND SEQUENCER
* 1 MHz with 5 ns edges; rising edges at 0.5 us + k us.
Vclk clk_src 0 PULSE(0 {dvdd} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 {dvdd} 50n {dvdd} 55n 0 0.2u 0 0.205u {dvdd})
Rrst rst_src rst_n 100
Vwake wake_src 0 PWL(0 0 2.2u 0 2.205u {dvdd} 250u {dvdd} 250.005u 0)
Rwake wake_src wake 100

* SHORT_REQ falls 10 ns after a clock edge, the worst phase, 5 us before the first edge
Vreq req_src 0 PWL(0 {dvdd} 15.51u {dvdd} 15.515u 0 245u 0 245.005u {dvdd})
Rreq req_src short_req 100
Xseq dvdd 0 clk rst_n wake short_req pd short ready stim_seq_cosim

* INPUT
* shape is +1, 0 or -1 of full scale, with 200 ns edges.
Vshape shape 0 PWL(0 0 20.5u 0 20.7u 1 120.5u 1 120.7u 0 140.5u 0 140.7u -1 240.5u -1 240.7u 0)
Bvin vin_src 0 V = v(vmid) + v(shape) * {vfs27} * pow((temper + 273.15) / 300.15, 0.9)
Rvin vin_src vin 1k

* TRIM AT ZERO
Rtrim trim 0 100

Xdut vdd 0 dvdd ibias vin vmid outp outn pd short trim trim trim trim trim trim stim_channel
Xload outp outn electrode

.control
tran 20n 256u 0 50n
let iel = i(v.xload.vmeter)
wrdata channel.txt iel
.endc
.end
