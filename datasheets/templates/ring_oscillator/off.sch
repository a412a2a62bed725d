v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring-oscillator probe stopped at 3.6 V: en low, probe into 50 fF} -720 -420 0 0 0.3 0.3 {}
C {ring_oscillator.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 0 0 0 {name=p1 sig_type=std_logic lab=en}
C {lab_pin.sym} 100 0 0 1 {name=p2 sig_type=std_logic lab=probe}
C {lab_pin.sym} 0 -80 3 0 {name=p3 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 80 0 0 {name=l1 lab=GND}
C {vsource.sym} -600 -240 0 0 {name=Vsupply value="pwl(0 0 5n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -600 -270 3 0 {name=p4 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 -210 0 0 {name=l2 lab=GND}
C {vsource.sym} -360 -240 0 0 {name=Ven value=0 savecurrent=false}
C {lab_pin.sym} -360 -270 3 0 {name=p5 sig_type=std_logic lab=en}
C {gnd.sym} -360 -210 0 0 {name=l3 lab=GND}
C {capa.sym} 240 60 0 0 {name=Cload value=50f}
C {lab_pin.sym} 240 30 3 0 {name=p6 sig_type=std_logic lab=probe}
C {gnd.sym} 240 90 0 0 {name=l4 lab=GND}
C {devices/code_shown.sym} -720 -1000 0 0 {name=SETUP only_toplevel=true
value="
.include CACE\{DUT_path\}
.include CACE\{root\}/datasheets/corners/ring_oscillator/CACE\{corner\}.spice
* the row is judged at 3.6 V
.param vdd=3.6
"}
C {devices/code_shown.sym} -720 400 0 0 {name=CONTROL only_toplevel=true
value="
.control
set num_threads=1
* The supply ramps with en low and the ring settles into its rest state. An operating point
* at the full supply failed at three corners on the schematic, so the current is read at the
* end of a transient instead. Gear integration lets the capacitors' currents die out, where
* the trapezoidal rule left a few pA of ringing of either sign.
option method=gear
tran 1n 100n
let supply_na = -1e9 * i(vsupply)[length(time) - 1]
echo $&supply_na > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
