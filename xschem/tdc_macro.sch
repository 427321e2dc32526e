v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {kurri-vernier hard macro} -300 -500 0 0 0.4 0.4 {}
T {Start and Stop conditioners are the same cell with the same load, so their delays cancel in the interval.
Both seen outputs leave the macro, and valid needs the two.} -300 -460 0 0 0.2 0.2 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=start}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=stop}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=arm}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=en0}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=en1}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=en2}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=iref}
C {opin.sym} -300 -260 0 0 {name=p8 lab=therm[30:0]}
C {opin.sym} -300 -240 0 0 {name=p9 lab=hit}
C {opin.sym} -300 -220 0 0 {name=p10 lab=seen}
C {opin.sym} -300 -210 0 0 {name=p13 lab=seen_start}
C {iopin.sym} -300 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p12 lab=vss}

C {tdc_cond.sym} 0 0 0 0 {name=xcond_start}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=start}
C {lab_pin.sym} -80 -40 0 0 {name=l2 lab=arm}
C {lab_pin.sym} -80 -20 0 0 {name=l3 lab=en0}
C {lab_pin.sym} -80 0 0 0 {name=l4 lab=en1}
C {lab_pin.sym} -80 20 0 0 {name=l5 lab=en2}
C {lab_pin.sym} 80 -60 0 0 {name=l6 lab=start0}
C {lab_pin.sym} 80 -40 0 0 {name=l7 lab=start1}
C {lab_pin.sym} 80 -20 0 0 {name=l8 lab=start2}
C {lab_pin.sym} 80 0 0 0 {name=l9 lab=seen_start}
C {lab_pin.sym} 80 60 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 80 80 0 0 {name=l11 lab=vss}

C {tdc_cond.sym} 0 300 0 0 {name=xcond_stop}
C {lab_pin.sym} -80 240 0 0 {name=l12 lab=stop}
C {lab_pin.sym} -80 260 0 0 {name=l13 lab=arm}
C {lab_pin.sym} -80 280 0 0 {name=l14 lab=en0}
C {lab_pin.sym} -80 300 0 0 {name=l15 lab=en1}
C {lab_pin.sym} -80 320 0 0 {name=l16 lab=en2}
C {lab_pin.sym} 80 240 0 0 {name=l17 lab=stop0}
C {lab_pin.sym} 80 260 0 0 {name=l18 lab=stop1}
C {lab_pin.sym} 80 280 0 0 {name=l19 lab=stop2}
C {lab_pin.sym} 80 300 0 0 {name=l20 lab=seen}
C {lab_pin.sym} 80 360 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 80 380 0 0 {name=l22 lab=vss}

C {tdc_bias.sym} 0 700 0 0 {name=xbias}
C {lab_pin.sym} -120 700 0 0 {name=l23 lab=iref}
C {lab_pin.sym} 120 680 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 120 720 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 0 620 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 0 780 0 0 {name=l27 lab=vss}

C {tdc_core.sym} 500 200 0 0 {name=xcore}
C {lab_pin.sym} 400 100 0 0 {name=l28 lab=start0}
C {lab_pin.sym} 400 120 0 0 {name=l29 lab=start1}
C {lab_pin.sym} 400 140 0 0 {name=l30 lab=start2}
C {lab_pin.sym} 400 160 0 0 {name=l31 lab=stop0}
C {lab_pin.sym} 400 180 0 0 {name=l32 lab=stop1}
C {lab_pin.sym} 400 200 0 0 {name=l33 lab=stop2}
C {lab_pin.sym} 400 220 0 0 {name=l34 lab=en0}
C {lab_pin.sym} 400 240 0 0 {name=l35 lab=en1}
C {lab_pin.sym} 400 260 0 0 {name=l36 lab=en2}
C {lab_pin.sym} 400 280 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 400 300 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 400 320 0 0 {name=l60 lab=clear}
C {lab_pin.sym} 400 340 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 600 100 0 0 {name=l39 lab=therm[30:0]}
C {lab_pin.sym} 600 120 0 0 {name=l40 lab=hit}
C {lab_pin.sym} 600 280 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 600 300 0 0 {name=l42 lab=vss}

T {seen wires to the macro edge} 800 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 100 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l43 lab=seen}
C {lab_pin.sym} 800 130 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 100 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l45 lab=seen_start}
C {lab_pin.sym} 900 130 0 0 {name=l46 lab=vss}
T {enable rails along 62 selects} 800 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=C3 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l47 lab=en0}
C {lab_pin.sym} 800 330 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=C4 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l49 lab=en1}
C {lab_pin.sym} 900 330 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=C5 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l51 lab=en2}
C {lab_pin.sym} 1000 330 0 0 {name=l52 lab=vss}

T {line clear, the inverse of arm} 800 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.34u}
T {drives 31 headers and 186 clear gates, about 0.8 pF} 840 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 470 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=l62 lab=arm}
C {lab_pin.sym} 820 530 0 0 {name=l63 lab=clear}
C {lab_pin.sym} 820 500 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.34p ps=5.36u pd=2.34u}
C {lab_pin.sym} 820 570 0 0 {name=l65 lab=clear}
C {lab_pin.sym} 780 600 0 0 {name=l66 lab=arm}
C {lab_pin.sym} 820 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C6 model=cparasitic C=100f spiceprefix=X}
T {clear rail along 31 stages} 1020 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 570 0 0 {name=l69 lab=clear}
C {lab_pin.sym} 1000 630 0 0 {name=l70 lab=vss}
