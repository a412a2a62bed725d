v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA output swing, the differential output amplitude at 1 MHz where the gain has fallen by 1 dB} -720 -420 0 0 0.3 0.3 {}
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
C {vsource.sym} -600 -240 0 0 {name=Vsupply value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -270 3 0 {name=p10 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 -210 0 0 {name=l2 lab=GND}
C {isource.sym} -480 -240 0 0 {name=Iref value="20u"}
C {lab_pin.sym} -480 -270 3 0 {name=p11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -210 1 0 {name=p12 sig_type=std_logic lab=ibias}
C {vsource.sym} -360 -240 0 0 {name=Vocm value="1.2" savecurrent=false}
C {lab_pin.sym} -360 -270 3 0 {name=p13 sig_type=std_logic lab=vocm}
C {gnd.sym} -360 -210 0 0 {name=l3 lab=GND}
C {vsource.sym} -600 240 0 0 {name=Vicm value="1.2" savecurrent=false}
C {lab_pin.sym} -600 210 3 0 {name=p14 sig_type=std_logic lab=vicm}
C {gnd.sym} -600 270 0 0 {name=l4 lab=GND}
C {vsource.sym} -480 240 0 0 {name=Vsig value="dc 0 sin(0 5m 1meg)" savecurrent=false}
C {lab_pin.sym} -480 210 3 0 {name=p15 sig_type=std_logic lab=sig}
C {gnd.sym} -480 270 0 0 {name=l5 lab=GND}
C {vcvs.sym} -300 240 0 0 {name=Ep value=0.5}
C {lab_pin.sym} -300 210 3 0 {name=p16 sig_type=std_logic lab=inp}
C {lab_pin.sym} -300 270 1 0 {name=p17 sig_type=std_logic lab=vicm}
C {lab_pin.sym} -340 220 0 0 {name=p18 sig_type=std_logic lab=sig}
C {gnd.sym} -340 260 0 0 {name=l6 lab=GND}
C {vcvs.sym} -160 240 0 0 {name=En value=-0.5}
C {lab_pin.sym} -160 210 3 0 {name=p19 sig_type=std_logic lab=inn}
C {lab_pin.sym} -160 270 1 0 {name=p20 sig_type=std_logic lab=vicm}
C {lab_pin.sym} -200 220 0 0 {name=p21 sig_type=std_logic lab=sig}
C {gnd.sym} -200 260 0 0 {name=l7 lab=GND}
C {devices/code_shown.sym} -720 400 0 0 {name=CONTROL only_toplevel=true
value="
.control
set num_threads=1

* small-signal gain from the fundamental over the two cycles after 1 us
* The first microsecond settles the start of the sine. At slow_cold and fast_hot_low the
* fundamental over 1 to 3 us and over 3 to 5 us agreed within 2 ppm at 140 mV in.
alter @vsig[sin] = [ 0 0.005 1meg ]
tran 5n 3u 0 5n
let vd = v(outp) - v(outn)
let in_phase = vd * cos(2 * pi * 1e6 * time)
let quadrature = vd * sin(2 * pi * 1e6 * time)
meas tran c integ in_phase from=1u to=3u
meas tran s integ quadrature from=1u to=3u
let small_gain = sqrt(c^2 + s^2) / 1u / 0.005
let floor = small_gain * 10^(-1 / 20)
set floor = \"$&floor\"
set last_amplitude = 0.005
set last_gain = \"$&small_gain\"
set found = 0
destroy all

* larger amplitudes until the gain is 1 dB down
foreach amplitude 0.02 0.04 0.06 0.08 0.10 0.12 0.14 0.16 0.18 0.20 0.24 0.28 0.32 0.36 0.40
  alter @vsig[sin] = [ 0 $amplitude 1meg ]
  tran 5n 3u 0 5n
  let vd = v(outp) - v(outn)
  let in_phase = vd * cos(2 * pi * 1e6 * time)
  let quadrature = vd * sin(2 * pi * 1e6 * time)
  meas tran c integ in_phase from=1u to=3u
  meas tran s integ quadrature from=1u to=3u
  let gain = sqrt(c^2 + s^2) / 1u / $amplitude
  if gain < $floor
    let input = $last_amplitude + ($amplitude - $last_amplitude) * ($last_gain - $floor) / ($last_gain - gain)
    let swing_vpk = $floor * input
    set found = 1
    break
  end
  set last_amplitude = $amplitude
  set last_gain = \"$&gain\"
  destroy all
end

if $found eq 1
  print swing_vpk
else
  echo Error: the 1 MHz gain stays within 1 dB of its small-signal value up to 400 mV at the input
end
.endc
"}
C {devices/code_shown.sym} -720 760 0 0 {name=NODESET only_toplevel=true
value="
* A first guess for Newton near the operating point, the supply-side nets from \{vdd\}.
* Without it the extracted LNA takes up to two thousand iterations, mostly gmin
* stepping, for its first point. The startup bench has none, as it judges the way up.
.nodeset v(outp)=1.2 v(outn)=1.2 v(xdut.sense)=1.2 v(xdut.gl)=1.12 v(xdut.cmd)=0.97
+ v(xdut.tail)=2.22 v(xdut.xa)=1.75 v(xdut.xb)=1.75 v(xdut.ncas)=1.1 v(xdut.pcasc)=0.82 v(ibias)=0.9
+ v(xdut.ctail)=2.58 v(xdut.pref)=\{vdd-1.06\} v(xdut.pcas)=\{vdd-1.45\} v(xdut.pb)=\{vdd-1.07\}
+ v(xdut.xtail_xo)=\{vdd-0.4\} v(xdut.xtail_xr)=\{vdd-0.4\} v(xdut.xbias_p_ctail_x)=\{vdd-0.37\}
+ v(xdut.xbias_p_pcasc_x)=\{vdd-0.4\} v(xdut.xbias_xo)=0.22 v(xdut.xbias_xr)=0.22
+ v(xdut.xcmfb_load_xo)=0.2 v(xdut.xcmfb_load_xr)=0.2
"}
