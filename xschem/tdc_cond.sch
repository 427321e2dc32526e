v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Start and Stop conditioner} -400 -400 0 0 0.4 0.4 {}
T {The flip-flop is clocked by the input and cleared while arm and armd are both low. arm releases the clear
directly, so the flip-flop is armed one gate after arm rises. armd keeps the clear off after arm falls until the
seen latch has closed, so seen holds through the low half of clk. A level still high when arm rises sets nothing,
because the master keeper holds a low for as long as the clear lasts.} -400 -360 0 0 0.2 0.2 {}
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

T {input chain, first stage 1u to present a light load to the pin} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=inb}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {drives four gate clocks} 240 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=ck}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=ckb}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=ckb}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=vss}

T {arm delay, small: the clear must lag the seen latch} 600 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=arm}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=armb}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=armb}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=arm}
C {lab_pin.sym} 620 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=armb}
C {lab_pin.sym} 820 30 0 0 {name=l35 lab=armd}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 70 0 0 {name=l37 lab=armd}
C {lab_pin.sym} 780 100 0 0 {name=l38 lab=armb}
C {lab_pin.sym} 820 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l40 lab=vss}

T {master latch, transparent while ck is low, D tied high} 0 300 0 0 0.2 0.2 {}
T {M11 M12 wide so that a stays at vdd and is not pushed up by the arm edge} 0 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=ckb}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=a}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 470 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 20 530 0 0 {name=l47 lab=a}
C {lab_pin.sym} 20 500 0 0 {name=l48 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=a}
C {lab_pin.sym} 220 430 0 0 {name=l51 lab=ab}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=armd}
C {lab_pin.sym} 320 430 0 0 {name=l55 lab=pab}
C {lab_pin.sym} 320 400 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 220 470 0 0 {name=l57 lab=ab}
C {lab_pin.sym} 180 500 0 0 {name=l58 lab=a}
C {lab_pin.sym} 220 530 0 0 {name=l59 lab=mm}
C {lab_pin.sym} 220 500 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 570 0 0 {name=l61 lab=mm}
C {lab_pin.sym} 180 600 0 0 {name=l62 lab=armd}
C {lab_pin.sym} 220 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l64 lab=vss}

T {M15 M60 1.5u: this stack alone is the arming path. M16 only holds ab low until armd falls.} 200 660 0 0 0.15 0.15 {}
T {armd drives the rail-side PMOS so that its late edge couples into pab, not ab} 200 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=M59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 470 0 0 {name=l300 lab=pab}
C {lab_pin.sym} 280 500 0 0 {name=l301 lab=arm}
C {lab_pin.sym} 320 530 0 0 {name=l302 lab=ab}
C {lab_pin.sym} 320 500 0 0 {name=l303 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M60 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 320 570 0 0 {name=l304 lab=mm}
C {lab_pin.sym} 280 600 0 0 {name=l305 lab=arm}
C {lab_pin.sym} 320 630 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l307 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {keeper, minimum} 540 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 480 400 0 0 {name=l66 lab=ab}
C {lab_pin.sym} 520 430 0 0 {name=l67 lab=af}
C {lab_pin.sym} 520 400 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 470 0 0 {name=l69 lab=af}
C {lab_pin.sym} 480 500 0 0 {name=l70 lab=ab}
C {lab_pin.sym} 520 530 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 520 500 0 0 {name=l72 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 720 370 0 0 {name=l73 lab=af}
C {lab_pin.sym} 680 400 0 0 {name=l74 lab=ck}
C {lab_pin.sym} 720 430 0 0 {name=l75 lab=a}
C {lab_pin.sym} 720 400 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 720 470 0 0 {name=l77 lab=af}
C {lab_pin.sym} 680 500 0 0 {name=l78 lab=ckb}
C {lab_pin.sym} 720 530 0 0 {name=l79 lab=a}
C {lab_pin.sym} 720 500 0 0 {name=l80 lab=vdd}

T {slave latch, transparent while ck is high} 0 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 770 0 0 {name=l81 lab=ab}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 20 830 0 0 {name=l83 lab=s}
C {lab_pin.sym} 20 800 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 870 0 0 {name=l85 lab=ab}
C {lab_pin.sym} -20 900 0 0 {name=l86 lab=ckb}
C {lab_pin.sym} 20 930 0 0 {name=l87 lab=s}
C {lab_pin.sym} 20 900 0 0 {name=l88 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {q drives five gates} 240 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 770 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l90 lab=s}
C {lab_pin.sym} 220 830 0 0 {name=l91 lab=q}
C {lab_pin.sym} 220 800 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 870 0 0 {name=l93 lab=q}
C {lab_pin.sym} 180 900 0 0 {name=l94 lab=s}
C {lab_pin.sym} 220 930 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l96 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {clearing keeper} 440 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l98 lab=q}
C {lab_pin.sym} 420 830 0 0 {name=l99 lab=sf}
C {lab_pin.sym} 420 800 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 770 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 480 800 0 0 {name=l102 lab=armd}
C {lab_pin.sym} 520 830 0 0 {name=l103 lab=psf}
C {lab_pin.sym} 520 800 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 870 0 0 {name=l105 lab=sf}
C {lab_pin.sym} 380 900 0 0 {name=l106 lab=q}
C {lab_pin.sym} 420 930 0 0 {name=l107 lab=ms}
C {lab_pin.sym} 420 900 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 970 0 0 {name=l109 lab=ms}
C {lab_pin.sym} 380 1000 0 0 {name=l110 lab=armd}
C {lab_pin.sym} 420 1030 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l112 lab=vss}

