* Op-amp wake from full off, through the phase generator

.option reltol=1e-4

.param period=69.9n slot={period/8} start=2n

* supplies and bias generator
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VSS vss 0 0
XBIAS vbn vbnc vbp vbpc vcm vdd vss biasgen

* Requests in the slot pattern, at VDDD level through 1 kohm.
* HOLDR keeps the bias on at the start and for a long on-phase after each wake, so that each
* wake is judged against a settled value. Each wake itself follows a normal off half.
VSHR shr_src vss pulse({vddd} 0 {start} 0.3n 0.3n {4*slot-0.3n} {period})
VP1R p1r_src vss pulse(0 {vddd} {start} 0.3n 0.3n {2*slot-0.3n} {period})
VP2R p2r_src vss pulse(0 {vddd} {start+2*slot} 0.3n 0.3n {2*slot-0.3n} {period})
VHOLDR holdr_src vss pwl(0 {vddd} {start+period+slot} {vddd} {start+period+slot+0.3n} 0
+ {start+2*period+5n} 0 {start+2*period+5.3n} {vddd}
+ {start+5*period+slot} {vddd} {start+5*period+slot+0.3n} 0
+ {start+6*period+5n} 0 {start+6*period+5.3n} {vddd})
RSHR shr_src shr 1k
RP1R p1r_src p1r 1k
RP2R p2r_src p2r 1k
RHOLDR holdr_src holdr 1k

* the filter's phase generator, with its enable drivers
XPG p1r p2r shr holdr sh shb p1 p1b p2 p2b en enb vdd vddd vss phasegen

* Start the operating point in slot 7 with the bias held on
.nodeset v(sh)={vdd} v(shb)=0 v(p1)=0 v(p1b)={vdd} v(p2)=0 v(p2b)={vdd} v(en)={vdd} v(enb)=0

* switch loads on the phases, and the enable wires past both sections
XLSH sh vss cparasitic c=0.15p
XLSHB shb vss cparasitic c=0.15p
XLP1 p1 vss cparasitic c=1.5p
XLP1B p1b vss cparasitic c=1.5p
XLP2 p2 vss cparasitic c=1.5p
XLP2B p2b vss cparasitic c=1.5p
XWEN en vss cparasitic c=60f
XWENB enb vss cparasitic c=60f

* Set the outputs to VCM - 0.25 V while the bias is held on. In the off half before each wake
* the input steps by 0.5 V, so the output must move 0.5 V in the first on-phase: up at the
* first wake and down at the second.
VRESET reset vss pwl(0 {vdd} 40n {vdd} 41n 0)
VSTEP step_source vss pwl(0 {vdd/2} 50n {vdd/2} 51n {vdd/2+0.25}
+ {start+period+6*slot} {vdd/2+0.25} {start+period+6*slot+1n} {vdd/2-0.25}
+ {start+5*period+6*slot} {vdd/2-0.25} {start+5*period+6*slot+1n} {vdd/2+0.25})
RSTEP step_source step 50

* four op-amps on one bias generator and one enable pair, feedback factor 0.5 and 2 pF each
XU1 vcm inn1 out1 en enb vbn vbnc vbp vbpc vdd vss opamp
XCF1 out1 inn1 cap_cmim w=25.8u l=25.8u
XCS1 inn1 step cap_cmim w=25.8u l=25.8u
XCL1 out1 vss cap_cmim w=36.5u l=36.5u
XR1 inn1 reset out1 vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XU2 vcm inn2 out2 en enb vbn vbnc vbp vbpc vdd vss opamp
XCF2 out2 inn2 cap_cmim w=25.8u l=25.8u
XCS2 inn2 step cap_cmim w=25.8u l=25.8u
XCL2 out2 vss cap_cmim w=36.5u l=36.5u
XR2 inn2 reset out2 vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XU3 vcm inn3 out3 en enb vbn vbnc vbp vbpc vdd vss opamp
XCF3 out3 inn3 cap_cmim w=25.8u l=25.8u
XCS3 inn3 step cap_cmim w=25.8u l=25.8u
XCL3 out3 vss cap_cmim w=36.5u l=36.5u
XR3 inn3 reset out3 vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XU4 vcm inn4 out4 en enb vbn vbnc vbp vbpc vdd vss opamp
XCF4 out4 inn4 cap_cmim w=25.8u l=25.8u
XCS4 inn4 step cap_cmim w=25.8u l=25.8u
XCL4 out4 vss cap_cmim w=36.5u l=36.5u
XR4 inn4 reset out4 vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
save v(out1) v(inn1) v(vcm) v(en) v(enb) v(vdd) v(vbn) v(vbnc) v(vbp) v(vbpc)
tran 20p 630n 0 50p

