v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Start and Stop conditioner} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=arm}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=en0}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=en1}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=en2}
C {opin.sym} -400 -100 0 0 {name=p6 lab=out0}
C {opin.sym} -400 -80 0 0 {name=p7 lab=out1}
C {opin.sym} -400 -60 0 0 {name=p8 lab=out2}
C {opin.sym} -400 -40 0 0 {name=p9 lab=seen}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vss}

T {Start seen low} 0 -140 0 0 0.2 0.2 {}
T {was_low falls about 0.22 ns after a rising Start at ss_cold, so the set stack conducts only for that long after the edge.} 0 -110 0 0 0.15 0.15 {}
T {A Start that rose before the window opened, or well before arm rose, therefore sets nothing.} 0 -95 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {minimum, light load on the pin} 50 -8 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=inb}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {minimum} 50 92 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=in_late}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {minimum, for delay} 650 -8 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 70 0 0 {name=l13 lab=in_late}
C {lab_pin.sym} 580 100 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 620 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l16 lab=vss}
T {minimum, for delay} 650 92 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=in_late}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=was_low}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {1u, drives the 6u stack device} 1250 -8 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 70 0 0 {name=l21 lab=was_low}
C {lab_pin.sym} 1180 100 0 0 {name=l22 lab=in_late}
C {lab_pin.sym} 1220 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l24 lab=vss}
T {as M5} 1250 92 0 0 0.15 0.15 {}

T {arm delay, small: the precharge must lag the seen latch} 1800 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=arm}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=armb}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {small, one gate load on arm} 1850 -8 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1820 70 0 0 {name=l29 lab=armb}
C {lab_pin.sym} 1780 100 0 0 {name=l30 lab=arm}
C {lab_pin.sym} 1820 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=l32 lab=vss}
T {small} 1850 92 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2420 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l34 lab=armb}
C {lab_pin.sym} 2420 30 0 0 {name=l35 lab=armd}
C {lab_pin.sym} 2420 0 0 0 {name=l36 lab=vdd}
T {small} 2450 -8 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2420 70 0 0 {name=l37 lab=armd}
C {lab_pin.sym} 2380 100 0 0 {name=l38 lab=armb}
C {lab_pin.sym} 2420 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2420 100 0 0 {name=l40 lab=vss}
T {small} 2450 92 0 0 0.15 0.15 {}

