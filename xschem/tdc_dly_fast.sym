v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbn dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vbp dir=in}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=clear dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=vr dir=inout}
T {@symname} 0 -80 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
T {in} -55 -46 0 0 0.15 0.15 {}
T {out} 55 -46 0 1 0.15 0.15 {}
T {vbn} -55 -6 0 0 0.15 0.15 {}
T {vbp} -55 14 0 0 0.15 0.15 {}
T {clear} -55 34 0 0 0.15 0.15 {}
T {vr} 55 -6 0 1 0.15 0.15 {}
T {vdd} 55 14 0 1 0.15 0.15 {}
T {vss} 55 34 0 1 0.15 0.15 {}
