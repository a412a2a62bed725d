v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA start-up, vdd and the bias reference ramp up together in 10 us} -720 -420 0 0 0.3 0.3 {}
C {lna.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -70 0 0 {name=p1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 -20 0 0 {name=p2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -100 20 0 0 {name=p3 sig_type=std_logic lab=vocm}
C {lab_pin.sym} -100 70 0 0 {name=p4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 100 -40 0 1 {name=p5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 40 0 1 {name=p6 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 -140 3 0 {name=p7 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 140 0 0 {name=l1 lab=GND}
C {capa.sym} 260 0 0 0 {name=Cload m=1 value=2p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 -30 3 0 {name=p8 sig_type=std_logic lab=outp}
C {lab_pin.sym} 260 30 1 0 {name=p9 sig_type=std_logic lab=outn}
C {vsource.sym} -600 -240 0 0 {name=Vsupply value="pwl(0 0 10u \{vdd\})" savecurrent=false}
C {lab_pin.sym} -600 -270 3 0 {name=p10 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 -210 0 0 {name=l2 lab=GND}
C {isource.sym} -480 -240 0 0 {name=Iref value="pwl(0 0 10u 20u)"}
C {lab_pin.sym} -480 -270 3 0 {name=p11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -210 1 0 {name=p12 sig_type=std_logic lab=ibias}
C {vsource.sym} -360 -240 0 0 {name=Vocm value="1.2" savecurrent=false}
C {lab_pin.sym} -360 -270 3 0 {name=p13 sig_type=std_logic lab=vocm}
C {gnd.sym} -360 -210 0 0 {name=l3 lab=GND}
C {vsource.sym} -600 240 0 0 {name=Vinp value="1.2" savecurrent=false}
C {lab_pin.sym} -600 210 3 0 {name=p14 sig_type=std_logic lab=inp}
C {gnd.sym} -600 270 0 0 {name=l4 lab=GND}
C {vsource.sym} -480 240 0 0 {name=Vinn value="1.2" savecurrent=false}
C {lab_pin.sym} -480 210 3 0 {name=p15 sig_type=std_logic lab=inn}
C {gnd.sym} -480 270 0 0 {name=l5 lab=GND}
C {devices/code_shown.sym} -720 -1000 0 0 {name=SETUP only_toplevel=true
value="
.include CACE\{DUT_path\}
.include CACE\{root\}/datasheets/corners/CACE\{corner\}.spice
.param vdd=corner_vdd
"}
C {devices/code_shown.sym} -720 400 0 0 {name=CONTROL only_toplevel=true
value="
.control
set num_threads=1
* Keep the 20 ns step. At 100 ns the extracted LNA ran three times faster at slow, but
* four of the seven corners stopped with a time step too small during the ramp.
* On the schematic the common mode is within 0.1 % of its value at 60 us by 3.5 us after
* the ramp at every corner, so the run stops at 20 us.
* KLU halves the run on the extracted LNA and moved no corner's figure by more than 0.01 %.
option klu
tran 20n 20u
let cm_error = (v(outp) + v(outn)) / 2 - v(vocm)
meas tran settled find cm_error at=20u
let cm_error_mv = 1000 * abs(settled)
echo $&cm_error_mv > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
