v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1
w=10e-6
l=1.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {50 ohm at typical: 10 um wide, so the heads' share is small and the width holds the RF current} 140 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 200 0 0 0 {name=CW
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=p}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=p}
C {iopin.sym} 0 100 0 0 {name=p2 lab=vss}
C {lab_pin.sym} 100 -30 0 0 {name=l1 sig_type=std_logic lab=p}
C {lab_pin.sym} 100 30 0 0 {name=l2 sig_type=std_logic lab=vss}
