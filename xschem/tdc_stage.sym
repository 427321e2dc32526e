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
B 5 -102.5 -102.5 -97.5 -97.5 {name=s_in0 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=s_in1 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=s_in2 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=f_in0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=f_in1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=f_in2 dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=s_out0 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=s_out1 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=s_out2 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=f_out0 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=f_out1 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=f_out2 dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=en0 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=en1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=en2 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=vbn dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=vbp dir=in}
B 5 97.5 17.5 102.5 22.5 {name=q dir=out}
B 5 97.5 37.5 102.5 42.5 {name=done dir=out}
B 5 97.5 77.5 102.5 82.5 {name=vdd dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=clear dir=in}
B 5 97.5 117.5 102.5 122.5 {name=vrs dir=inout}
B 5 97.5 137.5 102.5 142.5 {name=vrf dir=inout}
B 5 -102.5 137.5 -97.5 142.5 {name=clr dir=in}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
T {@symname} 0 -140 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 125 0 0 0.2 0.2 {hcenter=true}
T {s_in0} -75 -106 0 0 0.15 0.15 {}
T {s_in1} -75 -86 0 0 0.15 0.15 {}
T {s_in2} -75 -66 0 0 0.15 0.15 {}
T {f_in0} -75 -46 0 0 0.15 0.15 {}
T {f_in1} -75 -26 0 0 0.15 0.15 {}
T {f_in2} -75 -6 0 0 0.15 0.15 {}
T {en0} -75 14 0 0 0.15 0.15 {}
T {en1} -75 34 0 0 0.15 0.15 {}
T {en2} -75 54 0 0 0.15 0.15 {}
T {vbn} -75 74 0 0 0.15 0.15 {}
T {vbp} -75 94 0 0 0.15 0.15 {}
T {clear} -75 114 0 0 0.15 0.15 {}
T {clr} -75 134 0 0 0.15 0.15 {}
T {vrs} 75 114 0 1 0.15 0.15 {}
T {vrf} 75 134 0 1 0.15 0.15 {}
T {s_out0} 75 -106 0 1 0.15 0.15 {}
T {s_out1} 75 -86 0 1 0.15 0.15 {}
T {s_out2} 75 -66 0 1 0.15 0.15 {}
T {f_out0} 75 -46 0 1 0.15 0.15 {}
T {f_out1} 75 -26 0 1 0.15 0.15 {}
T {f_out2} 75 -6 0 1 0.15 0.15 {}
T {q} 75 14 0 1 0.15 0.15 {}
T {done} 75 34 0 1 0.15 0.15 {}
T {vdd} 75 74 0 1 0.15 0.15 {}
T {vss} 75 94 0 1 0.15 0.15 {}
