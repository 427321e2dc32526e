v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Fast vernier delay cell} -200 -400 0 0 0.4 0.4 {}
T {Rising (measuring) edge is starved twice: pull-down of the first stage from vbn, pull-up of the second from vbp.
Falling (reset) edge runs through M1 and M6 at full speed.} -200 -360 0 0 0.2 0.2 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -280 0 0 {name=p2 lab=vbn}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=vbp}
C {opin.sym} -200 -240 0 0 {name=p4 lab=out}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
T {reset pull-up, 1.4x nmos for a balanced reset edge} 40 -240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {switch, small to keep the tap load light; M3 sets the current} 40 -130 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -150 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -90 0 0 {name=l7 lab=x1}
C {lab_pin.sym} 20 -120 0 0 {name=l8 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=M3 l=4u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.55p ad=0.55p ps=5.2u pd=5.2u}
T {starving, 5 units of 0.5/4, one more than the slow cell for the vernier step} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -70 0 0 {name=l9 lab=x1}
C {lab_pin.sym} -20 -40 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 -10 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -40 0 0 {name=l12 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M4 l=2u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.1p ad=1.1p ps=8.2u pd=8.2u}
T {starving, 5 units of 1/2, one more than the slow cell} 340 -240 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 320 -170 0 0 {name=l15 lab=y2}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {switch, 2x nmos so M4 and not M5 limits} 340 -130 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -150 0 0 {name=l17 lab=y2}
C {lab_pin.sym} 280 -120 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 320 -90 0 0 {name=l19 lab=out}
C {lab_pin.sym} 320 -120 0 0 {name=l20 lab=vdd}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {reset pull-down, drives the next cell and a select gate} 340 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -70 0 0 {name=l21 lab=out}
C {lab_pin.sym} 280 -40 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 320 -10 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 -40 0 0 {name=l24 lab=vss}

C {sg13g2_pr/cap_cpara.sym} 600 -100 0 0 {name=C1 model=cparasitic C=1.5f spiceprefix=X}
T {tap wire to the next stage and the select} 620 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 -130 0 0 {name=l25 lab=out}
C {lab_pin.sym} 600 -70 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 -100 0 0 {name=C2 model=cparasitic C=0.4f spiceprefix=X}
T {inner wire} 720 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 -130 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 700 -70 0 0 {name=l28 lab=vss}
