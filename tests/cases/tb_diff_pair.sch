v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dp_pmos_small with its tail current, gate drive and loads} -340 -320 0 0 0.3 0.3 {}
C {dp_pmos_small.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -30 0 0 {name=p1 sig_type=std_logic lab=ina}
C {lab_pin.sym} -100 30 0 0 {name=p2 sig_type=std_logic lab=inb}
C {lab_pin.sym} 100 -30 0 1 {name=p3 sig_type=std_logic lab=outa}
C {lab_pin.sym} 100 30 0 1 {name=p4 sig_type=std_logic lab=outb}
C {lab_pin.sym} 0 -100 3 0 {name=p5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 100 1 0 {name=p6 sig_type=std_logic lab=vdd}
C {vsource.sym} 300 -200 0 0 {name=V1 value=3.3 savecurrent=false}
C {lab_pin.sym} 300 -230 3 0 {name=p7 sig_type=std_logic lab=vdd}
C {gnd.sym} 300 -170 0 0 {name=l1 lab=GND}
C {vsource.sym} -300 -200 0 0 {name=V2 value=1.5 savecurrent=false}
C {lab_pin.sym} -300 -230 3 0 {name=p8 sig_type=std_logic lab=ina}
C {gnd.sym} -300 -170 0 0 {name=l2 lab=GND}
C {vsource.sym} -180 -200 0 0 {name=V3 value=1.5 savecurrent=false}
C {lab_pin.sym} -180 -230 3 0 {name=p9 sig_type=std_logic lab=inb}
C {gnd.sym} -180 -170 0 0 {name=l3 lab=GND}
C {isource.sym} 0 -200 0 0 {name=I0 value=20u}
C {lab_pin.sym} 0 -230 3 0 {name=p10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -170 1 0 {name=p11 sig_type=std_logic lab=tail}
C {res.sym} 200 160 0 0 {name=R1 value=50k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 200 130 3 0 {name=p12 sig_type=std_logic lab=outa}
C {gnd.sym} 200 190 0 0 {name=l4 lab=GND}
C {res.sym} 300 160 0 0 {name=R2 value=50k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 300 130 3 0 {name=p13 sig_type=std_logic lab=outb}
C {gnd.sym} 300 190 0 0 {name=l5 lab=GND}
