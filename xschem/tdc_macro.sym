v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=start dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=stop dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=clk dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=en0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=en1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=en2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=iref dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=therm[30:0] dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=hit dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=seen dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=seen_start dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=close dir=out}
B 5 97.5 77.5 102.5 82.5 {name=vdd dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
T {@symname} 0 -140 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 125 0 0 0.2 0.2 {hcenter=true}
T {start} -75 -106 0 0 0.15 0.15 {}
T {stop} -75 -86 0 0 0.15 0.15 {}
T {clk} -75 -66 0 0 0.15 0.15 {}
T {en0} -75 -46 0 0 0.15 0.15 {}
T {en1} -75 -26 0 0 0.15 0.15 {}
T {en2} -75 -6 0 0 0.15 0.15 {}
T {iref} -75 14 0 0 0.15 0.15 {}
T {therm[30:0]} 75 -106 0 1 0.15 0.15 {}
T {hit} 75 -86 0 1 0.15 0.15 {}
T {seen} 75 -66 0 1 0.15 0.15 {}
T {seen_start} 75 -46 0 1 0.15 0.15 {}
T {close} 75 -26 0 1 0.15 0.15 {}
T {vdd} 75 74 0 1 0.15 0.15 {}
T {vss} 75 94 0 1 0.15 0.15 {}
