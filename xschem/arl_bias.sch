v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 40 0 0 {name=p1 lab=iref}
C {iopin.sym} -200 80 0 0 {name=p2 lab=bias_a}
C {iopin.sym} -200 120 0 0 {name=p3 lab=bias_b}
C {iopin.sym} -200 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=emit}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=R1
w=1e-6
l=3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=emit}
C {lab_pin.sym} 20 230 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 -30 0 0 {name=l7 sig_type=std_logic lab=iref}
C {lab_pin.sym} 400 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R4
w=1e-6
l=1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 500 30 0 0 {name=l10 sig_type=std_logic lab=bias_a}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R5
w=1e-6
l=1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 0 0 {name=l11 sig_type=std_logic lab=iref}
C {lab_pin.sym} 600 30 0 0 {name=l12 sig_type=std_logic lab=bias_b}
T {The cells' base current (about 50 uA) is taken from iref, so R1 is sized with it: Q1 carries about 0.25 mA and R1 drops about 210 mV.} 0 -200 0 0 0.3 0.3 {}
T {A beta helper would need a second VBE above 1.14 V.} 0 -160 0 0 0.3 0.3 {}
T {R1, rppd 1 um by 3 um (845 ohm): about 210 mV at 0.25 mA} 0 400 0 0 0.3 0.3 {}
T {C1, 30 um square MIM (1.36 pF): holds the reference node at RF} 0 440 0 0 0.3 0.3 {}
T {R4, R5, rppd 1 um square (330 ohm): keep the cells' bias lines apart at RF} 0 480 0 0 0.3 0.3 {}
