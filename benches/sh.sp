* Sample-and-hold tracking error and pedestal

.include $ROOT/cells/sh.spice
.include $ROOT/cells/phasegen.spice
.include $ROOT/cells/biquad1.spice

.param period={1/14.3e6} slot={period/8} start=2n
.param vcm={vdd/2}

* Supplies and common mode
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VCM vcm 0 {vcm}

* Requests in the slot pattern, at VDDD level through 1 kohm
VSHR shr_src 0 PULSE({vddd} 0 {start} 0.3n 0.3n {4*slot-0.3n} {period})
VP1R p1r_src 0 PULSE(0 {vddd} {start} 0.3n 0.3n {2*slot-0.3n} {period})
VP2R p2r_src 0 PULSE(0 {vddd} {start+2*slot} 0.3n 0.3n {2*slot-0.3n} {period})
RSHR shr_src shr 1k
RP1R p1r_src p1r 1k
RP2R p2r_src p2r 1k
RHOLDR holdr 0 1k

XPG p1r p2r shr holdr sh shb p1 p1b p2 p2b en enb vdd vddd 0 phasegen

* Phase loads as in the phase generator bench, S/H lines as at the top level
XLP1 p1 0 cparasitic c=1.5p
XLP1B p1b 0 cparasitic c=1.5p
XLP2 p2 0 cparasitic c=1.5p
XLP2B p2b 0 cparasitic c=1.5p
XLEN en 0 cparasitic c=0.6p
XLENB enb 0 cparasitic c=0.6p
XWSH sh 0 cparasitic c=20f
XWSHB shb 0 cparasitic c=20f

* Input levels, each changed in slot 3 so that the next tracking starts from
* the previous held value (VCM, then -0.3, +0.3, -0.15, +0.15, 0 V about VCM)
VIN vin_src 0 PWL(0 {vcm}
+ {start+0*period+3.5*slot} {vcm} {start+0*period+3.5*slot+1n} {vcm-0.3}
+ {start+1*period+3.5*slot} {vcm-0.3} {start+1*period+3.5*slot+1n} {vcm+0.3}
+ {start+2*period+3.5*slot} {vcm+0.3} {start+2*period+3.5*slot+1n} {vcm-0.15}
+ {start+3*period+3.5*slot} {vcm-0.15} {start+3*period+3.5*slot+1n} {vcm+0.15}
+ {start+4*period+3.5*slot} {vcm+0.15} {start+4*period+3.5*slot+1n} {vcm})
RIN vin_src vin 50

XSH vin held sh shb vdd 0 sh

* Section 1 capacitors and switches load the hold node as in the filter.
* The sources on X1, X2, O1 and O2 stand in for the op-amps: X1 and X2 are
* virtual grounds while G1 and I1 move charge. In slots 4 to 7 the filter's X2
* floats, so I1 loads the hold node less there than in this bench.
XBQ held vcm vcm vcm vcm vcm p1 p1b p2 p2b vdd 0 biquad1

* Give the floating plates a DC path for the operating point
.option rshunt=1e12
.nodeset v(sh)={vdd} v(shb)=0 v(p1)=0 v(p1b)={vdd} v(p2)=0 v(p2b)={vdd} v(en)=0 v(enb)={vdd}
.ic v(held)={vcm}

.save v(vdd) v(vin) v(held) v(sh)
.tran 5p {start+5*period+4*slot+1n} 0 20p

.control
set num_threads=1
run

let vcm = 0.5*v(vdd)[0]
let half = 0.5*v(vdd)[0]
let tperiod = 1/14.3e6
let tslot = tperiod/8

* Preset every result, because a failed meas keeps its old value
let missing = 0
let level = vector(5)
let pedestal = vector(5)
let tracking = vector(5)
let before_p2 = vector(5)
let after_p2 = vector(5)

* Measure the five samples that follow a change of level: tracking at the end
* of slot 7, the held value in P1 and the same after G1 has joined in P2
let k = 1
while k le 5
  let t_sample = 2e-9 + k*tperiod
  let t_hold = t_sample + 2*tslot
  let t_read = t_sample + 4*tslot
  let t_fall = -1
  let v_held_track = -1
  let v_in_track = -1
  let v_hold = -1
  let v_read = -1
  let n = k + 1
  meas tran t_fall when v(sh)=$&half fall=$&n > /dev/null
  meas tran v_held_track find v(held) at=$&t_sample > /dev/null
  meas tran v_in_track find v(vin) at=$&t_sample > /dev/null
  meas tran v_hold find v(held) at=$&t_hold > /dev/null
  meas tran v_read find v(held) at=$&t_read > /dev/null
  let missing = missing + (t_fall lt t_sample) + (t_fall gt t_sample + tslot)
  let missing = missing + (v_held_track lt 0) + (v_in_track lt 0) + (v_hold lt 0) + (v_read lt 0)
  let level[k-1] = v_in_track - vcm
  let tracking[k-1] = v_held_track - v_in_track
  let pedestal[k-1] = v_hold - v_in_track
  let before_p2[k-1] = v_hold - vcm
  let after_p2[k-1] = v_read - vcm
  let k = k + 1
end

if missing eq 0
  * Take the worst tracking error
  let track_worst = 1e3*vecmax(abs(tracking))

  * Fit the pedestal against the input level
  let span = 1e3*(vecmax(pedestal) - vecmin(pedestal))
  let x = level - mean(level)
  let slope = mean(x*(pedestal - mean(pedestal)))/mean(x*x)
  let gain_error = 100*slope

  * Fit the droop of the hold node when G1 joins it in P2
  let y = before_p2 - mean(before_p2)
  let droop = mean(y*(after_p2 - mean(after_p2)))/mean(y*y)

  let ped_m300 = 1e3*pedestal[0]
  let ped_p300 = 1e3*pedestal[1]
  let ped_m150 = 1e3*pedestal[2]
  let ped_p150 = 1e3*pedestal[3]
  let ped_0 = 1e3*pedestal[4]
  echo "track_error_mv = $&track_worst"
  echo "pedestal_m300_mv = $&ped_m300"
  echo "pedestal_m150_mv = $&ped_m150"
  echo "pedestal_0_mv = $&ped_0"
  echo "pedestal_p150_mv = $&ped_p150"
  echo "pedestal_p300_mv = $&ped_p300"
  echo "pedestal_span_mv = $&span"
  echo "sh_gain_error_pct = $&gain_error"
  echo "hold_droop = $&droop"
else
  echo "sh: $&missing values missing or out of place, no figures printed"
end
.endc

.end
