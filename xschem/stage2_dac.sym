v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 70 130 70 130 -70 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=resp dir=in}
L 4 -150 -60 -130 -60 {}
T {resp} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=resn dir=in}
L 4 -150 -40 -130 -40 {}
T {resn} -125 -44 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=topp dir=inout}
L 7 130 -60 150 -60 {}
T {topp} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=topn dir=inout}
L 7 130 -40 150 -40 {}
T {topn} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=up[5:0] dir=in}
L 4 -150 -20 -130 -20 {}
T {up[5:0]} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=dn[5:0] dir=in}
L 4 -150 0 -130 0 {}
T {dn[5:0]} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=track dir=in}
L 4 -150 20 -130 20 {}
T {track} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=sample dir=in}
L 4 -150 40 -130 40 {}
T {sample} -125 36 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=vrefp dir=inout}
L 7 130 -20 150 -20 {}
T {vrefp} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vrefn dir=inout}
L 7 130 0 150 0 {}
T {vrefn} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vcm dir=inout}
L 7 130 20 150 20 {}
T {vcm} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=vdd dir=inout}
L 7 130 40 150 40 {}
T {vdd} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=vss dir=inout}
L 7 130 60 150 60 {}
T {vss} 125 56 0 1 0.2 0.2 {}
