v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA input offset, the differential input where a DC sweep crosses zero differential output} -720 -420 0 0 0.3 0.3 {}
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
C {vsource.sym} -480 240 0 0 {name=Vdiff value=0 savecurrent=false}
C {lab_pin.sym} -480 210 3 0 {name=p15 sig_type=std_logic lab=vdiff}
C {gnd.sym} -480 270 0 0 {name=l5 lab=GND}
C {vcvs.sym} -300 240 0 0 {name=Ep value=0.5}
C {lab_pin.sym} -300 210 3 0 {name=p16 sig_type=std_logic lab=inp}
C {lab_pin.sym} -300 270 1 0 {name=p17 sig_type=std_logic lab=vicm}
C {lab_pin.sym} -340 220 0 0 {name=p18 sig_type=std_logic lab=vdiff}
C {gnd.sym} -340 260 0 0 {name=l6 lab=GND}
C {vcvs.sym} -160 240 0 0 {name=En value=-0.5}
C {lab_pin.sym} -160 210 3 0 {name=p19 sig_type=std_logic lab=inn}
C {lab_pin.sym} -160 270 1 0 {name=p20 sig_type=std_logic lab=vicm}
C {lab_pin.sym} -200 220 0 0 {name=p21 sig_type=std_logic lab=vdiff}
C {gnd.sym} -200 260 0 0 {name=l7 lab=GND}
C {devices/code_shown.sym} -720 400 0 0 {name=CONTROL only_toplevel=true
value="
.control
set num_threads=1
* The offset is the differential input at which outp and outn cross on the open loop. A
* closed loop of gain 1e4 about the LNA once ran an operating point for over 30 minutes, so
* we sweep short windows of the open loop on the 4 mV grid of the former -80 to 80 mV sweep.
* A window without the crossing moves to the secant estimate from its own ends, at most
* four times and never past +-80 mV, which holds the planted fault with half the input W.
set from = -4m
set to = 4m
repeat 5
  dc Vdiff $from $to 4m
  let gap = v(outp) - v(outn)
  let x = v(vdiff)
  let last = length(gap) - 1
  if vecmin(gap) le 0 and vecmax(gap) ge 0
    break
  end
  let near = 0
  if abs(gap[last]) lt abs(gap[0])
    let near = last
  end
  let slope = (gap[last] - gap[0]) / (x[last] - x[0])
  let centre = 4m * nint((x[near] - gap[near] / slope) / 4m)
  if centre gt 72m
    let centre = 72m
  end
  if centre lt -72m
    let centre = -72m
  end
  let low = centre - 8m
  let high = centre + 8m
  set from = $&low
  set to = $&high
end
* Interpolate here rather than with meas, which misses a crossing in the first step of a
* DC sweep.
if vecmin(gap) gt 0 or vecmax(gap) lt 0
  echo Error: outp and outn do not cross between -80 and 80 mV
end
let index = 0
while index lt last
  if gap[index] * gap[index + 1] le 0
    let vos_mv = 1000 * (x[index] - gap[index] * (x[index + 1] - x[index]) / (gap[index + 1] - gap[index]))
    print vos_mv
    break
  end
  let index = index + 1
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
