v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring-oscillator probe running at the corner's supply, then at 3.6 V for the supply current} -720 -420 0 0 0.3 0.3 {}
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
.param vdd=corner_vdd
"}
C {devices/code_shown.sym} -720 400 0 0 {name=CONTROL only_toplevel=true
value="
.control
set num_threads=1
* The supply ramps with en low, so the ring rests in its one state before en starts it. A
* largest step of 0.2 ns keeps the frequency within 0.6 % of a run at 0.05 ns (0.5 ns read
* 2.7 % low), and 250 ns hold the start and four periods at the slowest corner.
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
  echo probe: $&rising rising edges after en, no period to measure
  let f_mhz = 0
  let swing_pct = 0
  let duty_pct = 0
  let start_ns = 1000
  let supply_ua = 1000
else
  * the last four periods, or as many as the transient holds, from interpolated crossings
  let last = rising
  let first = last - 4
  if first < 1
    let first = 1
  end
  let periods = last - first
  meas tran from when v(probe)=$&threshold rise=$&first td=$&enabled
  meas tran till when v(probe)=$&threshold rise=$&last td=$&enabled
  let f_mhz = 1e-6 * periods / (till - from)
  * the time above vdd/2 from each rising crossing to the next falling one
  let high_time = 0
  let highs = 0
  let edge = first
  while edge < last
    let next = edge + 1
    meas tran rose when v(probe)=$&threshold rise=$&edge td=$&enabled
    meas tran ends when v(probe)=$&threshold rise=$&next td=$&enabled
    meas tran fell when v(probe)=$&threshold fall=1 td=$&rose
    if fell < ends
      let high_time = high_time + fell - rose
      let highs = highs + 1
    end
    let edge = next
  end
  if highs = periods
    let duty_pct = 100 * high_time / (till - from)
  else
    echo probe: $&highs falling edges in $&periods periods
    let duty_pct = 0
  end
  meas tran top max v(probe) from=$&from to=$&till
  meas tran bottom min v(probe) from=$&from to=$&till
  let swing_pct = 100 * (top - bottom) / level
  meas tran drawn avg i(vsupply) from=$&from to=$&till
  let supply_ua = -1e6 * drawn
  * the end of the first period from one rising crossing to the next that swings over 90 % of vdd
  let start_ns = 1000
  let edge = 1
  while edge < rising
    let next = edge + 1
    meas tran rose when v(probe)=$&threshold rise=$&edge td=$&enabled
    meas tran ends when v(probe)=$&threshold rise=$&next td=$&enabled
    meas tran top max v(probe) from=$&rose to=$&ends
    meas tran bottom min v(probe) from=$&rose to=$&ends
    if top - bottom >= 0.9 * level
      let start_ns = 1e9 * (ends - enabled)
      let edge = rising
    else
      let edge = next
    end
  end
  if start_ns = 1000
    echo probe: no period of full swing
  end
end
* The rows at the corner's supply, then the supply current row at 3.6 V. The first figures
* are kept as variables, because the second transient opens a plot of its own.
set f_corner = $&f_mhz
set swing_corner = $&swing_pct
set duty_corner = $&duty_pct
set start_corner = $&start_ns
alter @vsupply[pwl] = [ 0 0 5n 3.6 ]
alter @ven[pwl] = [ 0 0 15n 0 16n 3.6 ]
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
  echo probe: $&rising rising edges after en, no period to measure
  let f_mhz = 0
  let swing_pct = 0
  let duty_pct = 0
  let start_ns = 1000
  let supply_ua = 1000
else
  * the last four periods, or as many as the transient holds, from interpolated crossings
  let last = rising
  let first = last - 4
  if first < 1
    let first = 1
  end
  let periods = last - first
  meas tran from when v(probe)=$&threshold rise=$&first td=$&enabled
  meas tran till when v(probe)=$&threshold rise=$&last td=$&enabled
  let f_mhz = 1e-6 * periods / (till - from)
  * the time above vdd/2 from each rising crossing to the next falling one
  let high_time = 0
  let highs = 0
  let edge = first
  while edge < last
    let next = edge + 1
    meas tran rose when v(probe)=$&threshold rise=$&edge td=$&enabled
    meas tran ends when v(probe)=$&threshold rise=$&next td=$&enabled
    meas tran fell when v(probe)=$&threshold fall=1 td=$&rose
    if fell < ends
      let high_time = high_time + fell - rose
      let highs = highs + 1
    end
    let edge = next
  end
  if highs = periods
    let duty_pct = 100 * high_time / (till - from)
  else
    echo probe: $&highs falling edges in $&periods periods
    let duty_pct = 0
  end
  meas tran top max v(probe) from=$&from to=$&till
  meas tran bottom min v(probe) from=$&from to=$&till
  let swing_pct = 100 * (top - bottom) / level
  meas tran drawn avg i(vsupply) from=$&from to=$&till
  let supply_ua = -1e6 * drawn
  * the end of the first period from one rising crossing to the next that swings over 90 % of vdd
  let start_ns = 1000
  let edge = 1
  while edge < rising
    let next = edge + 1
    meas tran rose when v(probe)=$&threshold rise=$&edge td=$&enabled
    meas tran ends when v(probe)=$&threshold rise=$&next td=$&enabled
    meas tran top max v(probe) from=$&rose to=$&ends
    meas tran bottom min v(probe) from=$&rose to=$&ends
    if top - bottom >= 0.9 * level
      let start_ns = 1e9 * (ends - enabled)
      let edge = rising
    else
      let edge = next
    end
  end
  if start_ns = 1000
    echo probe: no period of full swing
  end
end
echo $f_corner $swing_corner $duty_corner $start_corner $&supply_ua > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
