v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=s2_1}
C {iopin.sym} -400 -1160 0 0 {name=p2 lab=s2_2}
C {iopin.sym} -400 -1120 0 0 {name=p3 lab=s2_3}
C {iopin.sym} -400 -1080 0 0 {name=p4 lab=s2_4}
C {iopin.sym} -400 -1040 0 0 {name=p5 lab=s1_1}
C {iopin.sym} -400 -1000 0 0 {name=p6 lab=s1_2}
C {iopin.sym} -400 -960 0 0 {name=p7 lab=s1_3}
C {iopin.sym} -400 -920 0 0 {name=p8 lab=s1_4}
C {iopin.sym} -400 -880 0 0 {name=p9 lab=s0_1}
C {iopin.sym} -400 -840 0 0 {name=p10 lab=s0_2}
C {iopin.sym} -400 -800 0 0 {name=p11 lab=s0_3}
C {iopin.sym} -400 -760 0 0 {name=p12 lab=s0_4}
C {iopin.sym} -400 -720 0 0 {name=p13 lab=gate2}
C {iopin.sym} -400 -680 0 0 {name=p14 lab=gate1}
C {iopin.sym} -400 -640 0 0 {name=p15 lab=gate0}
C {iopin.sym} -400 -600 0 0 {name=p16 lab=vss}
T {bit 2: range set, Q 15 on a 133 fF strip at 30 GHz} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2_1
l=0.13u
w=250u
ng=50
as=49p
ad=47.5p
ps=279.6u
pd=269u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=s2_1}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=j2_13}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=g2_1}
C {sg13g2_pr/rppd.sym} -100 0 0 0 {name=RG2_1
w=1u
l=1.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -100 -30 0 0 {name=l5 sig_type=std_logic lab=gate2}
C {lab_pin.sym} -100 30 0 0 {name=l6 sig_type=std_logic lab=g2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M2_3
l=0.13u
w=250u
ng=50
as=49p
ad=47.5p
ps=279.6u
pd=269u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 -30 0 0 {name=l7 sig_type=std_logic lab=s2_3}
C {lab_pin.sym} 270 30 0 0 {name=l8 sig_type=std_logic lab=j2_13}
C {lab_pin.sym} 270 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 0 0 0 {name=l10 sig_type=std_logic lab=g2_3}
C {sg13g2_pr/rppd.sym} 150 0 0 0 {name=RG2_3
w=1u
l=1.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 150 -30 0 0 {name=l11 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 150 30 0 0 {name=l12 sig_type=std_logic lab=g2_3}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RB2_13
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -30 0 0 {name=l13 sig_type=std_logic lab=j2_13}
C {lab_pin.sym} 500 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 0 0 0 {name=CW2_13
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} 580 -30 0 0 {name=l15 sig_type=std_logic lab=j2_13}
C {lab_pin.sym} 580 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2_2
l=0.13u
w=250u
ng=50
as=49p
ad=47.5p
ps=279.6u
pd=269u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 720 -30 0 0 {name=l17 sig_type=std_logic lab=s2_2}
C {lab_pin.sym} 720 30 0 0 {name=l18 sig_type=std_logic lab=j2_24}
C {lab_pin.sym} 720 0 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l20 sig_type=std_logic lab=g2_2}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RG2_2
w=1u
l=1.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 0 0 {name=l21 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 600 30 0 0 {name=l22 sig_type=std_logic lab=g2_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 0 0 0 {name=M2_4
l=0.13u
w=250u
ng=50
as=49p
ad=47.5p
ps=279.6u
pd=269u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 970 -30 0 0 {name=l23 sig_type=std_logic lab=s2_4}
C {lab_pin.sym} 970 30 0 0 {name=l24 sig_type=std_logic lab=j2_24}
C {lab_pin.sym} 970 0 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 930 0 0 0 {name=l26 sig_type=std_logic lab=g2_4}
C {sg13g2_pr/rppd.sym} 850 0 0 0 {name=RG2_4
w=1u
l=1.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 850 -30 0 0 {name=l27 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 850 30 0 0 {name=l28 sig_type=std_logic lab=g2_4}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RB2_24
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -30 0 0 {name=l29 sig_type=std_logic lab=j2_24}
C {lab_pin.sym} 1200 30 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 0 0 0 {name=CW2_24
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 0 {name=l31 sig_type=std_logic lab=j2_24}
C {lab_pin.sym} 1280 30 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CG2
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1400 -30 0 0 {name=l33 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1400 30 0 0 {name=l34 sig_type=std_logic lab=vss}
T {bit 1: fine set of weight 2, Q 8 on a 33 fF strip} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1_1
l=0.13u
w=33u
ng=8
as=7.51p
ad=6.27p
ps=44.89u
pd=36.04u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 270 0 0 {name=l35 sig_type=std_logic lab=s1_1}
C {lab_pin.sym} 20 330 0 0 {name=l36 sig_type=std_logic lab=j1_13}
C {lab_pin.sym} 20 300 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l38 sig_type=std_logic lab=g1_1}
C {sg13g2_pr/rppd.sym} -100 300 0 0 {name=RG1_1
w=1u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -100 270 0 0 {name=l39 sig_type=std_logic lab=gate1}
C {lab_pin.sym} -100 330 0 0 {name=l40 sig_type=std_logic lab=g1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=M1_3
l=0.13u
w=33u
ng=8
as=7.51p
ad=6.27p
ps=44.89u
pd=36.04u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 270 0 0 {name=l41 sig_type=std_logic lab=s1_3}
C {lab_pin.sym} 270 330 0 0 {name=l42 sig_type=std_logic lab=j1_13}
C {lab_pin.sym} 270 300 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 300 0 0 {name=l44 sig_type=std_logic lab=g1_3}
C {sg13g2_pr/rppd.sym} 150 300 0 0 {name=RG1_3
w=1u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 150 270 0 0 {name=l45 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 150 330 0 0 {name=l46 sig_type=std_logic lab=g1_3}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=RB1_13
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 270 0 0 {name=l47 sig_type=std_logic lab=j1_13}
C {lab_pin.sym} 500 330 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 300 0 0 {name=CW1_13
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} 580 270 0 0 {name=l49 sig_type=std_logic lab=j1_13}
C {lab_pin.sym} 580 330 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M1_2
l=0.13u
w=33u
ng=8
as=7.51p
ad=6.27p
ps=44.89u
pd=36.04u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 720 270 0 0 {name=l51 sig_type=std_logic lab=s1_2}
C {lab_pin.sym} 720 330 0 0 {name=l52 sig_type=std_logic lab=j1_24}
C {lab_pin.sym} 720 300 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 300 0 0 {name=l54 sig_type=std_logic lab=g1_2}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RG1_2
w=1u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 270 0 0 {name=l55 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 600 330 0 0 {name=l56 sig_type=std_logic lab=g1_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 300 0 0 {name=M1_4
l=0.13u
w=33u
ng=8
as=7.51p
ad=6.27p
ps=44.89u
pd=36.04u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 970 270 0 0 {name=l57 sig_type=std_logic lab=s1_4}
C {lab_pin.sym} 970 330 0 0 {name=l58 sig_type=std_logic lab=j1_24}
C {lab_pin.sym} 970 300 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 930 300 0 0 {name=l60 sig_type=std_logic lab=g1_4}
C {sg13g2_pr/rppd.sym} 850 300 0 0 {name=RG1_4
w=1u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 850 270 0 0 {name=l61 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 850 330 0 0 {name=l62 sig_type=std_logic lab=g1_4}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RB1_24
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 270 0 0 {name=l63 sig_type=std_logic lab=j1_24}
C {lab_pin.sym} 1200 330 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 300 0 0 {name=CW1_24
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} 1280 270 0 0 {name=l65 sig_type=std_logic lab=j1_24}
C {lab_pin.sym} 1280 330 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 300 0 0 {name=CG1
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1400 270 0 0 {name=l67 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1400 330 0 0 {name=l68 sig_type=std_logic lab=vss}
T {bit 0: fine set of weight 1, Q 8 on a 19 fF strip} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M0_1
l=0.13u
w=19u
ng=4
as=5.04p
ad=3.61p
ps=30.62u
pd=20.52u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 570 0 0 {name=l69 sig_type=std_logic lab=s0_1}
C {lab_pin.sym} 20 630 0 0 {name=l70 sig_type=std_logic lab=j0_13}
C {lab_pin.sym} 20 600 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l72 sig_type=std_logic lab=g0_1}
C {sg13g2_pr/rppd.sym} -100 600 0 0 {name=RG0_1
w=1u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -100 570 0 0 {name=l73 sig_type=std_logic lab=gate0}
C {lab_pin.sym} -100 630 0 0 {name=l74 sig_type=std_logic lab=g0_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=M0_3
l=0.13u
w=19u
ng=4
as=5.04p
ad=3.61p
ps=30.62u
pd=20.52u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 570 0 0 {name=l75 sig_type=std_logic lab=s0_3}
C {lab_pin.sym} 270 630 0 0 {name=l76 sig_type=std_logic lab=j0_13}
C {lab_pin.sym} 270 600 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 600 0 0 {name=l78 sig_type=std_logic lab=g0_3}
C {sg13g2_pr/rppd.sym} 150 600 0 0 {name=RG0_3
w=1u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 150 570 0 0 {name=l79 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 150 630 0 0 {name=l80 sig_type=std_logic lab=g0_3}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=RB0_13
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 570 0 0 {name=l81 sig_type=std_logic lab=j0_13}
C {lab_pin.sym} 500 630 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 600 0 0 {name=CW0_13
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} 580 570 0 0 {name=l83 sig_type=std_logic lab=j0_13}
C {lab_pin.sym} 580 630 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=M0_2
l=0.13u
w=19u
ng=4
as=5.04p
ad=3.61p
ps=30.62u
pd=20.52u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 720 570 0 0 {name=l85 sig_type=std_logic lab=s0_2}
C {lab_pin.sym} 720 630 0 0 {name=l86 sig_type=std_logic lab=j0_24}
C {lab_pin.sym} 720 600 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 600 0 0 {name=l88 sig_type=std_logic lab=g0_2}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RG0_2
w=1u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 570 0 0 {name=l89 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 600 630 0 0 {name=l90 sig_type=std_logic lab=g0_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 600 0 0 {name=M0_4
l=0.13u
w=19u
ng=4
as=5.04p
ad=3.61p
ps=30.62u
pd=20.52u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 970 570 0 0 {name=l91 sig_type=std_logic lab=s0_4}
C {lab_pin.sym} 970 630 0 0 {name=l92 sig_type=std_logic lab=j0_24}
C {lab_pin.sym} 970 600 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 930 600 0 0 {name=l94 sig_type=std_logic lab=g0_4}
C {sg13g2_pr/rppd.sym} 850 600 0 0 {name=RG0_4
w=1u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 850 570 0 0 {name=l95 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 850 630 0 0 {name=l96 sig_type=std_logic lab=g0_4}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RB0_24
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 570 0 0 {name=l97 sig_type=std_logic lab=j0_24}
C {lab_pin.sym} 1200 630 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 600 0 0 {name=CW0_24
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} 1280 570 0 0 {name=l99 sig_type=std_logic lab=j0_24}
C {lab_pin.sym} 1280 630 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 600 0 0 {name=CG0
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1400 570 0 0 {name=l101 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 1400 630 0 0 {name=l102 sig_type=std_logic lab=vss}