* Preset every crossing, because a failed meas keeps its old value
let half = v(vdd)[0] / 2
let period = 69.9e-9
let slot = period / 8
let off_up = -1
let wake_up = -1
let off_down = -1
let wake_down = -1
meas tran off_up when v(en)=$&half fall=1 > /dev/null
meas tran wake_up when v(en)=$&half rise=1 > /dev/null
meas tran off_down when v(en)=$&half fall=2 > /dev/null
meas tran wake_down when v(en)=$&half rise=2 > /dev/null
let missing = (off_up lt 0) + (wake_up lt 0) + (off_down lt 0) + (wake_down lt 0)
let step_time_up = 2n + period + 6 * slot - 1n
let step_time_down = 2n + 5 * period + 6 * slot - 1n

if missing eq 0
  let kick = 0
  foreach sign up down
    * Compare the output 15 ns after the wake edge with the end of a 200 ns on-phase
    let t_off = off_{$sign}
    let t_wake = wake_{$sign}
    let t_before = t_off - 1n
    let t_step = step_time_{$sign}
    let t_last = t_wake - 0.2n
    let t_check = t_wake + 15n
    let t_final = t_wake + 200n
    meas tran v_before find v(out1) at=$&t_before > /dev/null
    meas tran v_step find v(out1) at=$&t_step > /dev/null
    meas tran v_last find v(out1) at=$&t_last > /dev/null
    meas tran v_check find v(out1) at=$&t_check > /dev/null
    meas tran v_final find v(out1) at=$&t_final > /dev/null
    meas tran x_last find v(inn1) at=$&t_last > /dev/null
    meas tran vcm_last find v(vcm) at=$&t_last > /dev/null
    let error = 1000 * abs(v_check - v_final)
    let drift = 1000 * (v_step - v_before)
    let ground = 1000 * (x_last - vcm_last)
    let step = 1000 * (v_final - v_before)
    let error_{$sign} = error
    let drift_{$sign} = drift
    let edge_ns = 1e9 * t_wake

    * largest move of any bias line from its value just before the wake edge
    let t_start = t_wake - 1n
    foreach line vbn vbnc vbp vbpc
      meas tran line_before find v($line) at=$&t_start > /dev/null
      let move = abs(v($line) - line_before)
      meas tran line_kick max move from=$&t_start to=$&t_check > /dev/null
      let kick = kick + (line_kick - kick) * (line_kick gt kick)
    end
    echo "wake $sign at $&edge_ns ns: output step $&step mV, off-half drift $&drift mV, virtual ground $&ground mV from VCM before the wake"

    * settling curve for the error model
    foreach delay 4 6 8 10 12 14 15 16 18 20 24 28
      let t_curve = t_wake + $delay * 1e-9
      meas tran v_curve find v(out1) at=$&t_curve > /dev/null
      let curve_mv = 1000 * abs(v_curve - v_final)
      echo "wake $sign curve at $delay ns: $&curve_mv mV"
    end
  end

  let error_mv = error_up + (error_down - error_up) * (error_down gt error_up)
  let bias_kick_mv = 1000 * kick
  echo "error_up_mv = $&error_up"
  echo "error_down_mv = $&error_down"
  echo "drift_up_mv = $&drift_up"
  echo "drift_down_mv = $&drift_down"
  echo "error_mv = $&error_mv"
  echo "bias_kick_mv = $&bias_kick_mv"
else
  echo "opamp_wake: $&missing enable edges not found, no figures printed"
end
.endc

.end
