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
T {range set: strip branch Q 4 on a 50 fF strip at 30 GHz, least hybrid loss. Gate resistors of 2 kohm, one a pair, so the gate node is a virtual ground in the odd mode} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2_1
l=0.13u
w=23.2u
ng=4
as=6.15p
ad=4.41p
ps=36.92u
pd=24.72u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=s2_1}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=j2_13}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=g2_13}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M2_3
l=0.13u
w=23.2u
ng=4
as=6.15p
ad=4.41p
ps=36.92u
pd=24.72u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 -30 0 0 {name=l5 sig_type=std_logic lab=s2_3}
C {lab_pin.sym} 270 30 0 0 {name=l6 sig_type=std_logic lab=j2_13}
C {lab_pin.sym} 270 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 0 0 0 {name=l8 sig_type=std_logic lab=g2_13}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RG2_13
w=1u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=g2_13}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RB2_13
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 0 0 {name=l11 sig_type=std_logic lab=j2_13}
C {lab_pin.sym} 600 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2_2
l=0.13u
w=23.2u
ng=4
as=6.15p
ad=4.41p
ps=36.92u
pd=24.72u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 820 -30 0 0 {name=l15 sig_type=std_logic lab=s2_2}
C {lab_pin.sym} 820 30 0 0 {name=l16 sig_type=std_logic lab=j2_24}
C {lab_pin.sym} 820 0 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=g2_24}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 0 0 0 {name=M2_4
l=0.13u
w=23.2u
ng=4
as=6.15p
ad=4.41p
ps=36.92u
pd=24.72u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1070 -30 0 0 {name=l19 sig_type=std_logic lab=s2_4}
C {lab_pin.sym} 1070 30 0 0 {name=l20 sig_type=std_logic lab=j2_24}
C {lab_pin.sym} 1070 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1030 0 0 0 {name=l22 sig_type=std_logic lab=g2_24}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RG2_24
w=1u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -30 0 0 {name=l23 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1200 30 0 0 {name=l24 sig_type=std_logic lab=g2_24}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RB2_24
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -30 0 0 {name=l25 sig_type=std_logic lab=j2_24}
C {lab_pin.sym} 1400 30 0 0 {name=l26 sig_type=std_logic lab=vss}
T {fine set of weight 2: Q 3 on a 17 fF strip. Gate resistors of 2 kohm, one a pair, so the gate node is a virtual ground in the odd mode} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1_1
l=0.13u
w=5.8u
ng=2
as=1.97p
ad=1.1p
ps=12.96u
pd=6.56u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 270 0 0 {name=l31 sig_type=std_logic lab=s1_1}
C {lab_pin.sym} 20 330 0 0 {name=l32 sig_type=std_logic lab=j1_13}
C {lab_pin.sym} 20 300 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=g1_13}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=M1_3
l=0.13u
w=5.8u
ng=2
as=1.97p
ad=1.1p
ps=12.96u
pd=6.56u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 270 0 0 {name=l35 sig_type=std_logic lab=s1_3}
C {lab_pin.sym} 270 330 0 0 {name=l36 sig_type=std_logic lab=j1_13}
C {lab_pin.sym} 270 300 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 300 0 0 {name=l38 sig_type=std_logic lab=g1_13}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RG1_13
w=1u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 270 0 0 {name=l39 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 400 330 0 0 {name=l40 sig_type=std_logic lab=g1_13}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RB1_13
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 270 0 0 {name=l41 sig_type=std_logic lab=j1_13}
C {lab_pin.sym} 600 330 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M1_2
l=0.13u
w=5.8u
ng=2
as=1.97p
ad=1.1p
ps=12.96u
pd=6.56u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 820 270 0 0 {name=l45 sig_type=std_logic lab=s1_2}
C {lab_pin.sym} 820 330 0 0 {name=l46 sig_type=std_logic lab=j1_24}
C {lab_pin.sym} 820 300 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l48 sig_type=std_logic lab=g1_24}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 300 0 0 {name=M1_4
l=0.13u
w=5.8u
ng=2
as=1.97p
ad=1.1p
ps=12.96u
pd=6.56u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1070 270 0 0 {name=l49 sig_type=std_logic lab=s1_4}
C {lab_pin.sym} 1070 330 0 0 {name=l50 sig_type=std_logic lab=j1_24}
C {lab_pin.sym} 1070 300 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1030 300 0 0 {name=l52 sig_type=std_logic lab=g1_24}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RG1_24
w=1u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 270 0 0 {name=l53 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1200 330 0 0 {name=l54 sig_type=std_logic lab=g1_24}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=RB1_24
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 270 0 0 {name=l55 sig_type=std_logic lab=j1_24}
C {lab_pin.sym} 1400 330 0 0 {name=l56 sig_type=std_logic lab=vss}
T {fine set of weight 1: Q 3 on a 10 fF strip. Gate resistors of 2 kohm, one a pair, so the gate node is a virtual ground in the odd mode} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M0_1
l=0.13u
w=3.5u
ng=2
as=1.19p
ad=0.665p
ps=8.36u
pd=4.26u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 570 0 0 {name=l61 sig_type=std_logic lab=s0_1}
C {lab_pin.sym} 20 630 0 0 {name=l62 sig_type=std_logic lab=j0_13}
C {lab_pin.sym} 20 600 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l64 sig_type=std_logic lab=g0_13}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=M0_3
l=0.13u
w=3.5u
ng=2
as=1.19p
ad=0.665p
ps=8.36u
pd=4.26u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 570 0 0 {name=l65 sig_type=std_logic lab=s0_3}
C {lab_pin.sym} 270 630 0 0 {name=l66 sig_type=std_logic lab=j0_13}
C {lab_pin.sym} 270 600 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 600 0 0 {name=l68 sig_type=std_logic lab=g0_13}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RG0_13
w=1u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 570 0 0 {name=l69 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 400 630 0 0 {name=l70 sig_type=std_logic lab=g0_13}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RB0_13
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 570 0 0 {name=l71 sig_type=std_logic lab=j0_13}
C {lab_pin.sym} 600 630 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M0_2
l=0.13u
w=3.5u
ng=2
as=1.19p
ad=0.665p
ps=8.36u
pd=4.26u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 820 570 0 0 {name=l75 sig_type=std_logic lab=s0_2}
C {lab_pin.sym} 820 630 0 0 {name=l76 sig_type=std_logic lab=j0_24}
C {lab_pin.sym} 820 600 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l78 sig_type=std_logic lab=g0_24}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 600 0 0 {name=M0_4
l=0.13u
w=3.5u
ng=2
as=1.19p
ad=0.665p
ps=8.36u
pd=4.26u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1070 570 0 0 {name=l79 sig_type=std_logic lab=s0_4}
C {lab_pin.sym} 1070 630 0 0 {name=l80 sig_type=std_logic lab=j0_24}
C {lab_pin.sym} 1070 600 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1030 600 0 0 {name=l82 sig_type=std_logic lab=g0_24}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RG0_24
w=1u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 570 0 0 {name=l83 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 1200 630 0 0 {name=l84 sig_type=std_logic lab=g0_24}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=RB0_24
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 570 0 0 {name=l85 sig_type=std_logic lab=j0_24}
C {lab_pin.sym} 1400 630 0 0 {name=l86 sig_type=std_logic lab=vss}
