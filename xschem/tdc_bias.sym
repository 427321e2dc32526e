v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -120 0 -100 0 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=iref dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=vbn dir=out}
B 5 117.5 17.5 122.5 22.5 {name=vbp dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -60 20 0 0 0.25 0.25 {}
T {@name} 105 -80 0 0 0.2 0.2 {}
T {iref} -92 -8 0 0 0.2 0.2 {}
T {vbn} 64 -28 0 0 0.2 0.2 {}
T {vbp} 64 12 0 0 0.2 0.2 {}
T {vdd} 5 -58 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
