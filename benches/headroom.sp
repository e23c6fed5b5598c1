headroom: least Vds - Vdsat of the output and cascode devices at full scale
.include benches/fixture.inc
.include spice/stim_drive.spice
.include spice/stim_channel.spice

Xsupplies vdd dvdd vsup supplies
Xbias vsup ibias ibias_source

* INPUT
* drive is -1 or +1 of full scale, through the 1 k source resistance
Vdrive drive 0 -1
Bvin vin_src 0 V = v(vmid) + v(drive) * {vfs27} * pow((temper + 273.15) / 300.15, 0.9)
Rvin vin_src vin 1k

* CONTROL PINS, AWAKE AND OPEN
Rpd pd 0 100
Rshort short 0 100
Rtrim trim 0 100

* The opposing source stands in for the charged 1 uF, so the leads swing VMID +- 1.1 V.
Xdut vdd 0 dvdd ibias vin vmid outp outn pd short trim trim trim trim trim trim stim_channel
Xload outp outn electrode_sweep

.control
let least = 10
alter vdrive dc = -1
op
echo "# drive -1: electrode $&i(v.xload.vmeter) A"
let margin = abs(@m.xdut.xcore.xgm.xmnp.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xgm.xmnp.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "# xmnp $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xcore.xgm.xmnn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xgm.xmnn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "# xmnn $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xcore.xgm.xmncp.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xgm.xmncp.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "# xmncp $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xcore.xgm.xmncn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xgm.xmncn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "# xmncn $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xcore.xgm.xmpp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xgm.xmpp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "# xmpp $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xcore.xgm.xmpn.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xgm.xmpn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "# xmpn $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xcore.xgm.xmpcp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xgm.xmpcp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "# xmpcp $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xcore.xgm.xmpcn.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xgm.xmpcn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "# xmpcn $&margin"
if margin < least
  let least = margin
end
alter vdrive dc = 1
op
echo "# drive 1: electrode $&i(v.xload.vmeter) A"
let margin = abs(@m.xdut.xcore.xgm.xmnp.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xgm.xmnp.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "# xmnp $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xcore.xgm.xmnn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xgm.xmnn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "# xmnn $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xcore.xgm.xmncp.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xgm.xmncp.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "# xmncp $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xcore.xgm.xmncn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xgm.xmncn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "# xmncn $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xcore.xgm.xmpp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xgm.xmpp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "# xmpp $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xcore.xgm.xmpn.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xgm.xmpn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "# xmpn $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xcore.xgm.xmpcp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xgm.xmpcp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "# xmpcp $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xcore.xgm.xmpcn.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xgm.xmpcn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "# xmpcn $&margin"
if margin < least
  let least = margin
end
echo "headroom_v = $&least"
.endc
.end
