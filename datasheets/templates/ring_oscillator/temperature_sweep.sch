v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Probe frequency from -20 to 85 C at one MOS corner and one supply} -720 -420 0 0 0.3 0.3 {}
C {ring_oscillator.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 0 0 0 {name=p1 sig_type=std_logic lab=en}
C {lab_pin.sym} 100 0 0 1 {name=p2 sig_type=std_logic lab=probe}
C {lab_pin.sym} 0 -80 3 0 {name=p3 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 80 0 0 {name=l1 lab=GND}
C {vsource.sym} -600 -240 0 0 {name=Vsupply value="pwl(0 0 5n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -600 -270 3 0 {name=p4 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 -210 0 0 {name=l2 lab=GND}
C {vsource.sym} -360 -240 0 0 {name=Ven value="pwl(0 0 15n 0 16n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -360 -270 3 0 {name=p5 sig_type=std_logic lab=en}
C {gnd.sym} -360 -210 0 0 {name=l3 lab=GND}
C {capa.sym} 240 60 0 0 {name=Cload value=50f}
C {lab_pin.sym} 240 30 3 0 {name=p6 sig_type=std_logic lab=probe}
C {gnd.sym} 240 90 0 0 {name=l4 lab=GND}
C {devices/code_shown.sym} -720 -1000 0 0 {name=SETUP only_toplevel=true
value="
.include CACE\{DUT_path\}
.include CACE\{root\}/datasheets/corners/ring_oscillator/CACE\{corner\}.spice
.param vdd=CACE\{supply\}
"}
C {devices/code_shown.sym} -720 400 0 0 {name=CONTROL only_toplevel=true
value="
.control
set num_threads=1
* The osc bench's frequency at five temperatures, one line each: temperature and frequency.
* A ring that does not run gives 0.
foreach temperature -20 5 27 55 85
option temp=$temperature
tran 0.2n 250n
let level = v(vdd)[length(v(vdd)) - 1]
let threshold = level / 2
meas tran enabled when v(en)=$&threshold rise=1
* rising crossings of probe at vdd/2 after en, counted on the samples
let points = length(time)
let above = v(probe) gt threshold
let after = time gt enabled
let up = above[1,points-1] * (1 - above[0,points-2]) * after[1,points-1]
let rising = floor(mean(up) * length(up) + 0.5)
* With fewer than two rising edges there is no period: every figure is set past its limit,
* so a ring that does not run fails its rows instead of voiding the run.
if rising < 2
  let f_mhz = 0
else
  let last = rising
  let first = last - 4
  if first < 1
    let first = 1
  end
  let periods = last - first
  meas tran from when v(probe)=$&threshold rise=$&first td=$&enabled
  meas tran till when v(probe)=$&threshold rise=$&last td=$&enabled
  let f_mhz = 1e-6 * periods / (till - from)
end
echo $temperature $&f_mhz >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
