v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -10 -90 0 {}
L 4 -90 0 -100 10 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=d dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=ck dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=clr dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=q dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=done dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -60 30 0 0 0.25 0.25 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
T {d} -92 -48 0 0 0.2 0.2 {}
T {ck} -84 -8 0 0 0.2 0.2 {}
T {clr} -92 32 0 0 0.2 0.2 {}
T {q} 80 -48 0 0 0.2 0.2 {}
T {done} 52 -8 0 0 0.2 0.2 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
T {vss} 5 60 0 0 0.2 0.2 {}
