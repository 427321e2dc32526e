v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Vernier stage} -300 -500 0 0 0.4 0.4 {}
T {Main, replica A and replica B cells sit side by side in common-centroid order in the layout (s0 f0 s1 f1 s2 f2 mirrored).
Taps are the cell outputs. The arbiter reads 1 while the selected Start tap leads the selected Stop tap.} -300 -460 0 0 0.2 0.2 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=s_in0}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=s_in1}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=s_in2}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=f_in0}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=f_in1}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=f_in2}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=en0}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=en1}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=en2}
C {ipin.sym} -300 -220 0 0 {name=p10 lab=vbn}
C {ipin.sym} -300 -200 0 0 {name=p11 lab=vbp}
C {opin.sym} -300 -180 0 0 {name=p12 lab=s_out0}
C {opin.sym} -300 -160 0 0 {name=p13 lab=s_out1}
C {opin.sym} -300 -140 0 0 {name=p14 lab=s_out2}
C {opin.sym} -300 -120 0 0 {name=p15 lab=f_out0}
C {opin.sym} -300 -100 0 0 {name=p16 lab=f_out1}
C {opin.sym} -300 -80 0 0 {name=p17 lab=f_out2}
C {opin.sym} -300 -60 0 0 {name=p18 lab=q}
C {opin.sym} -300 -40 0 0 {name=p19 lab=done}
C {iopin.sym} -300 -20 0 0 {name=p20 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p21 lab=vss}
C {ipin.sym} -300 20 0 0 {name=p22 lab=clear}
C {iopin.sym} -300 40 0 0 {name=p23 lab=vrs}
C {iopin.sym} -300 60 0 0 {name=p24 lab=vrf}
C {ipin.sym} -300 80 0 0 {name=p25 lab=clr}

T {slow cells, Start lines} 0 -100 0 0 0.2 0.2 {}
C {tdc_dly_slow.sym} 0 0 0 0 {name=xs0}
C {lab_pin.sym} -80 40 0 0 {name=l100 lab=clear}
C {lab_pin.sym} 80 0 0 0 {name=l101 lab=vrs}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=s_in0}
C {lab_pin.sym} 80 -40 0 0 {name=l2 lab=s_out0}
C {lab_pin.sym} -80 0 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} -80 20 0 0 {name=l4 lab=vbp}
C {lab_pin.sym} 80 20 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 80 40 0 0 {name=l6 lab=vss}
C {tdc_dly_slow.sym} 0 200 0 0 {name=xs1}
C {lab_pin.sym} -80 240 0 0 {name=l102 lab=clear}
C {lab_pin.sym} 80 200 0 0 {name=l103 lab=vrs}
C {lab_pin.sym} -80 160 0 0 {name=l7 lab=s_in1}
C {lab_pin.sym} 80 160 0 0 {name=l8 lab=s_out1}
C {lab_pin.sym} -80 200 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} -80 220 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 80 220 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 80 240 0 0 {name=l12 lab=vss}
C {tdc_dly_slow.sym} 0 400 0 0 {name=xs2}
C {lab_pin.sym} -80 440 0 0 {name=l104 lab=clear}
C {lab_pin.sym} 80 400 0 0 {name=l105 lab=vrs}
C {lab_pin.sym} -80 360 0 0 {name=l13 lab=s_in2}
C {lab_pin.sym} 80 360 0 0 {name=l14 lab=s_out2}
C {lab_pin.sym} -80 400 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} -80 420 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 80 420 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 80 440 0 0 {name=l18 lab=vss}

T {fast cells, Stop lines} 400 -100 0 0 0.2 0.2 {}
C {tdc_dly_fast.sym} 400 0 0 0 {name=xf0}
C {lab_pin.sym} 320 40 0 0 {name=l106 lab=clear}
C {lab_pin.sym} 480 0 0 0 {name=l107 lab=vrf}
C {lab_pin.sym} 320 -40 0 0 {name=l19 lab=f_in0}
C {lab_pin.sym} 480 -40 0 0 {name=l20 lab=f_out0}
C {lab_pin.sym} 320 0 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 320 20 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 480 20 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 480 40 0 0 {name=l24 lab=vss}
C {tdc_dly_fast.sym} 400 200 0 0 {name=xf1}
C {lab_pin.sym} 320 240 0 0 {name=l108 lab=clear}
C {lab_pin.sym} 480 200 0 0 {name=l109 lab=vrf}
C {lab_pin.sym} 320 160 0 0 {name=l25 lab=f_in1}
C {lab_pin.sym} 480 160 0 0 {name=l26 lab=f_out1}
C {lab_pin.sym} 320 200 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 320 220 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 480 220 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 480 240 0 0 {name=l30 lab=vss}
C {tdc_dly_fast.sym} 400 400 0 0 {name=xf2}
C {lab_pin.sym} 320 440 0 0 {name=l110 lab=clear}
C {lab_pin.sym} 480 400 0 0 {name=l111 lab=vrf}
C {lab_pin.sym} 320 360 0 0 {name=l31 lab=f_in2}
C {lab_pin.sym} 480 360 0 0 {name=l32 lab=f_out2}
C {lab_pin.sym} 320 400 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 320 420 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 480 420 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 480 440 0 0 {name=l36 lab=vss}

T {tap selects, identical for Start and Stop} 800 -120 0 0 0.2 0.2 {}
C {tdc_sel3.sym} 800 0 0 0 {name=xsel_start}
C {lab_pin.sym} 720 -60 0 0 {name=l37 lab=s_out0}
C {lab_pin.sym} 720 -40 0 0 {name=l38 lab=s_out1}
C {lab_pin.sym} 720 -20 0 0 {name=l39 lab=s_out2}
C {lab_pin.sym} 720 0 0 0 {name=l40 lab=en0}
C {lab_pin.sym} 720 20 0 0 {name=l41 lab=en1}
C {lab_pin.sym} 720 40 0 0 {name=l42 lab=en2}
C {lab_pin.sym} 880 -60 0 0 {name=l43 lab=start_tap}
C {lab_pin.sym} 880 40 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 880 60 0 0 {name=l45 lab=vss}
C {tdc_sel3.sym} 800 300 0 0 {name=xsel_stop}
C {lab_pin.sym} 720 240 0 0 {name=l46 lab=f_out0}
C {lab_pin.sym} 720 260 0 0 {name=l47 lab=f_out1}
C {lab_pin.sym} 720 280 0 0 {name=l48 lab=f_out2}
C {lab_pin.sym} 720 300 0 0 {name=l49 lab=en0}
C {lab_pin.sym} 720 320 0 0 {name=l50 lab=en1}
C {lab_pin.sym} 720 340 0 0 {name=l51 lab=en2}
C {lab_pin.sym} 880 240 0 0 {name=l52 lab=stop_tap}
C {lab_pin.sym} 880 340 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 880 360 0 0 {name=l54 lab=vss}

T {arbiter, clocked by the Stop tap} 1100 -20 0 0 0.2 0.2 {}
C {tdc_arb.sym} 1200 150 0 0 {name=xarb}
C {lab_pin.sym} 1080 110 0 0 {name=l55 lab=start_tap}
C {lab_pin.sym} 1080 150 0 0 {name=l56 lab=stop_tap}
C {lab_pin.sym} 1320 110 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1320 150 0 0 {name=l58 lab=done}
C {lab_pin.sym} 1200 50 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1200 250 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1080 190 0 0 {name=l61 lab=clr}
