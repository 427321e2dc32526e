v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -60 80 -60 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=in0 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in2 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=en0 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=en1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=en2 dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=out dir=out}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
T {in0} -55 -66 0 0 0.15 0.15 {}
T {in1} -55 -46 0 0 0.15 0.15 {}
T {in2} -55 -26 0 0 0.15 0.15 {}
T {en0} -55 -6 0 0 0.15 0.15 {}
T {en1} -55 14 0 0 0.15 0.15 {}
T {en2} -55 34 0 0 0.15 0.15 {}
T {out} 55 -66 0 1 0.15 0.15 {}
T {vdd} 55 34 0 1 0.15 0.15 {}
T {vss} 55 54 0 1 0.15 0.15 {}
