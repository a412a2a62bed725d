v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mir_pmos_tail: 60 uA into the low-voltage cascode reference, output held at vdd - headroom} -420 -360 0 0 0.3 0.3 {}
C {mir_pmos_tail.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -30 0 0 {name=p1 sig_type=std_logic lab=dr}
C {lab_pin.sym} -100 30 0 0 {name=p2 sig_type=std_logic lab=gc}
C {lab_pin.sym} 100 -30 0 1 {name=p3 sig_type=std_logic lab=dr}
C {lab_pin.sym} 100 30 0 1 {name=p4 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 -100 3 0 {name=p5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 100 1 0 {name=p6 sig_type=std_logic lab=vdd}
C {vsource.sym} -300 -200 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 -230 3 0 {name=p7 sig_type=std_logic lab=vdd}
C {gnd.sym} -300 -170 0 0 {name=l1 lab=GND}
C {vsource.sym} 300 -200 0 0 {name=Vout value=\{vdd-headroom\} savecurrent=false}
C {lab_pin.sym} 300 -230 3 0 {name=p8 sig_type=std_logic lab=out}
C {gnd.sym} 300 -170 0 0 {name=l2 lab=GND}
C {isource.sym} -180 -200 0 0 {name=Iref value=60u}
C {lab_pin.sym} -180 -230 3 0 {name=p9 sig_type=std_logic lab=dr}
C {gnd.sym} -180 -170 0 0 {name=l3 lab=GND}
C {isource.sym} 180 200 0 0 {name=Ibias value=60u}
C {lab_pin.sym} 180 170 3 0 {name=p10 sig_type=std_logic lab=gc}
C {gnd.sym} 180 230 0 0 {name=l4 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=Mbias
l=1u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 200 0 0 {name=p11 sig_type=std_logic lab=gc}
C {lab_pin.sym} 320 230 0 1 {name=p12 sig_type=std_logic lab=gc}
C {lab_pin.sym} 320 170 0 1 {name=p13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 200 0 1 {name=p14 sig_type=std_logic lab=vdd}
C {devices/code_shown.sym} -420 160 0 0 {name=CONTROL only_toplevel=true
value="
* cascode gate from a diode of a quarter of the unit width at the reference current
* 20 output units at 60 uA each
.param headroom=1
.control
op
let ratio_error_pct = 100 * (i(vout) / (20 * 60u) - 1)
print ratio_error_pct
.endc
"}
