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

* PROBES
* The extracted core has one device per finger under names of its own, so each
* output and cascode device is copied by a probe of one 10 um finger. The probes'
* sources are set to the device's terminal voltages after the operating point,
* and a second operating point gives the probes' Vdsat. Nothing connects a
* probe to the channel.

Vd_xmnp d_xmnp 0 0
Vg_xmnp g_xmnp 0 0
Vs_xmnp s_xmnp 0 0
Xp_xmnp d_xmnp g_xmnp s_xmnp 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
Vd_xmnn d_xmnn 0 0
Vg_xmnn g_xmnn 0 0
Vs_xmnn s_xmnn 0 0
Xp_xmnn d_xmnn g_xmnn s_xmnn 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
Vd_xmncp d_xmncp 0 0
Vg_xmncp g_xmncp 0 0
Vs_xmncp s_xmncp 0 0
Xp_xmncp d_xmncp g_xmncp s_xmncp 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
Vd_xmncn d_xmncn 0 0
Vg_xmncn g_xmncn 0 0
Vs_xmncn s_xmncn 0 0
Xp_xmncn d_xmncn g_xmncn s_xmncn 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
Vd_xmpp d_xmpp 0 0
Vg_xmpp g_xmpp 0 0
Vs_xmpp s_xmpp 0 0
Vb_xmpp pb_xmpp 0 0
Xp_xmpp d_xmpp g_xmpp s_xmpp pb_xmpp sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
Vd_xmpn d_xmpn 0 0
Vg_xmpn g_xmpn 0 0
Vs_xmpn s_xmpn 0 0
Vb_xmpn pb_xmpn 0 0
Xp_xmpn d_xmpn g_xmpn s_xmpn pb_xmpn sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
Vd_xmpcp d_xmpcp 0 0
Vg_xmpcp g_xmpcp 0 0
Vs_xmpcp s_xmpcp 0 0
Vb_xmpcp pb_xmpcp 0 0
Xp_xmpcp d_xmpcp g_xmpcp s_xmpcp pb_xmpcp sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
Vd_xmpcn d_xmpcn 0 0
Vg_xmpcn g_xmpcn 0 0
Vs_xmpcn s_xmpcn 0 0
Vb_xmpcn pb_xmpcn 0 0
Xp_xmpcn d_xmpcn g_xmpcn s_xmpcn pb_xmpcn sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29

