v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Vernier core, 31 stages} -300 -500 0 0 0.4 0.4 {}
T {Stage k of the array is instance xstage[k-1]. hit is the done of stage 31, so it rises only once the last arbiter has resolved.} -300 -460 0 0 0.2 0.2 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=start0}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=start1}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=start2}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=stop0}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=stop1}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=stop2}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=en0}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=en1}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=en2}
C {ipin.sym} -300 -220 0 0 {name=p10 lab=vbn}
C {ipin.sym} -300 -200 0 0 {name=p11 lab=vbp}
C {opin.sym} -300 -180 0 0 {name=p12 lab=therm[30:0]}
C {opin.sym} -300 -160 0 0 {name=p13 lab=hit}
C {iopin.sym} -300 -140 0 0 {name=p14 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p15 lab=vss}
C {ipin.sym} -300 -100 0 0 {name=p16 lab=clear}
C {ipin.sym} -300 -80 0 0 {name=p17 lab=clr}

C {tdc_stage.sym} 200 0 0 0 {name=xstage[30:0]}
C {lab_pin.sym} 100 -100 0 0 {name=l1 lab=s0[30:1],start0}
C {lab_pin.sym} 100 -80 0 0 {name=l2 lab=s1[30:1],start1}
C {lab_pin.sym} 100 -60 0 0 {name=l3 lab=s2[30:1],start2}
C {lab_pin.sym} 100 -40 0 0 {name=l4 lab=f0[30:1],stop0}
C {lab_pin.sym} 100 -20 0 0 {name=l5 lab=f1[30:1],stop1}
C {lab_pin.sym} 100 0 0 0 {name=l6 lab=f2[30:1],stop2}
C {lab_pin.sym} 100 20 0 0 {name=l7 lab=en0}
C {lab_pin.sym} 100 40 0 0 {name=l8 lab=en1}
C {lab_pin.sym} 100 60 0 0 {name=l9 lab=en2}
C {lab_pin.sym} 100 80 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 100 100 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 100 120 0 0 {name=l60 lab=clear}
C {lab_pin.sym} 100 140 0 0 {name=l63 lab=clr}
C {lab_pin.sym} 300 120 0 0 {name=l61 lab=vrs}
C {lab_pin.sym} 300 140 0 0 {name=l62 lab=vrf}
C {lab_pin.sym} 300 -100 0 0 {name=l12 lab=s0[31:1]}
C {lab_pin.sym} 300 -80 0 0 {name=l13 lab=s1[31:1]}
C {lab_pin.sym} 300 -60 0 0 {name=l14 lab=s2[31:1]}
C {lab_pin.sym} 300 -40 0 0 {name=l15 lab=f0[31:1]}
C {lab_pin.sym} 300 -20 0 0 {name=l16 lab=f1[31:1]}
C {lab_pin.sym} 300 0 0 0 {name=l17 lab=f2[31:1]}
C {lab_pin.sym} 300 20 0 0 {name=l18 lab=therm[30:0]}
C {lab_pin.sym} 300 40 0 0 {name=l19 lab=hit,done[29:0]}
C {lab_pin.sym} 300 80 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 300 100 0 0 {name=l21 lab=vss}

T {line ends, loaded as by one more cell} 600 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=C1 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l22 lab=s0[31]}
C {lab_pin.sym} 600 30 0 0 {name=l23 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=C2 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l24 lab=s1[31]}
C {lab_pin.sym} 700 30 0 0 {name=l25 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C3 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l26 lab=s2[31]}
C {lab_pin.sym} 800 30 0 0 {name=l27 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=C4 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l28 lab=f0[31]}
C {lab_pin.sym} 900 30 0 0 {name=l29 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C5 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l30 lab=f1[31]}
C {lab_pin.sym} 1000 30 0 0 {name=l31 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C6 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l32 lab=f2[31]}
C {lab_pin.sym} 1100 30 0 0 {name=l33 lab=vss}

T {bias rails along the line, about 400 um of wire each} 600 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=C7 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 600 230 0 0 {name=l35 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 200 0 0 {name=C8 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 700 230 0 0 {name=l37 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
T {hit wire to the macro edge} 820 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 170 0 0 {name=l38 lab=hit}
C {lab_pin.sym} 800 230 0 0 {name=l39 lab=vss}

T {gated rails for the restoring inverters, one for every slow cell and one for every fast cell.
Only one cell of a line switches at a time, so one header serves the whole line, and a Start edge
never draws on the rail of a Stop edge} 0 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M1 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.04p ps=13.72u pd=10.68u}
T {slow header, 24u for the 1 mA peak of one restoring edge} 40 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l71 lab=clear}
C {lab_pin.sym} 20 430 0 0 {name=l72 lab=vrs}
C {lab_pin.sym} 20 400 0 0 {name=l73 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M2 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.04p ps=13.72u pd=10.68u}
T {fast header, same size} 40 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l75 lab=clear}
C {lab_pin.sym} 20 630 0 0 {name=l76 lab=vrf}
C {lab_pin.sym} 20 600 0 0 {name=l77 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {keepers, weak: they hold the rails at vdd while the headers are off, so the
rails never float at the operating point} 340 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 370 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 430 0 0 {name=l80 lab=vrs}
C {lab_pin.sym} 320 400 0 0 {name=l81 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 320 570 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 320 630 0 0 {name=l84 lab=vrf}
C {lab_pin.sym} 320 600 0 0 {name=l85 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=C10 model=cparasitic C=30f spiceprefix=X}
T {vrs rail along 31 stages} 620 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 470 0 0 {name=l86 lab=vrs}
C {lab_pin.sym} 600 530 0 0 {name=l87 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 500 0 0 {name=C11 model=cparasitic C=30f spiceprefix=X}
T {vrf rail along 31 stages} 720 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 470 0 0 {name=l88 lab=vrf}
C {lab_pin.sym} 700 530 0 0 {name=l89 lab=vss}
