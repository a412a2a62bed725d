v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA input common-mode range, the VICM over which the 1 MHz gain stays within 1 dB of its value at 1.2 V} -720 -420 0 0 0.3 0.3 {}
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
C {vsource.sym} -480 240 0 0 {name=Vdiff value="dc 0 ac 1" savecurrent=false}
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
* The tolerances are tightened because at the default reltol the operating point leaves the
* input pair's gm off by up to 2 %, which scatters the 1 MHz gain by up to 0.17 dB from one
* VICM to the next.
option reltol=1e-6 abstol=1e-15 vntol=1e-9

* gain at 1.2 V and the supply
op
let supply = v(vdd)
set supply = \"$&supply\"
ac lin 1 1meg 1meg
let reference = db(v(outp) - v(outn))
let floor = reference - 1
set floor = \"$&floor\"
set reference = \"$&reference\"
destroy all

* down from 1.2 V in 25 mV steps to 0 V
set last_level = 1.2
set last_gain = $reference
set found_low = 0
foreach level 1.175 1.15 1.125 1.1 1.075 1.05 1.025 1.0 0.975 0.95 0.925 0.9 0.875 0.85 0.825 0.8 0.775 0.75 0.725 0.7 0.675 0.65 0.625 0.6 0.575 0.55 0.525 0.5 0.475 0.45 0.425 0.4 0.375 0.35 0.325 0.3 0.275 0.25 0.225 0.2 0.175 0.15 0.125 0.1 0.075 0.05 0.025 0.0
  alter vicm dc = $level
  ac lin 1 1meg 1meg
  let gain = db(v(outp) - v(outn))
  if gain < $floor
    let crossing = $level + ($last_level - $level) * ($floor - gain) / ($last_gain - gain)
    set vicm_low = \"$&crossing\"
    set found_low = 1
    break
  end
  set last_level = $level
  set last_gain = \"$&gain\"
  destroy all
end
destroy all

* up from 1.2 V in 25 mV steps to the supply
set last_level = 1.2
set last_gain = $reference
set found_high = 0
foreach level 1.225 1.25 1.275 1.3 1.325 1.35 1.375 1.4 1.425 1.45 1.475 1.5 1.525 1.55 1.575 1.6 1.625 1.65 1.675 1.7 1.725 1.75 1.775 1.8 1.825 1.85 1.875 1.9 1.925 1.95 1.975 2.0 2.025 2.05 2.075 2.1 2.125 2.15 2.175 2.2 2.225 2.25 2.275 2.3 2.325 2.35 2.375 2.4 2.425 2.45 2.475 2.5 2.525 2.55 2.575 2.6 2.625 2.65 2.675 2.7 2.725 2.75 2.775 2.8 2.825 2.85 2.875 2.9 2.925 2.95 2.975 3.0 3.025 3.05 3.075 3.1 3.125 3.15 3.175 3.2 3.225 3.25 3.275 3.3 3.325 3.35 3.375 3.4 3.425 3.45 3.475 3.5 3.525 3.55 3.575 3.6
  if $level > $supply
    break
  end
  alter vicm dc = $level
  ac lin 1 1meg 1meg
  let gain = db(v(outp) - v(outn))
  if gain < $floor
    let crossing = $level - ($level - $last_level) * ($floor - gain) / ($last_gain - gain)
    set vicm_high = \"$&crossing\"
    set found_high = 1
    break
  end
  set last_level = $level
  set last_gain = \"$&gain\"
  destroy all
end

if $found_low eq 1
  if $found_high eq 1
    let vicm_low_v = $vicm_low
    let vicm_high_v = $vicm_high
    print vicm_low_v vicm_high_v
  else
    echo Error: the 1 MHz gain stays within 1 dB of its value at 1.2 V up to the supply
  end
else
  echo Error: the 1 MHz gain stays within 1 dB of its value at 1.2 V down to 0 V
end
.endc
"}
C {devices/code_shown.sym} -720 760 0 0 {name=NODESET only_toplevel=true
value="
* A first guess for Newton near the operating point, the supply-side nets from \{vdd\}.
* tail, xa and xb follow VICM, so they are left out. Held at their values for 1.2 V,
* they sent every operating point away from 1.2 V into gmin stepping, at about 4 s each.
.nodeset v(outp)=1.2 v(outn)=1.2 v(xdut.sense)=1.2 v(xdut.gl)=1.12 v(xdut.cmd)=0.97
+ v(xdut.ncas)=1.1 v(xdut.pcasc)=0.82 v(ibias)=0.9
+ v(xdut.ctail)=2.58 v(xdut.pref)=\{vdd-1.06\} v(xdut.pcas)=\{vdd-1.45\} v(xdut.pb)=\{vdd-1.07\}
+ v(xdut.xtail_xo)=\{vdd-0.4\} v(xdut.xtail_xr)=\{vdd-0.4\} v(xdut.xbias_p_ctail_x)=\{vdd-0.37\}
+ v(xdut.xbias_p_pcasc_x)=\{vdd-0.4\} v(xdut.xbias_xo)=0.22 v(xdut.xbias_xr)=0.22
+ v(xdut.xcmfb_load_xo)=0.2 v(xdut.xcmfb_load_xr)=0.2
"}
