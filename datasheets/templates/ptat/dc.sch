v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT operating point, iout into 0.9 V at 27 C and the supply current at 3.6 V} -720 -420 0 0 0.3 0.3 {}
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
C {devices/code_shown.sym} -720 -1000 0 0 {name=SETUP only_toplevel=true
value="
.include CACE\{DUT_path\}
* The condition mismatch is empty at each corner and _mismatch for a run over samples,
* which picks the corner file's mismatch twin, seeded by the sample's number.
.include CACE\{root\}/datasheets/corners/ptat/CACE\{corner\}CACE\{mismatch\}.spice
.option seed=CACE\{iterations\}
.param vdd=corner_vdd
* the options that the sign-off gives every run of this block
.options rshunt=1e12 itl1=500 itl2=500
"}
C {devices/code_shown.sym} -720 400 0 0 {name=CONTROL only_toplevel=true
value="
.control
set num_threads=1
* iout at 27 C and the corner's supply, as the clamps let go; the last point is the free
* circuit, and the outer sweep holds the temperature
dc vrelease -3 -15 -0.5 temp 27 27 1
let iout_ua = 1e6 * i(vload)[length(i(vload)) - 1]
* the supply current at 3.6 V and the corner's temperature, iout included
alter vsupply dc = 3.6
dc vrelease -3 -15 -0.5
let supply_ua = -1e6 * i(vsupply)[length(i(vsupply)) - 1]
let iout_ua = dc1.iout_ua
echo $&iout_ua $&supply_ua > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
C {CACE\{root\}/benches/ptat/ptat_clamps.sym} -720 760 0 0 {name=clamps dut=xdut vdd=vdd vptat=vptat}