T {fire latch, precharged while arm and armd are both low} 0 260 0 0 0.2 0.2 {}
T {armd at the rail side, so that fire_b stays low until the seen latch has closed and the late armd edge couples into pre} 0 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=armd}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=pre}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vdd}
T {recharges fire_b and its three output gates early in the low half} 50 392 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 470 0 0 {name=l45 lab=pre}
C {lab_pin.sym} -20 500 0 0 {name=l46 lab=arm}
C {lab_pin.sym} 20 530 0 0 {name=l47 lab=fire_b}
C {lab_pin.sym} 20 500 0 0 {name=l48 lab=vdd}
T {as M11} 50 492 0 0 0.15 0.15 {}
T {set stack, the Start edge on top and arm in the middle, where its slow rise costs least} 1000 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M13 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1020 370 0 0 {name=l49 lab=fire_b}
C {lab_pin.sym} 980 400 0 0 {name=l50 lab=in}
C {lab_pin.sym} 1020 430 0 0 {name=l51 lab=stack1}
C {lab_pin.sym} 1020 400 0 0 {name=l52 lab=vss}
T {set path, 5u: speed against the pin load} 1050 392 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M14 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1020 470 0 0 {name=l53 lab=stack1}
C {lab_pin.sym} 980 500 0 0 {name=l54 lab=arm}
C {lab_pin.sym} 1020 530 0 0 {name=l55 lab=stack2}
C {lab_pin.sym} 1020 500 0 0 {name=l56 lab=vss}
T {set path, 5u: wider slows arm more than it gains} 1050 492 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M15 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1020 570 0 0 {name=l57 lab=stack2}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=was_low}
C {lab_pin.sym} 1020 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l60 lab=vss}
T {set path, 6u, its gate is static at the edge} 1050 592 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l62 lab=fire_b}
C {lab_pin.sym} 1820 430 0 0 {name=l63 lab=fire}
C {lab_pin.sym} 1820 400 0 0 {name=l64 lab=vdd}
T {small, only keepers and the seen latch} 1850 392 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1820 470 0 0 {name=l65 lab=fire}
C {lab_pin.sym} 1780 500 0 0 {name=l66 lab=fire_b}
C {lab_pin.sym} 1820 530 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1820 500 0 0 {name=l68 lab=vss}
T {small} 1850 492 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2420 370 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2380 400 0 0 {name=l70 lab=fire}
C {lab_pin.sym} 2420 430 0 0 {name=l71 lab=fire_b}
C {lab_pin.sym} 2420 400 0 0 {name=l72 lab=vdd}
T {keeper, minimum} 2450 392 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2420 470 0 0 {name=l73 lab=fire_b}
C {lab_pin.sym} 2380 500 0 0 {name=l74 lab=fire}
C {lab_pin.sym} 2420 530 0 0 {name=l75 lab=stack1}
C {lab_pin.sym} 2420 500 0 0 {name=l76 lab=vss}
T {keeper, minimum} 2450 492 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2420 570 0 0 {name=l77 lab=stack2}
C {lab_pin.sym} 2380 600 0 0 {name=l78 lab=fire}
C {lab_pin.sym} 2420 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l80 lab=vss}
T {keeper, minimum} 2450 592 0 0 0.15 0.15 {}
T {The low keeper runs through M14 and M20 rather than M15, which turns off once was_low falls. arm falling releases it.} 2400 660 0 0 0.15 0.15 {}

