.subckt stim_bias VDD VSS DVDD IBIAS PD VMID PDH PDBH IB1 IB2 IB3 IB4 IB5

* PD LEVEL SHIFTER
XMI1 PDL PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 $ inverter on DVDD
XMI2 PDL PD DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 $ inverter on DVDD
XMLN1 LA PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 $ wins against XMLP1 with 1.62 V of gate drive at ss
XMLN2 LB PDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 $ matched to XMLN1
XMLP1 LA LB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 $ weak cross-coupled load
XMLP2 LB LA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 $ weak cross-coupled load
XMD1 PDBH LB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 $ buffer
XMD2 PDBH LB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 $ buffer
XMD3 PDH PDBH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 $ drives the power-down gates of every block
XMD4 PDH PDBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 $ drives the power-down gates of every block

* IBIAS INPUT
* The pin is opened in power-down and pulled to VDD, so the source on VDD carries no current.
XMS1 IBIAS PDBH IBD VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 $ series switch, 50 mV drop at 10 uA
XMS2 IBIAS PDBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 $ pull-up in power-down
XMN0 IBD IBD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=8 $ L=8 against lambda, 10 uA input diode, unit of every nMOS mirror
XMN1 PBD IBD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=8 $ 10 uA into the pMOS diode
XMP0 PBD PBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=8 $ pMOS diode, 10 uA
XMP1 IB1 PBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=8 $ 10 uA to stim_gm
XMP2 IB2 PBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=8 $ 10 uA to stim_cmfb
XMP3 IB3 PBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=8 $ 10 uA to A1
XMP4 IB4 PBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=8 $ 10 uA to A2
XMP5 IB5 PBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=8 $ 10 uA to stim_trim_dac
XPD1 IBD PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 $ nMOS mirror off
XPD2 PBD PDBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 $ pMOS mirror off

* VMID DIVIDER
* 25 k Thevenin with 20 pF gives 0.5 us, inside the 1 us that keeps VMID settled within the hold.
XMV1 VT PDH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 $ top switch, 200 ohm, opened in power-down
XRVT1 VT RVT_1 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ 50 k, 50 uA at 5 V
XRVT2 RVT_1 RVT_2 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRVT3 RVT_2 RVT_3 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRVT4 RVT_3 RVT_4 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRVT5 RVT_4 VMID VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRVB1 VMID RVB_1 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ matched to RVT
XRVB2 RVB_1 RVB_2 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRVB3 RVB_2 RVB_3 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRVB4 RVB_3 RVB_4 VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XRVB5 RVB_4 VB VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ unit
XMV2 VB PDBH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 $ bottom switch, 200 ohm like XMV1
XMV3 VMID PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 $ VMID held low in power-down
XCV VMID VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 $ 20 pF filter
.ends