.control
let least = 10
alter vdrive dc = -1
op
echo "# drive -1: electrode $&i(v.xload.vmeter) A"
let vd_xmnp = v(xdut.xcore.xgmcore.xgm_xnp)
let vg_xmnp = v(xdut.xcore.xgmcore.xgm_gnp)
let vs_xmnp = 0
let vd_xmnn = v(xdut.xcore.xgmcore.xgm_xnn)
let vg_xmnn = v(xdut.xcore.xgmcore.xgm_gnn)
let vs_xmnn = 0
let vd_xmncp = v(xdut.xcore.outpi)
let vg_xmncp = v(xdut.xcore.xgmcore.xgm_vcn)
let vs_xmncp = v(xdut.xcore.xgmcore.xgm_xnp)
let vd_xmncn = v(xdut.xcore.outni)
let vg_xmncn = v(xdut.xcore.xgmcore.xgm_vcn)
let vs_xmncn = v(xdut.xcore.xgmcore.xgm_xnn)
let vd_xmpp = v(xdut.xcore.xgmcore.xgm_xpp)
let vg_xmpp = v(xdut.xcore.xgmcore.xgm_gpp)
let vs_xmpp = vdd
let vd_xmpn = v(xdut.xcore.xgmcore.xgm_xpn)
let vg_xmpn = v(xdut.xcore.xgmcore.xgm_gpn)
let vs_xmpn = vdd
let vd_xmpcp = v(xdut.xcore.outpi)
let vg_xmpcp = v(xdut.xcore.xgmcore.xgm_vcp)
let vs_xmpcp = v(xdut.xcore.xgmcore.xgm_xpp)
let vd_xmpcn = v(xdut.xcore.outni)
let vg_xmpcn = v(xdut.xcore.xgmcore.xgm_vcp)
let vs_xmpcn = v(xdut.xcore.xgmcore.xgm_xpn)
alter vd_xmnp dc = $&vd_xmnp
alter vg_xmnp dc = $&vg_xmnp
alter vs_xmnp dc = $&vs_xmnp
alter vd_xmnn dc = $&vd_xmnn
alter vg_xmnn dc = $&vg_xmnn
alter vs_xmnn dc = $&vs_xmnn
alter vd_xmncp dc = $&vd_xmncp
alter vg_xmncp dc = $&vg_xmncp
alter vs_xmncp dc = $&vs_xmncp
alter vd_xmncn dc = $&vd_xmncn
alter vg_xmncn dc = $&vg_xmncn
alter vs_xmncn dc = $&vs_xmncn
alter vd_xmpp dc = $&vd_xmpp
alter vg_xmpp dc = $&vg_xmpp
alter vs_xmpp dc = $&vs_xmpp
alter vb_xmpp dc = $&v(vdd)
alter vd_xmpn dc = $&vd_xmpn
alter vg_xmpn dc = $&vg_xmpn
alter vs_xmpn dc = $&vs_xmpn
alter vb_xmpn dc = $&v(vdd)
alter vd_xmpcp dc = $&vd_xmpcp
alter vg_xmpcp dc = $&vg_xmpcp
alter vs_xmpcp dc = $&vs_xmpcp
alter vb_xmpcp dc = $&v(vdd)
alter vd_xmpcn dc = $&vd_xmpcn
alter vg_xmpcn dc = $&vg_xmpcn
alter vs_xmpcn dc = $&vs_xmpcn
alter vb_xmpcn dc = $&v(vdd)
op
let margin = abs(@m.xp_xmnp.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xp_xmnp.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "# xmnp $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xp_xmnn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xp_xmnn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "# xmnn $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xp_xmncp.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xp_xmncp.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "# xmncp $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xp_xmncn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xp_xmncn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "# xmncn $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xp_xmpp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xp_xmpp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "# xmpp $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xp_xmpn.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xp_xmpn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "# xmpn $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xp_xmpcp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xp_xmpcp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "# xmpcp $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xp_xmpcn.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xp_xmpcn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "# xmpcn $&margin"
if margin < least
  let least = margin
end
alter vdrive dc = 1
op
echo "# drive 1: electrode $&i(v.xload.vmeter) A"
let vd_xmnp = v(xdut.xcore.xgmcore.xgm_xnp)
let vg_xmnp = v(xdut.xcore.xgmcore.xgm_gnp)
let vs_xmnp = 0
let vd_xmnn = v(xdut.xcore.xgmcore.xgm_xnn)
let vg_xmnn = v(xdut.xcore.xgmcore.xgm_gnn)
let vs_xmnn = 0
let vd_xmncp = v(xdut.xcore.outpi)
let vg_xmncp = v(xdut.xcore.xgmcore.xgm_vcn)
let vs_xmncp = v(xdut.xcore.xgmcore.xgm_xnp)
let vd_xmncn = v(xdut.xcore.outni)
let vg_xmncn = v(xdut.xcore.xgmcore.xgm_vcn)
let vs_xmncn = v(xdut.xcore.xgmcore.xgm_xnn)
let vd_xmpp = v(xdut.xcore.xgmcore.xgm_xpp)
let vg_xmpp = v(xdut.xcore.xgmcore.xgm_gpp)
let vs_xmpp = vdd
let vd_xmpn = v(xdut.xcore.xgmcore.xgm_xpn)
let vg_xmpn = v(xdut.xcore.xgmcore.xgm_gpn)
let vs_xmpn = vdd
let vd_xmpcp = v(xdut.xcore.outpi)
let vg_xmpcp = v(xdut.xcore.xgmcore.xgm_vcp)
let vs_xmpcp = v(xdut.xcore.xgmcore.xgm_xpp)
let vd_xmpcn = v(xdut.xcore.outni)
let vg_xmpcn = v(xdut.xcore.xgmcore.xgm_vcp)
let vs_xmpcn = v(xdut.xcore.xgmcore.xgm_xpn)
alter vd_xmnp dc = $&vd_xmnp
alter vg_xmnp dc = $&vg_xmnp
alter vs_xmnp dc = $&vs_xmnp
alter vd_xmnn dc = $&vd_xmnn
alter vg_xmnn dc = $&vg_xmnn
alter vs_xmnn dc = $&vs_xmnn
alter vd_xmncp dc = $&vd_xmncp
alter vg_xmncp dc = $&vg_xmncp
alter vs_xmncp dc = $&vs_xmncp
alter vd_xmncn dc = $&vd_xmncn
alter vg_xmncn dc = $&vg_xmncn
alter vs_xmncn dc = $&vs_xmncn
alter vd_xmpp dc = $&vd_xmpp
alter vg_xmpp dc = $&vg_xmpp
alter vs_xmpp dc = $&vs_xmpp
alter vb_xmpp dc = $&v(vdd)
alter vd_xmpn dc = $&vd_xmpn
alter vg_xmpn dc = $&vg_xmpn
alter vs_xmpn dc = $&vs_xmpn
alter vb_xmpn dc = $&v(vdd)
alter vd_xmpcp dc = $&vd_xmpcp
alter vg_xmpcp dc = $&vg_xmpcp
alter vs_xmpcp dc = $&vs_xmpcp
alter vb_xmpcp dc = $&v(vdd)
alter vd_xmpcn dc = $&vd_xmpcn
alter vg_xmpcn dc = $&vg_xmpcn
alter vs_xmpcn dc = $&vs_xmpcn
alter vb_xmpcn dc = $&v(vdd)
op
let margin = abs(@m.xp_xmnp.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xp_xmnp.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "# xmnp $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xp_xmnn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xp_xmnn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "# xmnn $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xp_xmncp.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xp_xmncp.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "# xmncp $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xp_xmncn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xp_xmncn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
echo "# xmncn $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xp_xmpp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xp_xmpp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "# xmpp $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xp_xmpn.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xp_xmpn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "# xmpn $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xp_xmpcp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xp_xmpcp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "# xmpcp $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xp_xmpcn.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xp_xmpcn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "# xmpcn $&margin"
if margin < least
  let least = margin
end
echo "headroom_v = $&least"
.endc
.end
