v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vptat and iout into 0.9 V from -20 to 85 C in 5 C steps} -720 -420 0 0 0.3 0.3 {}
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
.include CACE\{root\}/datasheets/corners/ptat/CACE\{corner\}.spice
.param vdd=corner_vdd
* the options that the sign-off gives every run of this block
.options rshunt=1e12 itl1=500 itl2=500
"}
C {devices/code_shown.sym} -720 400 0 0 {name=CONTROL only_toplevel=true
value="
.control
set num_threads=1
* At each temperature the clamps let go in 25 steps, as in the tempco bench, and the last
* step is the free circuit. One line a temperature: temperature, vptat and iout.
dc vrelease -3 -15 -0.5 temp -20 85 5
let steps = 25
let count = length(v(vptat)) / steps
let index = 0
while index < count
  let last = steps * index + steps - 1
  let temperature = -20 + 5 * index
  let vptat_v = v(vptat)[last]
  let iout_ua = 1e6 * i(vload)[last]
  echo $&temperature $&vptat_v $&iout_ua >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  let index = index + 1
end
.endc
"}
C {CACE\{root\}/benches/ptat/ptat_clamps.sym} -720 760 0 0 {name=clamps dut=xdut vdd=vdd vptat=vptat}
