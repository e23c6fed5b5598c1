.subckt stim_short VDD VSS DVDD OUTP OUTN SHORT SHH SHBH

* INPUT INVERTER ON DVDD
XM1 shortb SHORT DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 $ pull-up with 0.6 V overdrive at DVDD 1.62 V
XM2 shortb SHORT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 $ minimum pull-down, drives one gate

* LEVEL SHIFTER
XM3 lsb SHORT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 $ must beat XM5 at 1.62 V gate drive, fs 0 C
XM4 ls shortb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 $ must beat XM6 at 1.62 V gate drive, fs 0 C
XM5 lsb ls VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=4 nf=1 $ weak cross-coupled load
XM6 ls lsb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=4 nf=1 $ weak cross-coupled load

* OUTPUT BUFFERS
XM7 SHH lsb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 $ 1 pF mute load, about 5 ns edge
XM8 SHH lsb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 $ 1 pF mute load, about 5 ns edge
XM9 SHBH ls VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 $ 1 pF mute load, about 5 ns edge
XM10 SHBH ls VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 $ 1 pF mute load, about 5 ns edge

* GATE DRIVERS
* Long, narrow drivers set gate edges of a few tens of ns to keep charge injection low.
XM11 gaten SHBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=4 nf=1 $ slow edge on nfet gate
XM12 gaten SHBH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=8 nf=1 $ slow edge on nfet gate
XM13 gatep SHH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=4 nf=1 $ slow edge on pfet gate
XM14 gatep SHH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=8 nf=1 $ slow edge on pfet gate

* TRANSMISSION GATE
XM15 OUTP gaten OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=10 $ R_on at VMID with the pfet, sf 85 C
XM16 OUTP gatep OUTN VDD sky130_fd_pr__pfet_g5v0d10v5 W=200 L=0.5 nf=20 $ R_on at VMID with the nfet, sf 85 C
.ends
