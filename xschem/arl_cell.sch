v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 40 0 0 {name=p1 lab=in}
C {iopin.sym} -200 80 0 0 {name=p2 lab=out}
C {iopin.sym} -200 120 0 0 {name=p3 lab=bias}
C {iopin.sym} -200 160 0 0 {name=p4 lab=ret}
C {iopin.sym} -200 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=30e-6
l=20.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=base}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1
w=0.983e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -30 0 0 {name=l3 sig_type=std_logic lab=bias}
C {lab_pin.sym} 100 30 0 0 {name=l4 sig_type=std_logic lab=base}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=bias}
C {lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2
w=1e-6
l=3.45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -30 0 0 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 30 0 0 {name=l8 sig_type=std_logic lab=fb}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=fb}
C {lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=base}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=R11
w=2.65e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 270 0 0 {name=l15 sig_type=std_logic lab=base}
C {lab_pin.sym} 200 330 0 0 {name=l16 sig_type=std_logic lab=b1}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 370 0 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 400 0 0 {name=l18 sig_type=std_logic lab=b1}
C {lab_pin.sym} 220 430 0 0 {name=l19 sig_type=std_logic lab=e1}
C {lab_pin.sym} 220 400 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=R21
w=4e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 570 0 0 {name=l21 sig_type=std_logic lab=e1}
C {lab_pin.sym} 200 630 0 0 {name=l22 sig_type=std_logic lab=ret}
C {sg13g2_pr/cap_cmim.sym} 260 600 0 0 {name=C11
model=cap_cmim
w=18.75e-6
l=48e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 260 570 0 0 {name=l23 sig_type=std_logic lab=e1}
C {lab_pin.sym} 260 630 0 0 {name=l24 sig_type=std_logic lab=ret}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R12
w=2.65e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 270 0 0 {name=l27 sig_type=std_logic lab=base}
C {lab_pin.sym} 400 330 0 0 {name=l28 sig_type=std_logic lab=b2}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 370 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 400 0 0 {name=l30 sig_type=std_logic lab=b2}
C {lab_pin.sym} 420 430 0 0 {name=l31 sig_type=std_logic lab=e2}
C {lab_pin.sym} 420 400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R22
w=4e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 570 0 0 {name=l33 sig_type=std_logic lab=e2}
C {lab_pin.sym} 400 630 0 0 {name=l34 sig_type=std_logic lab=ret}
C {sg13g2_pr/cap_cmim.sym} 460 600 0 0 {name=C12
model=cap_cmim
w=18.75e-6
l=48e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 460 570 0 0 {name=l35 sig_type=std_logic lab=e2}
C {lab_pin.sym} 460 630 0 0 {name=l36 sig_type=std_logic lab=ret}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R13
w=2.65e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 270 0 0 {name=l39 sig_type=std_logic lab=base}
C {lab_pin.sym} 600 330 0 0 {name=l40 sig_type=std_logic lab=b3}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 370 0 0 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 400 0 0 {name=l42 sig_type=std_logic lab=b3}
C {lab_pin.sym} 620 430 0 0 {name=l43 sig_type=std_logic lab=e3}
C {lab_pin.sym} 620 400 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R23
w=4e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 570 0 0 {name=l45 sig_type=std_logic lab=e3}
C {lab_pin.sym} 600 630 0 0 {name=l46 sig_type=std_logic lab=ret}
C {sg13g2_pr/cap_cmim.sym} 660 600 0 0 {name=C13
model=cap_cmim
w=18.75e-6
l=48e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 660 570 0 0 {name=l47 sig_type=std_logic lab=e3}
C {lab_pin.sym} 660 630 0 0 {name=l48 sig_type=std_logic lab=ret}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R14
w=2.65e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 270 0 0 {name=l51 sig_type=std_logic lab=base}
C {lab_pin.sym} 800 330 0 0 {name=l52 sig_type=std_logic lab=b4}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 370 0 0 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 400 0 0 {name=l54 sig_type=std_logic lab=b4}
C {lab_pin.sym} 820 430 0 0 {name=l55 sig_type=std_logic lab=e4}
C {lab_pin.sym} 820 400 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R24
w=4e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 570 0 0 {name=l57 sig_type=std_logic lab=e4}
C {lab_pin.sym} 800 630 0 0 {name=l58 sig_type=std_logic lab=ret}
C {sg13g2_pr/cap_cmim.sym} 860 600 0 0 {name=C14
model=cap_cmim
w=18.75e-6
l=48e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 860 570 0 0 {name=l59 sig_type=std_logic lab=e4}
C {lab_pin.sym} 860 630 0 0 {name=l60 sig_type=std_logic lab=ret}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R15
w=2.65e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 270 0 0 {name=l63 sig_type=std_logic lab=base}
C {lab_pin.sym} 1000 330 0 0 {name=l64 sig_type=std_logic lab=b5}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 370 0 0 {name=l65 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 400 0 0 {name=l66 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1020 430 0 0 {name=l67 sig_type=std_logic lab=e5}
C {lab_pin.sym} 1020 400 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=R25
w=4e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 570 0 0 {name=l69 sig_type=std_logic lab=e5}
C {lab_pin.sym} 1000 630 0 0 {name=l70 sig_type=std_logic lab=ret}
C {sg13g2_pr/cap_cmim.sym} 1060 600 0 0 {name=C15
model=cap_cmim
w=18.75e-6
l=48e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1060 570 0 0 {name=l71 sig_type=std_logic lab=e5}
C {lab_pin.sym} 1060 630 0 0 {name=l72 sig_type=std_logic lab=ret}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R16
w=2.65e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 270 0 0 {name=l75 sig_type=std_logic lab=base}
C {lab_pin.sym} 1200 330 0 0 {name=l76 sig_type=std_logic lab=b6}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 370 0 0 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 400 0 0 {name=l78 sig_type=std_logic lab=b6}
C {lab_pin.sym} 1220 430 0 0 {name=l79 sig_type=std_logic lab=e6}
C {lab_pin.sym} 1220 400 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R26
w=4e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 570 0 0 {name=l81 sig_type=std_logic lab=e6}
C {lab_pin.sym} 1200 630 0 0 {name=l82 sig_type=std_logic lab=ret}
C {sg13g2_pr/cap_cmim.sym} 1260 600 0 0 {name=C16
model=cap_cmim
w=18.75e-6
l=48e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1260 570 0 0 {name=l83 sig_type=std_logic lab=e6}
C {lab_pin.sym} 1260 630 0 0 {name=l84 sig_type=std_logic lab=ret}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=R17
w=2.65e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 270 0 0 {name=l87 sig_type=std_logic lab=base}
C {lab_pin.sym} 1400 330 0 0 {name=l88 sig_type=std_logic lab=b7}
C {sg13g2_pr/npn13G2.sym} 1400 400 0 0 {name=Q7
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 370 0 0 {name=l89 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 400 0 0 {name=l90 sig_type=std_logic lab=b7}
C {lab_pin.sym} 1420 430 0 0 {name=l91 sig_type=std_logic lab=e7}
C {lab_pin.sym} 1420 400 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=R27
w=4e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 570 0 0 {name=l93 sig_type=std_logic lab=e7}
C {lab_pin.sym} 1400 630 0 0 {name=l94 sig_type=std_logic lab=ret}
C {sg13g2_pr/cap_cmim.sym} 1460 600 0 0 {name=C17
model=cap_cmim
w=18.75e-6
l=48e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1460 570 0 0 {name=l95 sig_type=std_logic lab=e7}
C {lab_pin.sym} 1460 630 0 0 {name=l96 sig_type=std_logic lab=ret}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=R18
w=2.65e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 270 0 0 {name=l99 sig_type=std_logic lab=base}
C {lab_pin.sym} 1600 330 0 0 {name=l100 sig_type=std_logic lab=b8}
C {sg13g2_pr/npn13G2.sym} 1600 400 0 0 {name=Q8
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1620 370 0 0 {name=l101 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 400 0 0 {name=l102 sig_type=std_logic lab=b8}
C {lab_pin.sym} 1620 430 0 0 {name=l103 sig_type=std_logic lab=e8}
C {lab_pin.sym} 1620 400 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R28
w=4e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 570 0 0 {name=l105 sig_type=std_logic lab=e8}
C {lab_pin.sym} 1600 630 0 0 {name=l106 sig_type=std_logic lab=ret}
C {sg13g2_pr/cap_cmim.sym} 1660 600 0 0 {name=C18
model=cap_cmim
w=18.75e-6
l=48e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1660 570 0 0 {name=l107 sig_type=std_logic lab=e8}
C {lab_pin.sym} 1660 630 0 0 {name=l108 sig_type=std_logic lab=ret}
T {Each device has its own emitter resistor, so every HBT is ballasted on its own and draws its own area.} 0 -200 0 0 0.3 0.3 {}
T {R1 is the low-band base load (about 200 ohm to the decoupled bias pin). R11-R18 and R2/C3 hold K above 1 at 15 to 25 GHz.} 0 -160 0 0 0.3 0.3 {}
T {C1, 30 um by 20.8 um MIM (0.94 pF, as a 25 um square): DC block, 6 ohm at 27 GHz; kept low under the collector tree} 0 400 0 0 0.3 0.3 {}
T {R21-R28, rppd 4 um by 0.5 um (50 ohm): 56 mV at 1.125 mA, low enough that the base line stays 0.1 V under vdd at slow_cold; the mismatch rows have room for the smaller drop} 0 440 0 0 0.3 0.3 {}
T {C11-C18, 18.75 um by 48 um MIM (1.36 pF each, as a 30 um square): emitter bypass, 4 ohm at 30 GHz; the narrow plate sets the 21 um pitch of a cell's fingers} 0 480 0 0 0.3 0.3 {}
T {C2, 40 um square MIM (2.4 pF): decouples the bias pin} 0 520 0 0 0.3 0.3 {}
T {R1, rppd 0.983 um by 0.5 um (202 ohm): base feed from the bias pin, the resistive base load of at most 200 ohm from 1 to 15 GHz} 0 560 0 0 0.3 0.3 {}
T {R11-R18, rppd 2.65 um by 0.5 um (75 ohm each): series base resistor of each device, damps the bypassed emitter's negative input resistance at 15 to 25 GHz} 0 600 0 0 0.3 0.3 {}
T {R2, rppd 1 um by 3.45 um (956 ohm), with C3: shunt feedback, trims gain and K below the band and lets the band through} 0 640 0 0 0.3 0.3 {}
T {C3, 10 um square MIM (152 fF): DC block of the feedback, 37 ohm at 28.5 GHz, small beside R2} 0 680 0 0 0.3 0.3 {}
