v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------
* node_channel.sym  Symbol of the node channel
* ------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XCH"
}
V {}
S {}
E {}
L 4 -120 -150 120 -150 {}
L 4 120 -150 120 150 {}
L 4 120 150 -120 150 {}
L 4 -120 150 -120 -150 {}
L 4 -140 -110 -120 -110 {}
L 4 120 -110 140 -110 {}
L 4 0 -170 0 -150 {}
L 4 0 150 0 170 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 0 -120 0 {}
L 4 -140 30 -120 30 {}
L 4 -140 60 -120 60 {}
L 4 -140 90 -120 90 {}
L 4 120 90 140 90 {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=pzt dir=inout}
B 5 137.5 -112.5 142.5 -107.5 {name=peak dir=inout}
B 5 -2.5 -172.5 2.5 -167.5 {name=vctl dir=inout}
B 5 -2.5 167.5 2.5 172.5 {name=vss dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=en dir=inout}
B 5 -142.5 -32.5 -137.5 -27.5 {name=enb dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=nbias dir=inout}
B 5 -142.5 27.5 -137.5 32.5 {name=idis dir=inout}
B 5 -142.5 57.5 -137.5 62.5 {name=discharge dir=inout}
B 5 -142.5 87.5 -137.5 92.5 {name=ref dir=inout}
B 5 137.5 87.5 142.5 92.5 {name=above dir=inout}
T {pzt} -115 -116 0 0 0.2 0.2 {}
T {peak} 115 -116 0 1 0.2 0.2 {}
T {vctl} 5 -148 0 0 0.2 0.2 {}
T {vss} 5 136 0 0 0.2 0.2 {}
T {en} -115 -66 0 0 0.2 0.2 {}
T {enb} -115 -36 0 0 0.2 0.2 {}
T {nbias} -115 -6 0 0 0.2 0.2 {}
T {idis} -115 24 0 0 0.2 0.2 {}
T {discharge} -115 54 0 0 0.2 0.2 {}
T {ref} -115 84 0 0 0.2 0.2 {}
T {above} 115 84 0 1 0.2 0.2 {}
T {@symname} -40 -130 0 0 0.3 0.3 {}
T {@name} 125 -170 0 0 0.25 0.25 {}