T {line drivers, out = fire and en} 0 1100 0 0 0.2 0.2 {}
T {The enable PMOS is static, so fire_b alone switches the pull-up and is loaded by three 3u gates.} 0 1125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1220 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1250 0 0 {name=l82 lab=en0}
C {lab_pin.sym} 20 1280 0 0 {name=l83 lab=enb0}
C {lab_pin.sym} 20 1250 0 0 {name=l84 lab=vdd}
T {minimum, static} 50 1242 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1320 0 0 {name=l85 lab=enb0}
C {lab_pin.sym} -20 1350 0 0 {name=l86 lab=en0}
C {lab_pin.sym} 20 1380 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 20 1350 0 0 {name=l88 lab=vss}
T {minimum, static} 50 1342 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1250 0 0 {name=M23 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 420 1220 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 380 1250 0 0 {name=l90 lab=enb0}
C {lab_pin.sym} 420 1280 0 0 {name=l91 lab=rail0}
C {lab_pin.sym} 420 1250 0 0 {name=l92 lab=vdd}
T {6u, static, keeps rail at vdd} 450 1242 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1350 0 0 {name=M24 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 420 1320 0 0 {name=l93 lab=rail0}
C {lab_pin.sym} 380 1350 0 0 {name=l94 lab=fire_b}
C {lab_pin.sym} 420 1380 0 0 {name=l95 lab=out0}
C {lab_pin.sym} 420 1350 0 0 {name=l96 lab=vdd}
T {3u: line head and wire against fire_b load} 450 1342 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1450 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 1420 0 0 {name=l97 lab=out0}
C {lab_pin.sym} 380 1450 0 0 {name=l98 lab=fire_b}
C {lab_pin.sym} 420 1480 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 420 1450 0 0 {name=l100 lab=vss}
T {small, clears in the low half} 450 1442 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1550 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 1520 0 0 {name=l101 lab=out0}
C {lab_pin.sym} 380 1550 0 0 {name=l102 lab=enb0}
C {lab_pin.sym} 420 1580 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 1550 0 0 {name=l104 lab=vss}
T {small, holds a disabled line} 450 1542 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1250 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 1220 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 980 1250 0 0 {name=l106 lab=en1}
C {lab_pin.sym} 1020 1280 0 0 {name=l107 lab=enb1}
C {lab_pin.sym} 1020 1250 0 0 {name=l108 lab=vdd}
T {minimum, static} 1050 1242 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1350 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 1320 0 0 {name=l109 lab=enb1}
C {lab_pin.sym} 980 1350 0 0 {name=l110 lab=en1}
C {lab_pin.sym} 1020 1380 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1020 1350 0 0 {name=l112 lab=vss}
T {minimum, static} 1050 1342 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1250 0 0 {name=M29 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1420 1220 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1380 1250 0 0 {name=l114 lab=enb1}
C {lab_pin.sym} 1420 1280 0 0 {name=l115 lab=rail1}
C {lab_pin.sym} 1420 1250 0 0 {name=l116 lab=vdd}
T {6u, static, keeps rail at vdd} 1450 1242 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1350 0 0 {name=M30 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1420 1320 0 0 {name=l117 lab=rail1}
C {lab_pin.sym} 1380 1350 0 0 {name=l118 lab=fire_b}
C {lab_pin.sym} 1420 1380 0 0 {name=l119 lab=out1}
C {lab_pin.sym} 1420 1350 0 0 {name=l120 lab=vdd}
T {3u: line head and wire against fire_b load} 1450 1342 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1450 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1420 1420 0 0 {name=l121 lab=out1}
C {lab_pin.sym} 1380 1450 0 0 {name=l122 lab=fire_b}
C {lab_pin.sym} 1420 1480 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1420 1450 0 0 {name=l124 lab=vss}
T {small, clears in the low half} 1450 1442 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1550 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1420 1520 0 0 {name=l125 lab=out1}
C {lab_pin.sym} 1380 1550 0 0 {name=l126 lab=enb1}
C {lab_pin.sym} 1420 1580 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1420 1550 0 0 {name=l128 lab=vss}
T {small, holds a disabled line} 1450 1542 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1250 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 1220 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1980 1250 0 0 {name=l130 lab=en2}
C {lab_pin.sym} 2020 1280 0 0 {name=l131 lab=enb2}
C {lab_pin.sym} 2020 1250 0 0 {name=l132 lab=vdd}
T {minimum, static} 2050 1242 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1350 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2020 1320 0 0 {name=l133 lab=enb2}
C {lab_pin.sym} 1980 1350 0 0 {name=l134 lab=en2}
C {lab_pin.sym} 2020 1380 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2020 1350 0 0 {name=l136 lab=vss}
T {minimum, static} 2050 1342 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1250 0 0 {name=M35 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 2420 1220 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 2380 1250 0 0 {name=l138 lab=enb2}
C {lab_pin.sym} 2420 1280 0 0 {name=l139 lab=rail2}
C {lab_pin.sym} 2420 1250 0 0 {name=l140 lab=vdd}
T {6u, static, keeps rail at vdd} 2450 1242 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1350 0 0 {name=M36 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2420 1320 0 0 {name=l141 lab=rail2}
C {lab_pin.sym} 2380 1350 0 0 {name=l142 lab=fire_b}
C {lab_pin.sym} 2420 1380 0 0 {name=l143 lab=out2}
C {lab_pin.sym} 2420 1350 0 0 {name=l144 lab=vdd}
T {3u: line head and wire against fire_b load} 2450 1342 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1450 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 1420 0 0 {name=l145 lab=out2}
C {lab_pin.sym} 2380 1450 0 0 {name=l146 lab=fire_b}
C {lab_pin.sym} 2420 1480 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 2420 1450 0 0 {name=l148 lab=vss}
T {small, clears in the low half} 2450 1442 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1550 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2420 1520 0 0 {name=l149 lab=out2}
C {lab_pin.sym} 2380 1550 0 0 {name=l150 lab=enb2}
C {lab_pin.sym} 2420 1580 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2420 1550 0 0 {name=l152 lab=vss}
T {small, holds a disabled line} 2450 1542 0 0 0.15 0.15 {}

T {seen latch, transparent while arm is high, holds through the reset half} 0 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1770 0 0 {name=l153 lab=fire}
C {lab_pin.sym} -20 1800 0 0 {name=l154 lab=arm}
C {lab_pin.sym} 20 1830 0 0 {name=l155 lab=l}
C {lab_pin.sym} 20 1800 0 0 {name=l156 lab=vss}
T {small pass device} 50 1792 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1870 0 0 {name=l157 lab=fire}
C {lab_pin.sym} -20 1900 0 0 {name=l158 lab=armb}
C {lab_pin.sym} 20 1930 0 0 {name=l159 lab=l}
C {lab_pin.sym} 20 1900 0 0 {name=l160 lab=vdd}
T {small pass device} 50 1892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 1770 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 580 1800 0 0 {name=l162 lab=l}
C {lab_pin.sym} 620 1830 0 0 {name=l163 lab=lb}
C {lab_pin.sym} 620 1800 0 0 {name=l164 lab=vdd}
T {small} 650 1792 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1900 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 1870 0 0 {name=l165 lab=lb}
C {lab_pin.sym} 580 1900 0 0 {name=l166 lab=l}
C {lab_pin.sym} 620 1930 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 620 1900 0 0 {name=l168 lab=vss}
T {small} 650 1892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 1770 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l170 lab=lb}
C {lab_pin.sym} 1220 1830 0 0 {name=l171 lab=seen}
C {lab_pin.sym} 1220 1800 0 0 {name=l172 lab=vdd}
T {drives the seen wire to the engine buffer} 1250 1792 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 1870 0 0 {name=l173 lab=seen}
C {lab_pin.sym} 1180 1900 0 0 {name=l174 lab=lb}
C {lab_pin.sym} 1220 1930 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1220 1900 0 0 {name=l176 lab=vss}
T {as M43} 1250 1892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1820 1770 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1780 1800 0 0 {name=l178 lab=lb}
C {lab_pin.sym} 1820 1830 0 0 {name=l179 lab=lf}
C {lab_pin.sym} 1820 1800 0 0 {name=l180 lab=vdd}
T {keeper, minimum} 1850 1792 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1900 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1820 1870 0 0 {name=l181 lab=lf}
C {lab_pin.sym} 1780 1900 0 0 {name=l182 lab=lb}
C {lab_pin.sym} 1820 1930 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1820 1900 0 0 {name=l184 lab=vss}
T {keeper, minimum} 1850 1892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2420 1770 0 0 {name=l185 lab=lf}
C {lab_pin.sym} 2380 1800 0 0 {name=l186 lab=armb}
C {lab_pin.sym} 2420 1830 0 0 {name=l187 lab=l}
C {lab_pin.sym} 2420 1800 0 0 {name=l188 lab=vss}
T {small feedback gate} 2450 1792 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1900 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 1870 0 0 {name=l189 lab=lf}
C {lab_pin.sym} 2380 1900 0 0 {name=l190 lab=arm}
C {lab_pin.sym} 2420 1930 0 0 {name=l191 lab=l}
C {lab_pin.sym} 2420 1900 0 0 {name=l192 lab=vdd}
T {small feedback gate} 2450 1892 0 0 0.15 0.15 {}

T {wire loads} 0 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2150 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2120 0 0 {name=l193 lab=fire_b}
C {lab_pin.sym} 0 2180 0 0 {name=l194 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 2150 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 2120 0 0 {name=l195 lab=out0}
C {lab_pin.sym} 100 2180 0 0 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 2150 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 2120 0 0 {name=l197 lab=out1}
C {lab_pin.sym} 200 2180 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2150 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 2120 0 0 {name=l199 lab=out2}
C {lab_pin.sym} 300 2180 0 0 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 2150 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 2120 0 0 {name=l201 lab=armd}
C {lab_pin.sym} 400 2180 0 0 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 2150 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 2120 0 0 {name=l203 lab=was_low}
C {lab_pin.sym} 500 2180 0 0 {name=l204 lab=vss}