T {clear held by armd after arm falls, armd again at the rail side so that sf and s stay at vdd} 540 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 870 0 0 {name=l308 lab=psf}
C {lab_pin.sym} 480 900 0 0 {name=l309 lab=arm}
C {lab_pin.sym} 520 930 0 0 {name=l310 lab=sf}
C {lab_pin.sym} 520 900 0 0 {name=l311 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=M62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 970 0 0 {name=l312 lab=ms}
C {lab_pin.sym} 480 1000 0 0 {name=l313 lab=arm}
C {lab_pin.sym} 520 1030 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 520 1000 0 0 {name=l315 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 720 770 0 0 {name=l113 lab=sf}
C {lab_pin.sym} 680 800 0 0 {name=l114 lab=ckb}
C {lab_pin.sym} 720 830 0 0 {name=l115 lab=s}
C {lab_pin.sym} 720 800 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 720 870 0 0 {name=l117 lab=sf}
C {lab_pin.sym} 680 900 0 0 {name=l118 lab=ck}
C {lab_pin.sym} 720 930 0 0 {name=l119 lab=s}
C {lab_pin.sym} 720 900 0 0 {name=l120 lab=vdd}

T {line gating, one NAND and driver per line, driver sized for the line head and its wire} 0 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=q}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=ob0}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 1170 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 80 1200 0 0 {name=l126 lab=en0}
C {lab_pin.sym} 120 1230 0 0 {name=l127 lab=ob0}
C {lab_pin.sym} 120 1200 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1270 0 0 {name=l129 lab=ob0}
C {lab_pin.sym} -20 1300 0 0 {name=l130 lab=q}
C {lab_pin.sym} 20 1330 0 0 {name=l131 lab=mo0}
C {lab_pin.sym} 20 1300 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1370 0 0 {name=l133 lab=mo0}
C {lab_pin.sym} -20 1400 0 0 {name=l134 lab=en0}
C {lab_pin.sym} 20 1430 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 1170 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=l138 lab=ob0}
C {lab_pin.sym} 320 1230 0 0 {name=l139 lab=out0}
C {lab_pin.sym} 320 1200 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 1270 0 0 {name=l141 lab=out0}
C {lab_pin.sym} 280 1300 0 0 {name=l142 lab=ob0}
C {lab_pin.sym} 320 1330 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 320 1300 0 0 {name=l144 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 520 1170 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 480 1200 0 0 {name=l146 lab=q}
C {lab_pin.sym} 520 1230 0 0 {name=l147 lab=ob1}
C {lab_pin.sym} 520 1200 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 1170 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l150 lab=en1}
C {lab_pin.sym} 620 1230 0 0 {name=l151 lab=ob1}
C {lab_pin.sym} 620 1200 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1300 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 520 1270 0 0 {name=l153 lab=ob1}
C {lab_pin.sym} 480 1300 0 0 {name=l154 lab=q}
C {lab_pin.sym} 520 1330 0 0 {name=l155 lab=mo1}
C {lab_pin.sym} 520 1300 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 520 1370 0 0 {name=l157 lab=mo1}
C {lab_pin.sym} 480 1400 0 0 {name=l158 lab=en1}
C {lab_pin.sym} 520 1430 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 520 1400 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 1170 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l162 lab=ob1}
C {lab_pin.sym} 820 1230 0 0 {name=l163 lab=out1}
C {lab_pin.sym} 820 1200 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 1270 0 0 {name=l165 lab=out1}
C {lab_pin.sym} 780 1300 0 0 {name=l166 lab=ob1}
C {lab_pin.sym} 820 1330 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 820 1300 0 0 {name=l168 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 1170 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l170 lab=q}
C {lab_pin.sym} 1020 1230 0 0 {name=l171 lab=ob2}
C {lab_pin.sym} 1020 1200 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1200 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1120 1170 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1080 1200 0 0 {name=l174 lab=en2}
C {lab_pin.sym} 1120 1230 0 0 {name=l175 lab=ob2}
C {lab_pin.sym} 1120 1200 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1300 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 1270 0 0 {name=l177 lab=ob2}
C {lab_pin.sym} 980 1300 0 0 {name=l178 lab=q}
C {lab_pin.sym} 1020 1330 0 0 {name=l179 lab=mo2}
C {lab_pin.sym} 1020 1300 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 1370 0 0 {name=l181 lab=mo2}
C {lab_pin.sym} 980 1400 0 0 {name=l182 lab=en2}
C {lab_pin.sym} 1020 1430 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1320 1170 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1280 1200 0 0 {name=l186 lab=ob2}
C {lab_pin.sym} 1320 1230 0 0 {name=l187 lab=out2}
C {lab_pin.sym} 1320 1200 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1300 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1320 1270 0 0 {name=l189 lab=out2}
C {lab_pin.sym} 1280 1300 0 0 {name=l190 lab=ob2}
C {lab_pin.sym} 1320 1330 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1320 1300 0 0 {name=l192 lab=vss}

