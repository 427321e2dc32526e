v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Slow vernier delay cell} -200 -480 0 0 0.4 0.4 {}
T {The measuring (rising) edge discharges n1 at the vbn current through M4 until the M5/M6 inverter trips.
M4 keeps its source at vss, so its channel charge never kicks vbn. The charge that M3 shares from M4's drain
scales with the units, like the current, so it cancels in the LSB. Slow and fast cells differ only in the units of M4.
In reset, clear cuts the stage's vr and pulls every tap low at once, so the line does not reset cell by cell.
M2 and M1 then recharge n1 at the vbp current.} -200 -440 0 0 0.2 0.2 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -280 0 0 {name=p2 lab=vbn}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=vbp}
C {opin.sym} -200 -240 0 0 {name=p4 lab=out}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
C {ipin.sym} -200 -180 0 0 {name=p7 lab=clear}
C {iopin.sym} -200 -160 0 0 {name=p8 lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
T {reset current, about 260 uA from the vbp diode, recharges n1 once clear has dropped the input} 40 -240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=lM1s lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=lM1g lab=vbp}
C {lab_pin.sym} 20 -170 0 0 {name=lM1d lab=y}
C {lab_pin.sym} 20 -200 0 0 {name=lM1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {reset switch, small to keep the input load light} 40 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -150 0 0 {name=lM2s lab=y}
C {lab_pin.sym} -20 -120 0 0 {name=lM2g lab=in}
C {lab_pin.sym} 20 -90 0 0 {name=lM2d lab=n1}
C {lab_pin.sym} 20 -120 0 0 {name=lM2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.360p ad=1.360p ps=8.68u pd=8.68u}
T {switch, 4u: wide enough that its drop leaves M4 near saturation at the trip, narrow for a light tap} 40 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -70 0 0 {name=lM3d lab=n1}
C {lab_pin.sym} -20 -40 0 0 {name=lM3g lab=in}
C {lab_pin.sym} 20 -10 0 0 {name=lM3s lab=x}
C {lab_pin.sym} 20 -40 0 0 {name=lM3b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M4 l=0.6u w=9.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.264p ad=1.632p ps=10.96u pd=0.68u}
T {starving, 2 units of 4.8/0.6 at about 120 uA each; wide for saturation at the trip, short for a small turn-on charge} 40 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 10 0 0 {name=lM4d lab=x}
C {lab_pin.sym} -20 40 0 0 {name=lM4g lab=vbn}
C {lab_pin.sym} 20 70 0 0 {name=lM4s lab=vss}
C {lab_pin.sym} 20 40 0 0 {name=lM4b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.360p ad=1.360p ps=8.68u pd=8.68u}
T {restoring pull-up from vr, sharp enough edge into the next switch; its gate sets much of the n1 capacitance} 340 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -150 0 0 {name=lM5s lab=vr}
C {lab_pin.sym} 280 -120 0 0 {name=lM5g lab=n1}
C {lab_pin.sym} 320 -90 0 0 {name=lM5d lab=out}
C {lab_pin.sym} 320 -120 0 0 {name=lM5b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
T {restoring pull-down, weak so the trip sits high and the crowbar current of the slow ramp stays small} 340 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -70 0 0 {name=lM6d lab=out}
C {lab_pin.sym} 280 -40 0 0 {name=lM6g lab=n1}
C {lab_pin.sym} 320 -10 0 0 {name=lM6s lab=vss}
C {lab_pin.sym} 320 -40 0 0 {name=lM6b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {clear, pulls every tap low at once while the stage's vr is cut off} 340 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 10 0 0 {name=lM8d lab=out}
C {lab_pin.sym} 280 40 0 0 {name=lM8g lab=clear}
C {lab_pin.sym} 320 70 0 0 {name=lM8s lab=vss}
C {lab_pin.sym} 320 40 0 0 {name=lM8b lab=vss}
