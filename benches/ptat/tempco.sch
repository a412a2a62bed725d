v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vptat from -20 to 85 C, iout into 0.9 V} -720 -420 0 0 0.3 0.3 {}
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
* The sweep sets the temperature itself, whatever the corner's. At each temperature the
* clamps let go in 25 steps, as in the dc bench, and the last step is the free circuit.
dc vrelease -3 -15 -0.5 temp -20 85 5
let steps = 25
let count = length(v(vptat)) / steps
let volts = vector(count)
let index = 0
while index < count
  let volts[index] = v(vptat)[steps * index + steps - 1]
  let index = index + 1
end
let temps = -20 + 5 * vector(count)
let mean_t = mean(temps)
let mean_v = mean(volts)
* least-squares line through every point, read at 27 C
let slope = mean((temps - mean_t) * (volts - mean_v)) / mean((temps - mean_t) * (temps - mean_t))
let nominal = mean_v + slope * (27 - mean_t)
let slope_ppm = 1e6 * slope / nominal
let linearity_pct = 100 * vecmax(abs(volts - nominal - slope * (temps - 27))) / nominal
print slope_ppm linearity_pct
.endc
"}
C {ptat_clamps.sym} -720 760 0 0 {name=clamps dut=xdut vdd=vdd vptat=vptat}
