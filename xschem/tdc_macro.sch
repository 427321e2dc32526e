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
C {ipin.sym} -300 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=en0}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=en1}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=en2}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=iref}
C {opin.sym} -300 -260 0 0 {name=p8 lab=therm[30:0]}
C {opin.sym} -300 -240 0 0 {name=p9 lab=hit}
C {opin.sym} -300 -220 0 0 {name=p10 lab=seen}
C {opin.sym} -300 -210 0 0 {name=p13 lab=seen_start}
C {opin.sym} -300 -160 0 0 {name=p14 lab=close}
C {iopin.sym} -300 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p12 lab=vss}

C {tdc_cond.sym} 0 0 0 0 {name=xcond_start}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=start_d}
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
C {lab_pin.sym} 400 340 0 0 {name=l71 lab=clr}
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

T {line clear, high from close until clk rises} 800 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=M1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.36p ps=13.70u pd=8.68u}
T {drives 31 headers and 186 clear gates, about 0.8 pF; the 24 um pull-down releases the lines before a Start 0.3 ns after clk} 840 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 470 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=l62 lab=closeb}
C {lab_pin.sym} 820 530 0 0 {name=l63 lab=clear}
C {lab_pin.sym} 820 500 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M2 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.04p ps=18.04u pd=13.02u}
C {lab_pin.sym} 820 570 0 0 {name=l65 lab=clear}
C {lab_pin.sym} 780 600 0 0 {name=l66 lab=closeb}
C {lab_pin.sym} 820 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C6 model=cparasitic C=100f spiceprefix=X}
T {clear rail along 31 stages} 1020 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 570 0 0 {name=l69 lab=clear}
C {lab_pin.sym} 1000 630 0 0 {name=l70 lab=vss}

