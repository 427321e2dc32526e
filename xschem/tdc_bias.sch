v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -550 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=M3 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -550 0 0 {name=M4 l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=M5 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -550 0 0 {name=M6 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1050 0 0 {name=M7 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=M8 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1050 0 0 {name=M9 l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=M10 l=1u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=31.9p ad=30.4p ps=182.76u pd=172.16u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -300 0 0 {name=M11 l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1050 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -1050 0 0 {name=M13 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M15 l=0.6u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.578p ad=0.578p ps=4.08u pd=4.08u}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1050 0 0 {name=M16 l=2u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.82p ad=1.52p ps=13.64u pd=11.04u}
C {sg13g2_pr/cap_cpara.sym} 0 250 0 0 {name=C1 model=cparasitic C=300f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 100 250 0 0 {name=C2 model=cparasitic C=300f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 250 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 250 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 400 250 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 500 250 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 250 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 700 250 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 250 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 250 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 250 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {ipin.sym} -500 -1050 0 0 {name=p1 lab=iref}
C {opin.sym} -500 -990 0 0 {name=p2 lab=vbn}
C {opin.sym} -500 -930 0 0 {name=p3 lab=vbp}
C {iopin.sym} -500 -870 0 0 {name=p4 lab=vdd}
C {iopin.sym} -500 -810 0 0 {name=p5 lab=vss}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=tail_in}
C {lab_pin.sym} 20 -270 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -580 0 1 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -520 0 1 {name=l6 sig_type=std_logic lab=tail_in}
C {lab_pin.sym} -20 -550 0 0 {name=l7 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 20 -550 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -330 0 1 {name=l9 sig_type=std_logic lab=tail_vbp}
C {lab_pin.sym} 420 -270 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -300 0 0 {name=l11 sig_type=std_logic lab=iref}
C {lab_pin.sym} 420 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -580 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -520 0 1 {name=l14 sig_type=std_logic lab=tail_vbp}
C {lab_pin.sym} 380 -550 0 0 {name=l15 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 420 -550 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -330 0 1 {name=l17 sig_type=std_logic lab=tail_pg}
C {lab_pin.sym} 820 -270 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -300 0 0 {name=l19 sig_type=std_logic lab=iref}
C {lab_pin.sym} 820 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -580 0 1 {name=l21 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 -520 0 1 {name=l22 sig_type=std_logic lab=tail_pg}
C {lab_pin.sym} 780 -550 0 0 {name=l23 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 820 -550 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -1020 0 1 {name=l25 sig_type=std_logic lab=top_pg}
C {lab_pin.sym} 820 -1080 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -1050 0 0 {name=l27 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 -1050 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -770 0 1 {name=l29 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 -830 0 1 {name=l30 sig_type=std_logic lab=top_pg}
C {lab_pin.sym} 780 -800 0 0 {name=l31 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 820 -800 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -1020 0 1 {name=l33 sig_type=std_logic lab=top_vbn}
C {lab_pin.sym} 1220 -1080 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -1050 0 0 {name=l35 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 -1050 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -770 0 1 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 -830 0 1 {name=l38 sig_type=std_logic lab=top_vbn}
C {lab_pin.sym} 1180 -800 0 0 {name=l39 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1220 -800 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -330 0 1 {name=l41 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1720 -270 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -300 0 0 {name=l43 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1720 -300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -1020 0 1 {name=l45 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1720 -1080 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -1050 0 0 {name=l47 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1720 -1050 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -1020 0 1 {name=l49 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2120 -1080 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -1050 0 0 {name=l51 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2120 -1050 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -330 0 1 {name=l53 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2120 -270 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 -300 0 0 {name=l55 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2120 -300 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -330 0 1 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 -270 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -300 0 0 {name=l59 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 -300 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -1020 0 1 {name=l61 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -1080 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -1050 0 0 {name=l63 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -1050 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 220 0 0 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 0 280 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 220 0 0 {name=l67 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 280 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 220 0 0 {name=l69 sig_type=std_logic lab=iref}
C {lab_pin.sym} 200 280 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 220 0 0 {name=l71 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 300 280 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 220 0 0 {name=l73 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 400 280 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 220 0 0 {name=l75 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 500 280 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 220 0 0 {name=l77 sig_type=std_logic lab=tail_in}
C {lab_pin.sym} 600 280 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 220 0 0 {name=l79 sig_type=std_logic lab=tail_vbp}
C {lab_pin.sym} 700 280 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 220 0 0 {name=l81 sig_type=std_logic lab=tail_pg}
C {lab_pin.sym} 800 280 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 220 0 0 {name=l83 sig_type=std_logic lab=top_pg}
C {lab_pin.sym} 900 280 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 220 0 0 {name=l85 sig_type=std_logic lab=top_vbn}
C {lab_pin.sym} 1000 280 0 0 {name=l86 sig_type=std_logic lab=vss}
T {Reference input at 10 uA. L = 1 um for
matching, W/L = 10 for a knee near 0.1 V} 60 -348 0 0 0.16 0.16 {}
T {Input cascode, same density as M4
so that the tails match} 60 -598 0 0 0.16 0.16 {}
T {vbp sink, 4 x M1} 460 -348 0 0 0.16 0.16 {}
T {vbp sink cascode. Wide, so that M3 and M4
stay saturated at 0.23 V at ss_cold} 460 -598 0 0 0.16 0.16 {}
T {Sink for the PMOS mirror input, copy of M1} 860 -348 0 0 0.16 0.16 {}
T {Cascode of M5, copy of M2} 860 -598 0 0 0.16 0.16 {}
T {PMOS mirror input at 10 uA, L = 1 um
for matching} 860 -1098 0 0 0.16 0.16 {}
T {PMOS input cascode, same density as M10} 860 -848 0 0 0.16 0.16 {}
T {vbn source, 4 x M7} 1260 -1098 0 0 0.16 0.16 {}
T {vbn source cascode. Wide, so that M9 and
M10 stay saturated at 0.35 V at ss_cold} 1260 -848 0 0 0.16 0.16 {}
T {Cascode bias sink, 1/4 of M1. It has no
cascode, so that the bias cannot wait
for ncas at power-up} 1760 -348 0 0 0.16 0.16 {}
T {Sets pcas, which holds the drains of M7
and M9 about 0.15 V below vdd. Sized in
simulation over corners} 1760 -1098 0 0 0.16 0.16 {}
T {Copy of M12, feeds M14} 2160 -1098 0 0 0.16 0.16 {}
T {Sets ncas, which holds the drains of M1,
M3 and M5 near 0.1 V. Sized in simulation
over corners} 2160 -348 0 0 0.16 0.16 {}
T {vbn diode, 1.7/0.6 against the 4.8/0.6 starving unit, so each
unit carries about 120 uA} 1260 -348 0 0 0.16 0.16 {}
T {vbp diode, 8u/2u. Each cell's 4u/0.3u reset device
mirrors it at about 130 uA} 460 -1098 0 0 0.16 0.16 {}
T {Reference input} -20 -700 0 0 0.4 0.4 {}
T {vbp sink and diode} 380 -1200 0 0 0.4 0.4 {}
T {PMOS mirror and vbn source} 780 -1200 0 0 0.4 0.4 {}
T {Cascode bias} 1680 -1200 0 0 0.4 0.4 {}
T {Wire loads} 0 150 0 0 0.4 0.4 {}
T {Ports} -520 -1150 0 0 0.4 0.4 {}
