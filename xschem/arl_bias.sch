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
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=base}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=emit}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=R1
w=1e-6
l=1.25e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=emit}
C {lab_pin.sym} 20 230 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 120 200 0 0 {name=R2
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 120 170 0 0 {name=l7 sig_type=std_logic lab=base}
C {lab_pin.sym} 120 230 0 0 {name=l8 sig_type=std_logic lab=iref}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=M1
l=2u
w=2u
ng=1
as=0.58p
ad=0.58p
ps=4.58u
pd=4.58u
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 30 0 0 {name=l10 sig_type=std_logic lab=gate}
C {lab_pin.sym} 270 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 0 0 0 {name=l12 sig_type=std_logic lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=M3
l=8u
w=0.3u
ng=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 170 0 0 {name=l13 sig_type=std_logic lab=gate}
C {lab_pin.sym} 270 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 200 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 200 0 0 {name=l16 sig_type=std_logic lab=gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2
l=0.13u
w=40u
ng=8
as=9.1p
ad=7.6p
ps=51.4u
pd=40u
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 420 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l18 sig_type=std_logic lab=base}
C {lab_pin.sym} 420 0 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l20 sig_type=std_logic lab=gate}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C1
model=cap_cmim
w=54.14e-6
l=37.4e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 170 0 0 {name=l21 sig_type=std_logic lab=gate}
C {lab_pin.sym} 400 230 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R4
w=1e-6
l=1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -30 0 0 {name=l23 sig_type=std_logic lab=base}
C {lab_pin.sym} 500 30 0 0 {name=l24 sig_type=std_logic lab=bias_a}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R5
w=1e-6
l=1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 0 0 {name=l25 sig_type=std_logic lab=base}
C {lab_pin.sym} 600 30 0 0 {name=l26 sig_type=std_logic lab=bias_b}
T {Q1's collector is the iref pin and its base sits on the base line. M1 senses the collector against vdd, M3 turns that into M2's gate, and M2 feeds the base line from vdd, saturated at every corner.} 0 -240 0 0 0.3 0.3 {}
T {The cells' base current comes from M2, not from iref. The pin sits about 0.44 V (slow) to 0.52 V (fast) under vdd.} 0 -200 0 0 0.3 0.3 {}
T {R1, rppd 1 um by 1.25 um (390 ohm): about 120 mV at Q1's 0.315 mA, which sets the cells at about 9 mA over their 56 mV emitter drop} 0 400 0 0 0.3 0.3 {}
T {R2, rppd 0.5 um by 40 um (21 kohm): lowers the collector node to about 8 kohm, so the loop has one dominant pole; its 15 uA from the base line adds to Q1's current and is part of R1's sizing} 0 440 0 0 0.3 0.3 {}
T {M1, 2 um by 2 um: sub-uA sense device, its gate 0.36 V or more under vdd at every corner} 0 480 0 0 0.3 0.3 {}
T {M3, 0.3 um by 8 um: weak diode load, wide enough that M2's gate slews with the cells' base current under drive} 0 520 0 0 0.3 0.3 {}
T {M2, 40 um by 0.13 um in 8 fingers: saturated with 0.11 V or more across it at every corner, 31 dB of loop gain or more} 0 560 0 0 0.3 0.3 {}
T {C1, 54.14 um by 37.4 um MIM (3.0 pF, a 45 um square's within 0.01 %) from M2's gate to vdd: dominant pole, and M2 starts off while vdd ramps} 0 600 0 0 0.3 0.3 {}
T {R4, R5, rppd 1 um square (330 ohm): keep the cells' bias lines apart at RF; at the 1 dB point the cell currents fall by 1.5 % at most, so their drop needs no cut} 0 640 0 0 0.3 0.3 {}
