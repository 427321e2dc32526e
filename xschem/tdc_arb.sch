v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.170p ad=0.170p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.170p ad=0.170p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -800 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -800 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -50 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -550 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -550 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -550 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -50 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.680p ad=0.680p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -550 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -300 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.170p ad=0.170p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -800 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=M17 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -800 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -300 0 0 {name=M21 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {ipin.sym} -1100 -800 0 0 {name=p1 lab=d}
C {ipin.sym} -1100 -740 0 0 {name=p2 lab=ck}
C {ipin.sym} -1100 -440 0 0 {name=p7 lab=clr}
C {opin.sym} -1100 -680 0 0 {name=p3 lab=q}
C {opin.sym} -1100 -620 0 0 {name=p4 lab=done}
C {iopin.sym} -1100 -560 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1100 -500 0 0 {name=p6 lab=vss}
C {lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -770 0 1 {name=l2 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 -800 0 0 {name=l3 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -830 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -770 0 1 {name=l6 sig_type=std_logic lab=sb}
C {lab_pin.sym} 280 -800 0 0 {name=l7 sig_type=std_logic lab=rb}
C {lab_pin.sym} 320 -800 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -830 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -770 0 1 {name=l10 sig_type=std_logic lab=rb}
C {lab_pin.sym} 580 -800 0 0 {name=l11 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 -800 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -830 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -770 0 1 {name=l14 sig_type=std_logic lab=rb}
C {lab_pin.sym} 880 -800 0 0 {name=l15 sig_type=std_logic lab=ck}
C {lab_pin.sym} 920 -800 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -830 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -770 0 1 {name=l18 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1180 -800 0 0 {name=l19 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1220 -800 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -830 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -770 0 1 {name=l22 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1480 -800 0 0 {name=l23 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1520 -800 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -80 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -20 0 1 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 -50 0 0 {name=l27 sig_type=std_logic lab=ck}
C {lab_pin.sym} 820 -50 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -580 0 1 {name=l29 sig_type=std_logic lab=sb}
C {lab_pin.sym} 320 -520 0 1 {name=l30 sig_type=std_logic lab=xs}
C {lab_pin.sym} 280 -550 0 0 {name=l31 sig_type=std_logic lab=rb}
C {lab_pin.sym} 320 -550 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -580 0 1 {name=l33 sig_type=std_logic lab=rb}
C {lab_pin.sym} 620 -520 0 1 {name=l34 sig_type=std_logic lab=xr}
C {lab_pin.sym} 580 -550 0 0 {name=l35 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 -550 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -580 0 1 {name=l37 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1020 -520 0 1 {name=l38 sig_type=std_logic lab=xr}
C {lab_pin.sym} 980 -550 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -550 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -330 0 1 {name=l41 sig_type=std_logic lab=xs}
C {lab_pin.sym} 320 -270 0 1 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -300 0 0 {name=l43 sig_type=std_logic lab=d}
C {lab_pin.sym} 320 -300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -330 0 1 {name=l45 sig_type=std_logic lab=xr}
C {lab_pin.sym} 620 -270 0 1 {name=l46 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 -300 0 0 {name=l47 sig_type=std_logic lab=db}
C {lab_pin.sym} 620 -300 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 -80 0 1 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 470 -20 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 -50 0 0 {name=l51 sig_type=std_logic lab=ck}
C {lab_pin.sym} 470 -50 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -580 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -520 0 1 {name=l54 sig_type=std_logic lab=db}
C {lab_pin.sym} -520 -550 0 0 {name=l55 sig_type=std_logic lab=d}
C {lab_pin.sym} -480 -550 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -330 0 1 {name=l57 sig_type=std_logic lab=db}
C {lab_pin.sym} -480 -270 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 -300 0 0 {name=l59 sig_type=std_logic lab=d}
C {lab_pin.sym} -480 -300 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -830 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -770 0 1 {name=l62 sig_type=std_logic lab=s}
C {lab_pin.sym} 1980 -800 0 0 {name=l63 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2020 -800 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -330 0 1 {name=l65 sig_type=std_logic lab=s}
C {lab_pin.sym} 2020 -270 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -300 0 0 {name=l67 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2020 -300 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -830 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -770 0 1 {name=l70 sig_type=std_logic lab=r}
C {lab_pin.sym} 2380 -800 0 0 {name=l71 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2420 -800 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -330 0 1 {name=l73 sig_type=std_logic lab=r}
C {lab_pin.sym} 2420 -270 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -300 0 0 {name=l75 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2420 -300 0 1 {name=l76 sig_type=std_logic lab=vss}
T {Precharge of sb. Small, as the
reset half is long} -60 -752 0 0 0.16 0.16 {}
T {Cross-coupled pull-up. Sized below
the NMOS to keep sb light} 240 -752 0 0 0.16 0.16 {}
T {Cross-coupled pull-up, matched to
M6} 540 -752 0 0 0.16 0.16 {}
T {Precharge of rb, matched to M8} 840 -752 0 0 0.16 0.16 {}
T {Precharge of xs. Minimum width,
as it only has to set xs while
ck is low} 1140 -752 0 0 0.16 0.16 {}
T {Precharge of xr, matched to M10} 1440 -752 0 0 0.16 0.16 {}
T {Precharge of tail. Without it
the tail floats while ck is low
and the aperture moves with the
length of the reset} 740 -2 0 0 0.16 0.16 {}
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
Stronger than M14 so d bar falls soon
after d rises} -560 -252 0 0 0.16 0.16 {}
T {Detector pull-up. Four times
weaker than M17, so s rises only
once sb is below about 0.5 V} 1940 -752 0 0 0.16 0.16 {}
T {Detector pull-down. Holds s low
while sb and rb sag together
near the aperture} 1940 -252 0 0 0.16 0.16 {}
T {Detector pull-up on rb, matched
to M15 so that sb and rb carry
equal loads} 2340 -752 0 0 0.16 0.16 {}
T {Detector pull-down on rb, matched
to M17} 2340 -252 0 0 0.16 0.16 {}
T {q latch} 2900 -1440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -1050 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 -1080 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 -1020 0 1 {name=l201 sig_type=std_logic lab=qa}
C {lab_pin.sym} 2880 -1050 0 0 {name=l202 sig_type=std_logic lab=s}
C {lab_pin.sym} 2920 -1050 0 1 {name=l203 sig_type=std_logic lab=vdd}
T {Pull-up on s, series with M30.
Only the clear edge uses it} 2840 -1002 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -800 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 -830 0 1 {name=l204 sig_type=std_logic lab=qa}
C {lab_pin.sym} 2920 -770 0 1 {name=l205 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2880 -800 0 0 {name=l206 sig_type=std_logic lab=qh}
C {lab_pin.sym} 2920 -800 0 1 {name=l207 sig_type=std_logic lab=vdd}
T {Pull-up on qh, matched to M16} 2840 -752 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -300 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2920 -330 0 1 {name=l208 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2920 -270 0 1 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 -300 0 0 {name=l210 sig_type=std_logic lab=s}
C {lab_pin.sym} 2920 -300 0 1 {name=l211 sig_type=std_logic lab=vss}
T {Set pull-down. Times the rising q,
so the widest device on qn} 2840 -252 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -300 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3320 -330 0 1 {name=l212 sig_type=std_logic lab=qn}
C {lab_pin.sym} 3320 -270 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 -300 0 0 {name=l214 sig_type=std_logic lab=qh}
C {lab_pin.sym} 3320 -300 0 1 {name=l215 sig_type=std_logic lab=vss}
T {Holds qn low after s falls
in the reset} 3240 -252 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -1300 0 0 {name=M32 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3720 -1330 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720 -1270 0 1 {name=l217 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3680 -1300 0 0 {name=l218 sig_type=std_logic lab=clr}
C {lab_pin.sym} 3720 -1300 0 1 {name=l219 sig_type=std_logic lab=vdd}
T {Long and minimum width, as are
M33 and M34. The weak pull-up
lets qn win at power-up, so the
latch starts clear} 3640 -1252 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -1050 0 0 {name=M33 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3720 -1080 0 1 {name=l220 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3720 -1020 0 1 {name=l221 sig_type=std_logic lab=qc}
C {lab_pin.sym} 3680 -1050 0 0 {name=l222 sig_type=std_logic lab=r}
C {lab_pin.sym} 3720 -1050 0 1 {name=l223 sig_type=std_logic lab=vdd}
T {Series pull-up on r} 3640 -1002 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -800 0 0 {name=M34 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3720 -830 0 1 {name=l224 sig_type=std_logic lab=qc}
C {lab_pin.sym} 3720 -770 0 1 {name=l225 sig_type=std_logic lab=qh}
C {lab_pin.sym} 3680 -800 0 0 {name=l226 sig_type=std_logic lab=qn}
C {lab_pin.sym} 3720 -800 0 1 {name=l227 sig_type=std_logic lab=vdd}
T {Series pull-up on qn} 3640 -752 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -300 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3720 -330 0 1 {name=l228 sig_type=std_logic lab=qh}
C {lab_pin.sym} 3720 -270 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3680 -300 0 0 {name=l230 sig_type=std_logic lab=r}
C {lab_pin.sym} 3720 -300 0 1 {name=l231 sig_type=std_logic lab=vss}
T {A reset decision clears
the latch} 3640 -252 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -300 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 4120 -330 0 1 {name=l232 sig_type=std_logic lab=qh}
C {lab_pin.sym} 4120 -270 0 1 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4080 -300 0 0 {name=l234 sig_type=std_logic lab=clr}
C {lab_pin.sym} 4120 -300 0 1 {name=l235 sig_type=std_logic lab=vss}
T {clr clears the latch} 4040 -252 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -300 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4520 -330 0 1 {name=l236 sig_type=std_logic lab=qh}
C {lab_pin.sym} 4520 -270 0 1 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4480 -300 0 0 {name=l238 sig_type=std_logic lab=qn}
C {lab_pin.sym} 4520 -300 0 1 {name=l239 sig_type=std_logic lab=vss}
T {Holds qh low while clear. Wide,
so that qh stays low while
the supply comes up} 4440 -252 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -800 0 0 {name=M24 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 4920 -830 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4920 -770 0 1 {name=l241 sig_type=std_logic lab=q}
C {lab_pin.sym} 4880 -800 0 0 {name=l242 sig_type=std_logic lab=qn}
C {lab_pin.sym} 4920 -800 0 1 {name=l243 sig_type=std_logic lab=vdd}
T {q driver pull-up, for about 23 fF} 4840 -752 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -300 0 0 {name=M23 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 4920 -330 0 1 {name=l244 sig_type=std_logic lab=q}
C {lab_pin.sym} 4920 -270 0 1 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4880 -300 0 0 {name=l246 sig_type=std_logic lab=qn}
C {lab_pin.sym} 4920 -300 0 1 {name=l247 sig_type=std_logic lab=vss}
T {q driver pull-down, for about 23
fF} 4840 -252 0 0 0.16 0.16 {}
T {done latch} 5400 -1440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -1300 0 0 {name=M20 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 5420 -1330 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5420 -1270 0 1 {name=l249 sig_type=std_logic lab=dn}
C {lab_pin.sym} 5380 -1300 0 0 {name=l250 sig_type=std_logic lab=r}
C {lab_pin.sym} 5420 -1300 0 1 {name=l251 sig_type=std_logic lab=vdd}
T {Pull-up on r. Only the clear
edge uses it} 5340 -1252 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -1050 0 0 {name=M22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 5420 -1080 0 1 {name=l252 sig_type=std_logic lab=dn}
C {lab_pin.sym} 5420 -1020 0 1 {name=l253 sig_type=std_logic lab=dm}
C {lab_pin.sym} 5380 -1050 0 0 {name=l254 sig_type=std_logic lab=s}
C {lab_pin.sym} 5420 -1050 0 1 {name=l255 sig_type=std_logic lab=vdd}
T {Series pull-up on s} 5340 -1002 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -800 0 0 {name=M38 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 5420 -830 0 1 {name=l256 sig_type=std_logic lab=dm}
C {lab_pin.sym} 5420 -770 0 1 {name=l257 sig_type=std_logic lab=dp}
C {lab_pin.sym} 5380 -800 0 0 {name=l258 sig_type=std_logic lab=dh}
C {lab_pin.sym} 5420 -800 0 1 {name=l259 sig_type=std_logic lab=vdd}
T {Series pull-up on dh, as wide as
M20 and M22 so that dp wins
at power-up} 5340 -752 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -300 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5420 -330 0 1 {name=l260 sig_type=std_logic lab=dp}
C {lab_pin.sym} 5420 -270 0 1 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5380 -300 0 0 {name=l262 sig_type=std_logic lab=s}
C {lab_pin.sym} 5420 -300 0 1 {name=l263 sig_type=std_logic lab=vss}
T {Set pull-down on s} 5340 -252 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 -300 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5820 -330 0 1 {name=l264 sig_type=std_logic lab=dp}
C {lab_pin.sym} 5820 -270 0 1 {name=l265 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5780 -300 0 0 {name=l266 sig_type=std_logic lab=r}
C {lab_pin.sym} 5820 -300 0 1 {name=l267 sig_type=std_logic lab=vss}
T {Set pull-down on r, matched
to M27} 5740 -252 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -300 0 0 {name=M40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 6220 -330 0 1 {name=l268 sig_type=std_logic lab=dp}
C {lab_pin.sym} 6220 -270 0 1 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6180 -300 0 0 {name=l270 sig_type=std_logic lab=dh}
C {lab_pin.sym} 6220 -300 0 1 {name=l271 sig_type=std_logic lab=vss}
T {Holds dp low after s or r
falls in the reset} 6140 -252 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 -1050 0 0 {name=M39 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 6620 -1080 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6620 -1020 0 1 {name=l273 sig_type=std_logic lab=de}
C {lab_pin.sym} 6580 -1050 0 0 {name=l274 sig_type=std_logic lab=clr}
C {lab_pin.sym} 6620 -1050 0 1 {name=l275 sig_type=std_logic lab=vdd}
T {Long and minimum width, as
is M41, for the power-up
state} 6540 -1002 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 -800 0 0 {name=M41 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 6620 -830 0 1 {name=l276 sig_type=std_logic lab=de}
C {lab_pin.sym} 6620 -770 0 1 {name=l277 sig_type=std_logic lab=dh}
C {lab_pin.sym} 6580 -800 0 0 {name=l278 sig_type=std_logic lab=dp}
C {lab_pin.sym} 6620 -800 0 1 {name=l279 sig_type=std_logic lab=vdd}
T {Series pull-up on dp} 6540 -752 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 -300 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 6620 -330 0 1 {name=l280 sig_type=std_logic lab=dh}
C {lab_pin.sym} 6620 -270 0 1 {name=l281 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6580 -300 0 0 {name=l282 sig_type=std_logic lab=dp}
C {lab_pin.sym} 6620 -300 0 1 {name=l283 sig_type=std_logic lab=vss}
T {Holds dh low while clear, wide
as M37} 6540 -252 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 -300 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 7020 -330 0 1 {name=l284 sig_type=std_logic lab=dh}
C {lab_pin.sym} 7020 -270 0 1 {name=l285 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6980 -300 0 0 {name=l286 sig_type=std_logic lab=clr}
C {lab_pin.sym} 7020 -300 0 1 {name=l287 sig_type=std_logic lab=vss}
T {clr clears done} 6940 -252 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 -800 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 7420 -830 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7420 -770 0 1 {name=l289 sig_type=std_logic lab=done}
C {lab_pin.sym} 7380 -800 0 0 {name=l290 sig_type=std_logic lab=dp}
C {lab_pin.sym} 7420 -800 0 1 {name=l291 sig_type=std_logic lab=vdd}
T {done driver pull-up. Small, as only
stage 31 uses done (as hit)} 7340 -752 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 -300 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 7420 -330 0 1 {name=l292 sig_type=std_logic lab=done}
C {lab_pin.sym} 7420 -270 0 1 {name=l293 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7380 -300 0 0 {name=l294 sig_type=std_logic lab=dp}
C {lab_pin.sym} 7420 -300 0 1 {name=l295 sig_type=std_logic lab=vss}
T {done driver pull-down, half of
M25} 7340 -252 0 0 0.16 0.16 {}
T {StrongARM sense amplifier} 0 -940 0 0 0.4 0.4 {}
T {D bar inverter} -560 -940 0 0 0.4 0.4 {}
T {Low-threshold detectors} 2000 -940 0 0 0.4 0.4 {}
T {Wire loads} 0 150 0 0 0.4 0.4 {}
T {Ports} -1120 -900 0 0 0.4 0.4 {}