T {seen latch, transparent while arm is high, holds through the reset half} 0 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1570 0 0 {name=l193 lab=q}
C {lab_pin.sym} -20 1600 0 0 {name=l194 lab=arm}
C {lab_pin.sym} 20 1630 0 0 {name=l195 lab=l}
C {lab_pin.sym} 20 1600 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1670 0 0 {name=l197 lab=q}
C {lab_pin.sym} -20 1700 0 0 {name=l198 lab=armb}
C {lab_pin.sym} 20 1730 0 0 {name=l199 lab=l}
C {lab_pin.sym} 20 1700 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 1570 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 180 1600 0 0 {name=l202 lab=l}
C {lab_pin.sym} 220 1630 0 0 {name=l203 lab=lb}
C {lab_pin.sym} 220 1600 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1700 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 1670 0 0 {name=l205 lab=lb}
C {lab_pin.sym} 180 1700 0 0 {name=l206 lab=l}
C {lab_pin.sym} 220 1730 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 220 1700 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {drives the seen wire to the engine buffer} 440 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1570 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 380 1600 0 0 {name=l210 lab=lb}
C {lab_pin.sym} 420 1630 0 0 {name=l211 lab=seen}
C {lab_pin.sym} 420 1600 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 1670 0 0 {name=l213 lab=seen}
C {lab_pin.sym} 380 1700 0 0 {name=l214 lab=lb}
C {lab_pin.sym} 420 1730 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 420 1700 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {keeper, minimum} 640 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1570 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 580 1600 0 0 {name=l218 lab=lb}
C {lab_pin.sym} 620 1630 0 0 {name=l219 lab=lf}
C {lab_pin.sym} 620 1600 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1700 0 0 {name=M56 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 1670 0 0 {name=l221 lab=lf}
C {lab_pin.sym} 580 1700 0 0 {name=l222 lab=lb}
C {lab_pin.sym} 620 1730 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 620 1700 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 1570 0 0 {name=l225 lab=lf}
C {lab_pin.sym} 780 1600 0 0 {name=l226 lab=armb}
C {lab_pin.sym} 820 1630 0 0 {name=l227 lab=l}
C {lab_pin.sym} 820 1600 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1700 0 0 {name=M58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 1670 0 0 {name=l229 lab=lf}
C {lab_pin.sym} 780 1700 0 0 {name=l230 lab=arm}
C {lab_pin.sym} 820 1730 0 0 {name=l231 lab=l}
C {lab_pin.sym} 820 1700 0 0 {name=l232 lab=vdd}

T {wire loads} 0 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1950 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1920 0 0 {name=l233 lab=ck}
C {lab_pin.sym} 0 1980 0 0 {name=l234 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 1950 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 1920 0 0 {name=l235 lab=q}
C {lab_pin.sym} 100 1980 0 0 {name=l236 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1950 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1920 0 0 {name=l237 lab=out0}
C {lab_pin.sym} 200 1980 0 0 {name=l238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1950 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 1920 0 0 {name=l239 lab=out1}
C {lab_pin.sym} 300 1980 0 0 {name=l240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1950 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1920 0 0 {name=l241 lab=out2}
C {lab_pin.sym} 400 1980 0 0 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1950 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 1920 0 0 {name=l243 lab=ckb}
C {lab_pin.sym} 500 1980 0 0 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1950 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1920 0 0 {name=l245 lab=armd}
C {lab_pin.sym} 600 1980 0 0 {name=l246 lab=vss}