T {window timing} 1400 -500 0 0 0.4 0.4 {}
T {clk inverted once for the close delay and close itself} 1400 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -360 0 0 {name=MKP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 -390 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 1420 -330 0 0 {name=l201 lab=clkb}
C {lab_pin.sym} 1380 -360 0 0 {name=l202 lab=clk}
C {lab_pin.sym} 1420 -360 0 0 {name=l203 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -260 0 0 {name=MKN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 -290 0 0 {name=l204 lab=clkb}
C {lab_pin.sym} 1420 -230 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 1380 -260 0 0 {name=l206 lab=clk}
C {lab_pin.sym} 1420 -260 0 0 {name=l207 lab=vss}
T {close delay D, a chain of minimum inverters so that it tracks the line over the corners.
26 stages and the gates around them give about 1.5 ns at ss_cold, from the clk pin to close} 1800 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -360 0 0 {name=MD_P[25:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1820 -390 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 1820 -330 0 0 {name=l209 lab=dl[26:1]}
C {lab_pin.sym} 1780 -360 0 0 {name=l210 lab=dl[25:1],clkb}
C {lab_pin.sym} 1820 -360 0 0 {name=l211 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -260 0 0 {name=MD_N[25:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1820 -290 0 0 {name=l212 lab=dl[26:1]}
C {lab_pin.sym} 1820 -230 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 1780 -260 0 0 {name=l214 lab=dl[25:1],clkb}
C {lab_pin.sym} 1820 -260 0 0 {name=l215 lab=vss}
T {closeb falls D after clk falls and rises as soon as clk rises} 2200 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -360 0 0 {name=MCPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2220 -390 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 2220 -330 0 0 {name=l217 lab=closeb}
C {lab_pin.sym} 2180 -360 0 0 {name=l218 lab=dl[26]}
C {lab_pin.sym} 2220 -360 0 0 {name=l219 lab=vdd}
T {drives the clear and close inverters; the wide clkb pull-up sets how fast clear falls} 2240 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -360 0 0 {name=MCPB l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 2420 -390 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 2420 -330 0 0 {name=l221 lab=closeb}
C {lab_pin.sym} 2380 -360 0 0 {name=l222 lab=clkb}
C {lab_pin.sym} 2420 -360 0 0 {name=l223 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -260 0 0 {name=MCNA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2220 -290 0 0 {name=l224 lab=closeb}
C {lab_pin.sym} 2220 -230 0 0 {name=l225 lab=mc_mid}
C {lab_pin.sym} 2180 -260 0 0 {name=l226 lab=dl[26]}
C {lab_pin.sym} 2220 -260 0 0 {name=l227 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -160 0 0 {name=MCNB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2220 -190 0 0 {name=l228 lab=mc_mid}
C {lab_pin.sym} 2220 -130 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 2180 -160 0 0 {name=l230 lab=clkb}
C {lab_pin.sym} 2220 -160 0 0 {name=l231 lab=vss}
T {close to the engine receiver and the arm gate} 2800 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -360 0 0 {name=MOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2820 -390 0 0 {name=l232 lab=vdd}
C {lab_pin.sym} 2820 -330 0 0 {name=l233 lab=close}
C {lab_pin.sym} 2780 -360 0 0 {name=l234 lab=closeb}
C {lab_pin.sym} 2820 -360 0 0 {name=l235 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -260 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 -290 0 0 {name=l236 lab=close}
C {lab_pin.sym} 2820 -230 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 2780 -260 0 0 {name=l238 lab=closeb}
C {lab_pin.sym} 2820 -260 0 0 {name=l239 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 -300 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 -330 0 0 {name=l241 lab=close}
C {lab_pin.sym} 3000 -270 0 0 {name=l242 lab=vss}
T {arm, high from clk rising until close rises. Its own inverter of clk keeps
the arming edge within 0.2 ns of the clk pin at ss_cold} 1400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MJP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1220 70 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 1220 130 0 0 {name=l243 lab=clkb_arm}
C {lab_pin.sym} 1180 100 0 0 {name=l244 lab=clk}
C {lab_pin.sym} 1220 100 0 0 {name=l245 lab=vdd}
T {wide pull-down for the arming edge} 1240 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MJN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 170 0 0 {name=l246 lab=clkb_arm}
C {lab_pin.sym} 1220 230 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l248 lab=clk}
C {lab_pin.sym} 1220 200 0 0 {name=l249 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MAPA l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1420 70 0 0 {name=l250 lab=vdd}
C {lab_pin.sym} 1420 130 0 0 {name=l251 lab=arm}
C {lab_pin.sym} 1380 100 0 0 {name=l252 lab=clkb_arm}
C {lab_pin.sym} 1420 100 0 0 {name=l253 lab=vdd}
T {pulls arm up as clk rises} 1440 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MAPB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 70 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 1620 130 0 0 {name=l255 lab=arm}
C {lab_pin.sym} 1580 100 0 0 {name=l256 lab=close}
C {lab_pin.sym} 1620 100 0 0 {name=l257 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MANA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 170 0 0 {name=l258 lab=arm}
C {lab_pin.sym} 1420 230 0 0 {name=l259 lab=ma_mid}
C {lab_pin.sym} 1380 200 0 0 {name=l260 lab=clkb_arm}
C {lab_pin.sym} 1420 200 0 0 {name=l261 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MANB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 270 0 0 {name=l262 lab=ma_mid}
C {lab_pin.sym} 1420 330 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1380 300 0 0 {name=l264 lab=close}
C {lab_pin.sym} 1420 300 0 0 {name=l265 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 160 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1900 130 0 0 {name=l267 lab=arm}
C {lab_pin.sym} 1900 190 0 0 {name=l268 lab=vss}
T {clr, a pulse after clk rises. Three inverters with 0.2 um channels set its width,
about 0.15 ns at ss_cold, which is ample because a latch needs clr only to pull
its set side low} 2200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MR_P[2:0] l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 70 0 0 {name=l268 lab=vdd}
C {lab_pin.sym} 2220 130 0 0 {name=l269 lab=rd[3:1]}
C {lab_pin.sym} 2180 100 0 0 {name=l270 lab=rd[2:1],clk}
C {lab_pin.sym} 2220 100 0 0 {name=l271 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MR_N[2:0] l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2220 170 0 0 {name=l272 lab=rd[3:1]}
C {lab_pin.sym} 2220 230 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 2180 200 0 0 {name=l274 lab=rd[2:1],clk}
C {lab_pin.sym} 2220 200 0 0 {name=l275 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 100 0 0 {name=MPPA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2520 70 0 0 {name=l276 lab=vdd}
C {lab_pin.sym} 2520 130 0 0 {name=l277 lab=clrb}
C {lab_pin.sym} 2480 100 0 0 {name=l278 lab=clk}
C {lab_pin.sym} 2520 100 0 0 {name=l279 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 100 0 0 {name=MPPB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2720 70 0 0 {name=l280 lab=vdd}
C {lab_pin.sym} 2720 130 0 0 {name=l281 lab=clrb}
C {lab_pin.sym} 2680 100 0 0 {name=l282 lab=rd[3]}
C {lab_pin.sym} 2720 100 0 0 {name=l283 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=MPNA l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 2520 170 0 0 {name=l284 lab=clrb}
C {lab_pin.sym} 2520 230 0 0 {name=l285 lab=mp_mid}
C {lab_pin.sym} 2480 200 0 0 {name=l286 lab=clk}
C {lab_pin.sym} 2520 200 0 0 {name=l287 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=MPNB l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 2520 270 0 0 {name=l288 lab=mp_mid}
C {lab_pin.sym} 2520 330 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 2480 300 0 0 {name=l290 lab=rd[3]}
C {lab_pin.sym} 2520 300 0 0 {name=l291 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 100 0 0 {name=MQP l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.80p ad=6.80p ps=40.68u pd=40.68u}
C {lab_pin.sym} 3020 70 0 0 {name=l292 lab=vdd}
C {lab_pin.sym} 3020 130 0 0 {name=l293 lab=clr}
C {lab_pin.sym} 2980 100 0 0 {name=l294 lab=clrb}
C {lab_pin.sym} 3020 100 0 0 {name=l295 lab=vdd}
T {31 arbiters, about 250 fF with the extracted wire, charged within the pulse} 3040 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MQN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.40p ad=3.40p ps=20.68u pd=20.68u}
C {lab_pin.sym} 3020 170 0 0 {name=l296 lab=clr}
C {lab_pin.sym} 3020 230 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 2980 200 0 0 {name=l298 lab=clrb}
C {lab_pin.sym} 3020 200 0 0 {name=l299 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 160 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3200 130 0 0 {name=l301 lab=clr}
C {lab_pin.sym} 3200 190 0 0 {name=l302 lab=vss}
T {Start offset delay. The selects and StrongARMs read Start first until Stop leads by about
125 ps at tt, 210 ps at ss_cold and 90 ps at ff_hot, so Start waits two minimum inverters,
which track that offset over the corners and leave about 2 LSB of it} -300 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -620 0 0 {name=MS_P[1:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -280 -650 0 0 {name=l900 lab=vdd}
C {lab_pin.sym} -280 -590 0 0 {name=l901 lab=start_d,sd}
C {lab_pin.sym} -320 -620 0 0 {name=l902 lab=sd,start}
C {lab_pin.sym} -280 -620 0 0 {name=l903 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -540 0 0 {name=MS_N[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -280 -570 0 0 {name=l904 lab=start_d,sd}
C {lab_pin.sym} -280 -510 0 0 {name=l905 lab=vss}
C {lab_pin.sym} -320 -540 0 0 {name=l906 lab=sd,start}
C {lab_pin.sym} -280 -540 0 0 {name=l907 lab=vss}
