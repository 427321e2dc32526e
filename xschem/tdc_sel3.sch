v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {3:1 tap select} -200 -500 0 0 0.4 0.4 {}
T {Start and Stop taps pass through identical copies, so the select adds no vernier offset.
Each tap sees only a minimum inverter: a gate hung directly on the starved tap doubled the line delay.
The gates pass the falling edge of the buffered taps, and the output inverter restores a rising edge.} -200 -460 0 0 0.2 0.2 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=in0}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=in1}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=in2}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=en0}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=en1}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=en2}
C {opin.sym} -200 -280 0 0 {name=p7 lab=out}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=vss}

T {control inverters, minimum: they switch only between conversions} 0 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -190 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=en0}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=enb0}
C {lab_pin.sym} 20 -160 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -110 0 0 {name=l5 lab=enb0}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=en0}
C {lab_pin.sym} 20 -50 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -80 0 0 {name=l8 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 -190 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -160 0 0 {name=l10 lab=en1}
C {lab_pin.sym} 220 -130 0 0 {name=l11 lab=enb1}
C {lab_pin.sym} 220 -160 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 220 -110 0 0 {name=l13 lab=enb1}
C {lab_pin.sym} 180 -80 0 0 {name=l14 lab=en1}
C {lab_pin.sym} 220 -50 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 -80 0 0 {name=l16 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 -190 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -160 0 0 {name=l18 lab=en2}
C {lab_pin.sym} 420 -130 0 0 {name=l19 lab=enb2}
C {lab_pin.sym} 420 -160 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -80 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 -110 0 0 {name=l21 lab=enb2}
C {lab_pin.sym} 380 -80 0 0 {name=l22 lab=en2}
C {lab_pin.sym} 420 -50 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 -80 0 0 {name=l24 lab=vss}

T {transmission gates, nmos passes the falling buffered edge, 0.5u each for about 3 kOhm on} 0 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 90 0 0 {name=l25 lab=tb0}
C {lab_pin.sym} -20 120 0 0 {name=l26 lab=en0}
C {lab_pin.sym} 20 150 0 0 {name=l27 lab=mux}
C {lab_pin.sym} 20 120 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 190 0 0 {name=l29 lab=tb0}
C {lab_pin.sym} -20 220 0 0 {name=l30 lab=enb0}
C {lab_pin.sym} 20 250 0 0 {name=l31 lab=mux}
C {lab_pin.sym} 20 220 0 0 {name=l32 lab=vdd}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 90 0 0 {name=l33 lab=tb1}
C {lab_pin.sym} 180 120 0 0 {name=l34 lab=en1}
C {lab_pin.sym} 220 150 0 0 {name=l35 lab=mux}
C {lab_pin.sym} 220 120 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 190 0 0 {name=l37 lab=tb1}
C {lab_pin.sym} 180 220 0 0 {name=l38 lab=enb1}
C {lab_pin.sym} 220 250 0 0 {name=l39 lab=mux}
C {lab_pin.sym} 220 220 0 0 {name=l40 lab=vdd}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 90 0 0 {name=l41 lab=tb2}
C {lab_pin.sym} 380 120 0 0 {name=l42 lab=en2}
C {lab_pin.sym} 420 150 0 0 {name=l43 lab=mux}
C {lab_pin.sym} 420 120 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 190 0 0 {name=l45 lab=tb2}
C {lab_pin.sym} 380 220 0 0 {name=l46 lab=enb2}
C {lab_pin.sym} 420 250 0 0 {name=l47 lab=mux}
C {lab_pin.sym} 420 220 0 0 {name=l48 lab=vdd}

T {tap buffers, nmos 0.8u for matching on the rising (measuring) tap edge, pmos minimum for the reset edge} 0 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 350 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} -20 380 0 0 {name=l101 lab=in0}
C {lab_pin.sym} 20 410 0 0 {name=l102 lab=tb0}
C {lab_pin.sym} 20 380 0 0 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 20 450 0 0 {name=l104 lab=tb0}
C {lab_pin.sym} -20 480 0 0 {name=l105 lab=in0}
C {lab_pin.sym} 20 510 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 380 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 350 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 180 380 0 0 {name=l109 lab=in1}
C {lab_pin.sym} 220 410 0 0 {name=l110 lab=tb1}
C {lab_pin.sym} 220 380 0 0 {name=l111 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 220 450 0 0 {name=l112 lab=tb1}
C {lab_pin.sym} 180 480 0 0 {name=l113 lab=in1}
C {lab_pin.sym} 220 510 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l115 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 380 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 350 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 380 380 0 0 {name=l117 lab=in2}
C {lab_pin.sym} 420 410 0 0 {name=l118 lab=tb2}
C {lab_pin.sym} 420 380 0 0 {name=l119 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M22 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 420 450 0 0 {name=l120 lab=tb2}
C {lab_pin.sym} 380 480 0 0 {name=l121 lab=in2}
C {lab_pin.sym} 420 510 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 420 480 0 0 {name=l123 lab=vss}

T {output inverter, sized for the arbiter input and its wire} 600 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.340p ad=0.340p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 90 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 780 120 0 0 {name=l58 lab=mux}
C {lab_pin.sym} 820 150 0 0 {name=l59 lab=out}
C {lab_pin.sym} 820 120 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.170p ad=0.170p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 190 0 0 {name=l61 lab=out}
C {lab_pin.sym} 780 220 0 0 {name=l62 lab=mux}
C {lab_pin.sym} 820 250 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 820 220 0 0 {name=l64 lab=vss}

