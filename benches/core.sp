core: DC sweep of the drawn core alone to +-2 mA, best-fit line
.include benches/fixture.inc

Vsup vdd 0 {vdd}
Xbias_gm vdd ibgm ibias_source
Xbias_cm vdd ibcm ibias_source

* VMID FROM A DIVIDER ON VDD
Rmid_top vdd vmid 10k
Rmid_bottom vmid 0 10k

* DRIVE
* sweep runs from -1 to +1 of full scale; VP and VN move about VMID in
* opposition, each through 100 ohm.
Vsweep sweep 0 0
Bvp vp_src 0 V = v(vmid) + v(sweep) * {vfs27} * pow((temper + 273.15) / 300.15, 0.9)
Bvn vn_src 0 V = v(vmid) - v(sweep) * {vfs27} * pow((temper + 273.15) / 300.15, 0.9)
Rvp vp_src vp 100
Rvn vn_src vn 100

* CONTROL PINS, AWAKE AND SWITCH OPEN
Rshh shh 0 100
Rshbh shbh vdd 100
Rpdh pdh 0 100
Rpdbh pdbh vdd 100

* LOOPS CLOSED AT THE PINS
Xdut vdd 0 vp vn outp outn vmid ibgm ibcm shh shbh pdh pdbh rn rn rp rp cm cm stim_core
Xload outp outn electrode_sweep

.control
dc vsweep -1 1 0.05
let vd = v(vp) - v(vmid)
let iel = i(v.xload.vmeter)
let vleads = v(outp) - v(outn)
wrdata core.txt vd iel vleads
.endc
.end
