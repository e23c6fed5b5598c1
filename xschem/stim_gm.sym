v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 -220 150 -220 {}
L 4 150 -220 150 220 {}
L 4 150 220 -150 220 {}
L 4 -150 220 -150 -220 {}
L 4 0 -240 0 -220 {}
L 4 0 220 0 240 {}
L 4 -170 -180 -150 -180 {}
L 4 -170 -140 -150 -140 {}
L 4 150 -180 170 -180 {}
L 4 150 -140 170 -140 {}
L 4 150 -60 170 -60 {}
L 4 -170 -60 -150 -60 {}
L 4 -170 0 -150 0 {}
L 4 -170 40 -150 40 {}
L 4 -170 100 -150 100 {}
L 4 -170 140 -150 140 {}
L 4 150 20 170 20 {}
L 4 150 60 170 60 {}
L 4 150 120 170 120 {}
L 4 150 160 170 160 {}
B 5 -2.5 -242.5 2.5 -237.5 {name=VDD dir=inout}
B 5 -2.5 237.5 2.5 242.5 {name=VSS dir=inout}
B 5 -172.5 -182.5 -167.5 -177.5 {name=VP dir=inout}
B 5 -172.5 -142.5 -167.5 -137.5 {name=VN dir=inout}
B 5 167.5 -182.5 172.5 -177.5 {name=OUTP dir=inout}
B 5 167.5 -142.5 172.5 -137.5 {name=OUTN dir=inout}
B 5 167.5 -62.5 172.5 -57.5 {name=CMC dir=inout}
B 5 -172.5 -62.5 -167.5 -57.5 {name=IBN dir=inout}
B 5 -172.5 -2.5 -167.5 2.5 {name=SHH dir=inout}
B 5 -172.5 37.5 -167.5 42.5 {name=SHBH dir=inout}
B 5 -172.5 97.5 -167.5 102.5 {name=PDH dir=inout}
B 5 -172.5 137.5 -167.5 142.5 {name=PDBH dir=inout}
B 5 167.5 17.5 172.5 22.5 {name=RNO dir=inout}
B 5 167.5 57.5 172.5 62.5 {name=RNI dir=inout}
B 5 167.5 117.5 172.5 122.5 {name=RPO dir=inout}
B 5 167.5 157.5 172.5 162.5 {name=RPI dir=inout}
T {VDD} 5 -215 0 0 0.2 0.2 {}
T {VSS} 5 200 0 0 0.2 0.2 {}
T {VP} -145 -190 0 0 0.2 0.2 {}
T {VN} -145 -150 0 0 0.2 0.2 {}
T {IBN} -145 -70 0 0 0.2 0.2 {}
T {SHH} -145 -10 0 0 0.2 0.2 {}
T {SHBH} -145 30 0 0 0.2 0.2 {}
T {PDH} -145 90 0 0 0.2 0.2 {}
T {PDBH} -145 130 0 0 0.2 0.2 {}
T {OUTP} 145 -190 0 1 0.2 0.2 {}
T {OUTN} 145 -150 0 1 0.2 0.2 {}
T {CMC} 145 -70 0 1 0.2 0.2 {}
T {RNO} 145 10 0 1 0.2 0.2 {}
T {RNI} 145 50 0 1 0.2 0.2 {}
T {RPO} 145 110 0 1 0.2 0.2 {}
T {RPI} 145 150 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 150 -250 0 1 0.25 0.25 {}
