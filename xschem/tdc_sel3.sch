v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {3:1 tap select} -200 -500 0 0 0.4 0.4 {}
T {Start and Stop taps pass through identical copies, so the select adds no vernier offset.
Each tap gate sits beside its delay cell in the layout, so every tap carries the same load.
The NAND2 of the enabled line falls with its tap, and the NAND3 restores a rising edge for the arbiter.
Only the enabled line's NAND2 output switches in a conversion, and a select with no line enabled holds out low.} -200 -460 0 0 0.2 0.2 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=in0}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=in1}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=in2}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=en0}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=en1}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=en2}
C {opin.sym} -200 -280 0 0 {name=p7 lab=out}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=vss}

T {tap gates, one NAND2 of tap and enable a line} 0 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -190 0 0 {name=l1 lab=nb0}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=in0}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -160 0 0 {name=l4 lab=vdd}
T {tap pull-up, minimum: only the reset edge uses it} 40 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -160 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 170 -190 0 0 {name=l5 lab=nb0}
C {lab_pin.sym} 130 -160 0 0 {name=l6 lab=en0}
C {lab_pin.sym} 170 -130 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 170 -160 0 0 {name=l8 lab=vdd}
T {holds nb high while the line is off} 190 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=M3 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.680p ad=0.680p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -70 0 0 {name=l9 lab=nb0}
C {lab_pin.sym} -20 -40 0 0 {name=l10 lab=in0}
C {lab_pin.sym} 20 -10 0 0 {name=l11 lab=x0}
C {lab_pin.sym} 20 -40 0 0 {name=l12 lab=vss}
T {tap pull-down, 2/0.26: twice minimum length so length mismatch stays small, wide for a sharp nb edge} 40 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M4 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.680p ad=0.680p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 50 0 0 {name=l13 lab=x0}
C {lab_pin.sym} -20 80 0 0 {name=l14 lab=en0}
C {lab_pin.sym} 20 110 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 80 0 0 {name=l16 lab=vss}
T {enable, same size so that the pair is drawn as one two-finger device} 40 40 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -160 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 -190 0 0 {name=l17 lab=nb1}
C {lab_pin.sym} 280 -160 0 0 {name=l18 lab=in1}
C {lab_pin.sym} 320 -130 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 320 -160 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -160 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 470 -190 0 0 {name=l21 lab=nb1}
C {lab_pin.sym} 430 -160 0 0 {name=l22 lab=en1}
C {lab_pin.sym} 470 -130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 470 -160 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=M7 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.680p ad=0.680p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 -70 0 0 {name=l25 lab=nb1}
C {lab_pin.sym} 280 -40 0 0 {name=l26 lab=in1}
C {lab_pin.sym} 320 -10 0 0 {name=l27 lab=x1}
C {lab_pin.sym} 320 -40 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=M8 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.680p ad=0.680p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 50 0 0 {name=l29 lab=x1}
C {lab_pin.sym} 280 80 0 0 {name=l30 lab=en1}
C {lab_pin.sym} 320 110 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 80 0 0 {name=l32 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 -190 0 0 {name=l33 lab=nb2}
C {lab_pin.sym} 580 -160 0 0 {name=l34 lab=in2}
C {lab_pin.sym} 620 -130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 620 -160 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -160 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 770 -190 0 0 {name=l37 lab=nb2}
C {lab_pin.sym} 730 -160 0 0 {name=l38 lab=en2}
C {lab_pin.sym} 770 -130 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 770 -160 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -40 0 0 {name=M11 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.680p ad=0.680p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 -70 0 0 {name=l41 lab=nb2}
C {lab_pin.sym} 580 -40 0 0 {name=l42 lab=in2}
C {lab_pin.sym} 620 -10 0 0 {name=l43 lab=x2}
C {lab_pin.sym} 620 -40 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=M12 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.680p ad=0.680p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 50 0 0 {name=l45 lab=x2}
C {lab_pin.sym} 580 80 0 0 {name=l46 lab=en2}
C {lab_pin.sym} 620 110 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 80 0 0 {name=l48 lab=vss}

T {output NAND3, rises when the enabled line's nb falls} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M13 l=0.2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 20 270 0 0 {name=l49 lab=out}
C {lab_pin.sym} -20 300 0 0 {name=l50 lab=nb0}
C {lab_pin.sym} 20 330 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l52 lab=vdd}
T {pull-up, 1.6/0.2: times the measuring edge into the arbiter, so sized for matching on the slow nb edge} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M14 l=0.2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 320 270 0 0 {name=l53 lab=out}
C {lab_pin.sym} 280 300 0 0 {name=l54 lab=nb1}
C {lab_pin.sym} 320 330 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 320 300 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M15 l=0.2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 620 270 0 0 {name=l57 lab=out}
C {lab_pin.sym} 580 300 0 0 {name=l58 lab=nb2}
C {lab_pin.sym} 620 330 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.340p ad=0.340p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 390 0 0 {name=l61 lab=out}
C {lab_pin.sym} -20 420 0 0 {name=l62 lab=nb0}
C {lab_pin.sym} 20 450 0 0 {name=l63 lab=y1}
C {lab_pin.sym} 20 420 0 0 {name=l64 lab=vss}
T {series pull-down, used only by the reset edge} 40 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 420 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.340p ad=0.340p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 390 0 0 {name=l65 lab=y1}
C {lab_pin.sym} 280 420 0 0 {name=l66 lab=nb1}
C {lab_pin.sym} 320 450 0 0 {name=l67 lab=y2}
C {lab_pin.sym} 320 420 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.340p ad=0.340p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 390 0 0 {name=l69 lab=y2}
C {lab_pin.sym} 580 420 0 0 {name=l70 lab=nb2}
C {lab_pin.sym} 620 450 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 620 420 0 0 {name=l72 lab=vss}
