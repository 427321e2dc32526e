v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -800 0 0 {name=M9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -550 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -550 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -550 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -50 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -550 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -300 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -800 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -800 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -550 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -800 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -800 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -300 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -550 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -800 0 0 {name=M24 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -550 0 0 {name=M23 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -800 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -800 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -550 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -300 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/cap_cpara.sym} 0 250 0 0 {name=C1 model=cparasitic C=1.0f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 250 0 0 {name=C2 model=cparasitic C=1.0f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 400 250 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 250 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 250 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 250 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1200 250 0 0 {name=C8 model=cparasitic C=0.7f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1400 250 0 0 {name=C7 model=cparasitic C=0.7f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1600 250 0 0 {name=C9 model=cparasitic C=1.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1800 250 0 0 {name=C10 model=cparasitic C=1.5f spiceprefix=X}
C {ipin.sym} -1100 -800 0 0 {name=p1 lab=d}
C {ipin.sym} -1100 -740 0 0 {name=p2 lab=ck}
C {opin.sym} -1100 -680 0 0 {name=p3 lab=q}
C {opin.sym} -1100 -620 0 0 {name=p4 lab=done}
C {iopin.sym} -1100 -560 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1100 -500 0 0 {name=p6 lab=vss}
C {lab_pin.sym} 20 -770 0 1 {name=l1 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 -830 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -800 0 0 {name=l3 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -770 0 1 {name=l5 sig_type=std_logic lab=sb}
C {lab_pin.sym} 320 -830 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -800 0 0 {name=l7 sig_type=std_logic lab=rb}
C {lab_pin.sym} 320 -800 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -770 0 1 {name=l9 sig_type=std_logic lab=rb}
C {lab_pin.sym} 620 -830 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -800 0 0 {name=l11 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 -800 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -770 0 1 {name=l13 sig_type=std_logic lab=rb}
C {lab_pin.sym} 920 -830 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -800 0 0 {name=l15 sig_type=std_logic lab=ck}
C {lab_pin.sym} 920 -800 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -580 0 1 {name=l17 sig_type=std_logic lab=sb}
C {lab_pin.sym} 320 -520 0 1 {name=l18 sig_type=std_logic lab=xs}
C {lab_pin.sym} 280 -550 0 0 {name=l19 sig_type=std_logic lab=rb}
C {lab_pin.sym} 320 -550 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -580 0 1 {name=l21 sig_type=std_logic lab=rb}
C {lab_pin.sym} 620 -520 0 1 {name=l22 sig_type=std_logic lab=xr}
C {lab_pin.sym} 580 -550 0 0 {name=l23 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 -550 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -580 0 1 {name=l25 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1020 -520 0 1 {name=l26 sig_type=std_logic lab=xr}
C {lab_pin.sym} 980 -550 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -550 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -330 0 1 {name=l29 sig_type=std_logic lab=xs}
C {lab_pin.sym} 320 -270 0 1 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -300 0 0 {name=l31 sig_type=std_logic lab=d}
C {lab_pin.sym} 320 -300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -330 0 1 {name=l33 sig_type=std_logic lab=xr}
C {lab_pin.sym} 620 -270 0 1 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 -300 0 0 {name=l35 sig_type=std_logic lab=db}
C {lab_pin.sym} 620 -300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 -80 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 470 -20 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 -50 0 0 {name=l39 sig_type=std_logic lab=ck}
C {lab_pin.sym} 470 -50 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -520 0 1 {name=l41 sig_type=std_logic lab=db}
C {lab_pin.sym} -480 -580 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 -550 0 0 {name=l43 sig_type=std_logic lab=d}
C {lab_pin.sym} -480 -550 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -330 0 1 {name=l45 sig_type=std_logic lab=db}
C {lab_pin.sym} -480 -270 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 -300 0 0 {name=l47 sig_type=std_logic lab=d}
C {lab_pin.sym} -480 -300 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -770 0 1 {name=l49 sig_type=std_logic lab=qs}
C {lab_pin.sym} 1520 -830 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -800 0 0 {name=l51 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1520 -800 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -770 0 1 {name=l53 sig_type=std_logic lab=qs}
C {lab_pin.sym} 1820 -830 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -800 0 0 {name=l55 sig_type=std_logic lab=qr}
C {lab_pin.sym} 1820 -800 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -330 0 1 {name=l57 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1520 -270 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -300 0 0 {name=l59 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1520 -300 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -580 0 1 {name=l61 sig_type=std_logic lab=qs}
C {lab_pin.sym} 1520 -520 0 1 {name=l62 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1480 -550 0 0 {name=l63 sig_type=std_logic lab=qr}
C {lab_pin.sym} 1520 -550 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -770 0 1 {name=l65 sig_type=std_logic lab=qr}
C {lab_pin.sym} 2220 -830 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -800 0 0 {name=l67 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2220 -800 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 -770 0 1 {name=l69 sig_type=std_logic lab=qr}
C {lab_pin.sym} 2520 -830 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 -800 0 0 {name=l71 sig_type=std_logic lab=qs}
C {lab_pin.sym} 2520 -800 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -330 0 1 {name=l73 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2220 -270 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -300 0 0 {name=l75 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2220 -300 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -580 0 1 {name=l77 sig_type=std_logic lab=qr}
C {lab_pin.sym} 2220 -520 0 1 {name=l78 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2180 -550 0 0 {name=l79 sig_type=std_logic lab=qs}
C {lab_pin.sym} 2220 -550 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 -770 0 1 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 2920 -830 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 -800 0 0 {name=l83 sig_type=std_logic lab=qr}
C {lab_pin.sym} 2920 -800 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 -580 0 1 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 2920 -520 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 -550 0 0 {name=l87 sig_type=std_logic lab=qr}
C {lab_pin.sym} 2920 -550 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 -770 0 1 {name=l89 sig_type=std_logic lab=done}
C {lab_pin.sym} 3420 -830 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -800 0 0 {name=l91 sig_type=std_logic lab=sb}
C {lab_pin.sym} 3420 -800 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720 -770 0 1 {name=l93 sig_type=std_logic lab=done}
C {lab_pin.sym} 3720 -830 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3680 -800 0 0 {name=l95 sig_type=std_logic lab=rb}
C {lab_pin.sym} 3720 -800 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 -580 0 1 {name=l97 sig_type=std_logic lab=done}
C {lab_pin.sym} 3420 -520 0 1 {name=l98 sig_type=std_logic lab=nd}
C {lab_pin.sym} 3380 -550 0 0 {name=l99 sig_type=std_logic lab=sb}
C {lab_pin.sym} 3420 -550 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 -330 0 1 {name=l101 sig_type=std_logic lab=nd}
C {lab_pin.sym} 3420 -270 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 -300 0 0 {name=l103 sig_type=std_logic lab=rb}
C {lab_pin.sym} 3420 -300 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 220 0 0 {name=l105 sig_type=std_logic lab=sb}
C {lab_pin.sym} 0 280 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 220 0 0 {name=l107 sig_type=std_logic lab=rb}
C {lab_pin.sym} 200 280 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 220 0 0 {name=l109 sig_type=std_logic lab=xs}
C {lab_pin.sym} 400 280 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 220 0 0 {name=l111 sig_type=std_logic lab=xr}
C {lab_pin.sym} 600 280 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 220 0 0 {name=l113 sig_type=std_logic lab=tail}
C {lab_pin.sym} 800 280 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 220 0 0 {name=l115 sig_type=std_logic lab=db}
C {lab_pin.sym} 1000 280 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 220 0 0 {name=l117 sig_type=std_logic lab=qr}
C {lab_pin.sym} 1200 280 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 220 0 0 {name=l119 sig_type=std_logic lab=qs}
C {lab_pin.sym} 1400 280 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 220 0 0 {name=l121 sig_type=std_logic lab=q}
C {lab_pin.sym} 1600 280 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 220 0 0 {name=l123 sig_type=std_logic lab=done}
C {lab_pin.sym} 1800 280 0 0 {name=l124 sig_type=std_logic lab=vss}
T {Precharge of sb. Small, as the
reset half is long} -60 -752 0 0 0.16 0.16 {}
T {Cross-coupled pull-up. Sized below
the NMOS to keep sb light} 240 -752 0 0 0.16 0.16 {}
T {Cross-coupled pull-up, matched to
M6} 540 -752 0 0 0.16 0.16 {}
T {Precharge of rb, matched to M8} 840 -752 0 0 0.16 0.16 {}
T {Cross-coupled pull-down. Sets the
regeneration time constant} 240 -502 0 0 0.16 0.16 {}
T {Cross-coupled pull-down, matched
to M4} 540 -502 0 0 0.16 0.16 {}
T {Always-on bridge that holds the
fallen output low when d moves
after the decision. Minimum width
to leave the input signal intact} 940 -502 0 0 0.16 0.16 {}
T {Input on d. Sized for mismatch
against the d load} 240 -252 0 0 0.16 0.16 {}
T {Input on d bar, matched to M2} 540 -252 0 0 0.16 0.16 {}
T {Clocked tail. Wide for a short
integration window} 390 -2 0 0 0.16 0.16 {}
T {Pull-up of the d bar inverter.
Weak, as only the falling d bar
edge is timed} -560 -502 0 0 0.16 0.16 {}
T {Pull-down of the d bar inverter.
Four times M14 so d bar falls soon
after d rises} -560 -252 0 0 0.16 0.16 {}
T {Set pull-up, turned on when sb
falls} 1440 -752 0 0 0.16 0.16 {}
T {Hold pull-up of the set NAND} 1740 -752 0 0 0.16 0.16 {}
T {Set NAND pull-down on sb, placed
at the rail so its gate load does
not depend on the stored state} 1440 -252 0 0 0.16 0.16 {}
T {Series pull-down of the set NAND} 1440 -502 0 0 0.16 0.16 {}
T {Reset pull-up, turned on when rb
falls} 2140 -752 0 0 0.16 0.16 {}
T {Hold pull-up of the reset NAND} 2440 -752 0 0 0.16 0.16 {}
T {Reset NAND pull-down on rb, at the
rail as in M17} 2140 -252 0 0 0.16 0.16 {}
T {Series pull-down of the reset NAND} 2140 -502 0 0 0.16 0.16 {}
T {q driver pull-up, for about 23 fF} 2840 -752 0 0 0.16 0.16 {}
T {q driver pull-down, for about 23
fF} 2840 -502 0 0 0.16 0.16 {}
T {done pull-up. Drives about 23 fF
directly, which saves a buffer
stage} 3340 -752 0 0 0.16 0.16 {}
T {done NAND pull-up, matched to M25} 3640 -752 0 0 0.16 0.16 {}
T {done NAND series pull-down, used
only on reset} 3340 -502 0 0 0.16 0.16 {}
T {done NAND series pull-down} 3340 -252 0 0 0.16 0.16 {}
T {StrongARM sense amplifier} 0 -940 0 0 0.4 0.4 {}
T {D bar inverter} -560 -940 0 0 0.4 0.4 {}
T {Set-reset latch} 1500 -940 0 0 0.4 0.4 {}
T {q driver} 2880 -940 0 0 0.4 0.4 {}
T {done gate} 3380 -940 0 0 0.4 0.4 {}
T {Wire loads} 0 150 0 0 0.4 0.4 {}
T {Ports} -1120 -900 0 0 0.4 0.4 {}
