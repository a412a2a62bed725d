v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iout into 0.9 V at 3.0 and 3.6 V} -720 -420 0 0 0.3 0.3 {}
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
* each operating point as the clamps let go, as in the dc bench
alter vsupply dc = 3.0
dc vrelease -3 -15 -0.5
let low = i(vload)[length(i(vload)) - 1]
alter vsupply dc = 3.6
dc vrelease -3 -15 -0.5
let high = i(vload)[length(i(vload)) - 1]
* Below a nanoampere the ratio means nothing, so the figure is left out and the row fails.
if abs(dc1.low) > 1e-9
  let iout_change_pct = 100 * abs(high / dc1.low - 1)
  print iout_change_pct
else
  echo no current into the load at 3.0 V
end
.endc
"}
C {ptat_clamps.sym} -720 760 0 0 {name=clamps dut=xdut vdd=vdd vptat=vptat}
