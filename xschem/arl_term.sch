v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1
w=2e-6
l=2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=p}
C {iopin.sym} 0 100 0 0 {name=p2 lab=vss}
C {lab_pin.sym} 100 -30 0 0 {name=l1 sig_type=std_logic lab=p}
C {lab_pin.sym} 100 30 0 0 {name=l2 sig_type=std_logic lab=vss}
