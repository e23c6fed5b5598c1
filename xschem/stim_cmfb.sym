v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -160 130 -160 {}
L 4 130 -160 130 160 {}
L 4 130 160 -130 160 {}
L 4 -130 160 -130 -160 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
L 4 -150 -120 -130 -120 {}
L 4 -150 -80 -130 -80 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 40 -130 40 {}
L 4 -150 80 -130 80 {}
L 4 -150 120 -130 120 {}
L 4 130 -120 150 -120 {}
L 4 130 -20 150 -20 {}
L 4 130 20 150 20 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
B 5 -152.5 -122.5 -147.5 -117.5 {name=OUTP dir=inout}
B 5 -152.5 -82.5 -147.5 -77.5 {name=OUTN dir=inout}
B 5 -152.5 -22.5 -147.5 -17.5 {name=VMID dir=inout}
B 5 147.5 -22.5 152.5 -17.5 {name=CMS dir=inout}
B 5 147.5 17.5 152.5 22.5 {name=CMI dir=inout}
B 5 147.5 -122.5 152.5 -117.5 {name=CMC dir=inout}
B 5 -152.5 37.5 -147.5 42.5 {name=IBN dir=inout}
B 5 -152.5 77.5 -147.5 82.5 {name=PDH dir=inout}
B 5 -152.5 117.5 -147.5 122.5 {name=PDBH dir=inout}
T {VDD} 5 -155 0 0 0.2 0.2 {}
T {VSS} 5 140 0 0 0.2 0.2 {}
T {OUTP} -125 -130 0 0 0.2 0.2 {}
T {OUTN} -125 -90 0 0 0.2 0.2 {}
T {VMID} -125 -30 0 0 0.2 0.2 {}
T {IBN} -125 30 0 0 0.2 0.2 {}
T {PDH} -125 70 0 0 0.2 0.2 {}
T {PDBH} -125 110 0 0 0.2 0.2 {}
T {CMC} 125 -130 0 1 0.2 0.2 {}
T {CMS} 125 -30 0 1 0.2 0.2 {}
T {CMI} 125 10 0 1 0.2 0.2 {}
T {@symname} -60 -60 0 0 0.3 0.3 {}
T {@name} 130 -190 0 1 0.25 0.25 {}
