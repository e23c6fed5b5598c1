v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transconductor core} -300 -460 0 0 0.6 0.6 {}
T {The loop pins (RNO, RNI, RPO, RPI, CMS, CMI) are joined in stim_channel.
They stay separate ports so that the loop benches can break each loop.} -300 -400 0 0 0.25 0.25 {}
C {iopin.sym} -300 -320 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 360 0 1 {name=p2 lab=VSS}
C {iopin.sym} -250 -180 0 1 {name=p3 lab=VP}
C {iopin.sym} -250 -140 0 1 {name=p4 lab=VN}
C {iopin.sym} 520 -180 0 0 {name=p5 lab=OUTP}
C {iopin.sym} 480 260 0 0 {name=p6 lab=OUTN}
C {iopin.sym} 560 80 0 1 {name=p7 lab=VMID}
C {iopin.sym} -250 -60 0 1 {name=p8 lab=IBGM}
C {iopin.sym} 560 140 0 1 {name=p9 lab=IBCM}
C {iopin.sym} -250 0 0 1 {name=p10 lab=SHH}
C {iopin.sym} -250 40 0 1 {name=p11 lab=SHBH}
C {iopin.sym} -250 100 0 1 {name=p12 lab=PDH}
C {iopin.sym} -250 140 0 1 {name=p13 lab=PDBH}
C {iopin.sym} 250 20 0 0 {name=p14 lab=RNO}
C {iopin.sym} 250 60 0 0 {name=p15 lab=RNI}
C {iopin.sym} 250 120 0 0 {name=p16 lab=RPO}
C {iopin.sym} 250 160 0 0 {name=p17 lab=RPI}
C {iopin.sym} 1030 80 0 0 {name=p18 lab=CMS}
C {iopin.sym} 1030 120 0 0 {name=p19 lab=CMI}
N -300 -320 1000 -320 {lab=VDD}
N -300 360 1000 360 {lab=VSS}
N 0 -240 0 -320 {lab=VDD}
N 800 -80 800 -320 {lab=VDD}
N 0 240 0 360 {lab=VSS}
N 800 280 800 360 {lab=VSS}
N -170 -180 -250 -180 {lab=VP}
N -170 -140 -250 -140 {lab=VN}
N -170 -60 -250 -60 {lab=IBGM}
N -170 0 -250 0 {lab=SHH}
N -170 40 -250 40 {lab=SHBH}
N -170 100 -250 100 {lab=PDH}
N -170 140 -250 140 {lab=PDBH}
N 170 20 250 20 {lab=RNO}
N 170 60 250 60 {lab=RNI}
N 170 120 250 120 {lab=RPO}
N 170 160 250 160 {lab=RPI}
N 170 -180 440 -180 {lab=OUTP}
N 440 -180 520 -180 {lab=OUTP}
N 440 -180 440 -20 {lab=OUTP}
N 440 -20 650 -20 {lab=OUTP}
N 170 -140 400 -140 {lab=OUTN}
N 400 -140 400 20 {lab=OUTN}
N 400 20 650 20 {lab=OUTN}
N 400 20 400 260 {lab=OUTN}
N 400 260 480 260 {lab=OUTN}
N 650 80 560 80 {lab=VMID}
N 650 140 560 140 {lab=IBCM}
N 170 -60 250 -60 {lab=CMC}
N 950 -20 1030 -20 {lab=CMC}
N 950 80 1030 80 {lab=CMS}
N 950 120 1030 120 {lab=CMI}
C {stim_gm.sym} 0 0 0 0 {name=xgm}
C {stim_cmfb.sym} 800 100 0 0 {name=xcmfb}
C {lab_pin.sym} 250 -60 0 1 {name=l1 lab=CMC}
C {lab_pin.sym} 1030 -20 0 1 {name=l2 lab=CMC}
C {lab_pin.sym} 650 180 0 0 {name=l3 lab=PDH}
C {lab_pin.sym} 650 220 0 0 {name=l4 lab=PDBH}
