v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT operating point, iout into 0.9 V} -720 -420 0 0 0.3 0.3 {}
C {ptat.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 100 -30 0 1 {name=p1 sig_type=std_logic lab=iout}
C {lab_pin.sym} 100 30 0 1 {name=p2 sig_type=std_logic lab=vptat}
C {lab_pin.sym} 0 -100 3 0 {name=p3 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 100 0 0 {name=l1 lab=GND}
C {vsource.sym} -600 -240 0 0 {name=Vsupply value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -270 3 0 {name=p4 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 -210 0 0 {name=l2 lab=GND}
C {vsource.sym} -360 -240 0 0 {name=Vload value="0.9" savecurrent=false}
C {lab_pin.sym} -360 -270 3 0 {name=p5 sig_type=std_logic lab=iout}
C {gnd.sym} -360 -210 0 0 {name=l3 lab=GND}
C {devices/code_shown.sym} -720 400 0 0 {name=CONTROL only_toplevel=true
value="
.control
set num_threads=1
run
let last = length(v(vdd)) - 1
* iout flows into the load's positive terminal; the supply current holds it too
let iout_ua = 1e6 * i(vload)[last]
let supply_ua = -1e6 * i(vsupply)[last]
let vptat_v = v(vptat)[last]
print iout_ua supply_ua vptat_v
.endc
"}
C {devices/code_shown.sym} -720 760 0 0 {name=SWEEP only_toplevel=true
value="
* The operating point is the end of a sweep of the supply up from 0 V, each step starting
* from the last. A plain op from nothing often defeats gmin and source stepping on this
* self-biased loop, and ngspice's transient fallback can stop short of the operating point.
.dc vsupply 0 \{vdd\} 0.05
"}
