* Phase generator gaps, enable order and edges

.include $ROOT/cells/phasegen.spice
.include $ROOT/cells/sh.spice
.include $ROOT/cells/biquad1.spice
.include $ROOT/cells/biquad2.spice
.include $ROOT/cells/opamp.spice
.include $ROOT/cells/biasgen.spice

.param period=69.9n slot={period/8} start=2n

* Supplies and common mode
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VCM vcm 0 {vdd/2}

* Requests in the slot pattern, at VDDD level through 1 kohm
VSHR shr_src 0 PULSE({vddd} 0 {start} 0.3n 0.3n {4*slot-0.3n} {period})
VP1R p1r_src 0 PULSE(0 {vddd} {start} 0.3n 0.3n {2*slot-0.3n} {period})
VP2R p2r_src 0 PULSE(0 {vddd} {start+2*slot} 0.3n 0.3n {2*slot-0.3n} {period})
RSHR shr_src shr 1k
RP1R p1r_src p1r 1k
RP2R p2r_src p2r 1k
RHOLDR holdr 0 1k

XPG p1r p2r shr holdr sh shb p1 p1b p2 p2b en enb vdd vddd 0 phasegen

* Start the operating point in slot 7, because Newton alone does not settle
* the NAND ring at cold corners
.nodeset v(sh)={vdd} v(shb)=0 v(p1)=0 v(p1b)={vdd} v(p2)=0 v(p2b)={vdd} v(en)=0 v(enb)={vdd}

* Switch gates of the S/H and both sections, with every signal node held at VCM
XSH vcm vcm sh shb vdd 0 sh
XBQ1 vcm vcm vcm vcm vcm vcm p1 p1b p2 p2b vdd 0 biquad1
XBQ2 vcm vcm vcm vcm vcm vcm p1 p1b p2 p2b vdd 0 biquad2

* Enable gates of the four op-amps, biased by the bias generator and held as followers of
* its VCM
XBIAS vbn vbnc vbp vbpc vcm_bias vdd 0 biasgen
XOP11 vcm_bias out11 out11 en enb vbn vbnc vbp vbpc vdd 0 opamp
XOP12 vcm_bias out12 out12 en enb vbn vbnc vbp vbpc vdd 0 opamp
XOP21 vcm_bias out21 out21 en enb vbn vbnc vbp vbpc vdd 0 opamp
XOP22 vcm_bias out22 out22 en enb vbn vbnc vbp vbpc vdd 0 opamp

* Wires of each line between the blocks
.include $ROOT/benches/phase_lines.spi

* Give the floating plates a DC path for the operating point
.option rshunt=1e12

.save v(vdd) v(sh) v(shb) v(p1) v(p1b) v(p2) v(p2b) v(en) v(enb)
.tran 5p 120n 0 20p

.control
set num_threads=1
run

* Thresholds from the supply
let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* Preset every result, because a failed meas keeps its old value
let sh_fall = -1
let p1_rise = -1
let p1_fall = -1
let p2_rise = -1
let p2_fall = -1
let sh_rise = -1
let en_rise = -1
let en_fall = -1

* Measure crossings in the second period
meas tran sh_fall when v(sh)=$&half fall=2 > /dev/null
meas tran p1_rise when v(p1)=$&half rise=2 > /dev/null
meas tran p1_fall when v(p1)=$&half fall=2 > /dev/null
meas tran p2_rise when v(p2)=$&half rise=2 > /dev/null
meas tran p2_fall when v(p2)=$&half fall=2 > /dev/null
meas tran sh_rise when v(sh)=$&half rise=2 > /dev/null
meas tran en_rise when v(en)=$&half rise=2 > /dev/null
meas tran en_fall when v(en)=$&half fall=2 > /dev/null
let missing = (sh_fall lt 0) + (p1_rise lt 0) + (p1_fall lt 0) + (p2_rise lt 0)
let missing = missing + (p2_fall lt 0) + (sh_rise lt 0) + (en_rise lt 0) + (en_fall lt 0)

* Take the slowest 10-90% edge of every output
let edge = 0
foreach node sh shb p1 p1b p2 p2b en enb
  let up = -1
  let down = -1
  meas tran up trig v($node) val=$&low rise=2 targ v($node) val=$&high rise=2 > /dev/null
  meas tran down trig v($node) val=$&high fall=2 targ v($node) val=$&low fall=2 > /dev/null
  let missing = missing + (up lt 0) + (down lt 0)
  let edge = edge + (up - edge)*(up gt edge)
  let edge = edge + (down - edge)*(down gt edge)
end

* Print the figures only when every crossing was found
if missing eq 0
  let gap_sh_p1 = 1e9*(p1_rise - sh_fall)
  let gap_p1_p2 = 1e9*(p2_rise - p1_fall)
  let gap_p2_sh = 1e9*(sh_rise - p2_fall)
  let en_after_sh = 1e9*(en_rise - sh_fall)
  let en_after_p2 = 1e9*(en_fall - p2_fall)
  let edge_ns = 1e9*edge
  let gap_min = gap_sh_p1
  let gap_min = gap_min + (gap_p1_p2 - gap_min)*(gap_p1_p2 lt gap_min)
  let gap_min = gap_min + (gap_p2_sh - gap_min)*(gap_p2_sh lt gap_min)
  let en_lead = 1e9*(p1_rise - en_rise)
  echo "gap_sh_p1_ns = $&gap_sh_p1"
  echo "gap_p1_p2_ns = $&gap_p1_p2"
  echo "gap_p2_sh_ns = $&gap_p2_sh"
  echo "en_after_sh_ns = $&en_after_sh"
  echo "en_after_p2_ns = $&en_after_p2"
  echo "edge_ns = $&edge_ns"
  echo "gap_min_ns = $&gap_min"
  echo "en_lead_ns = $&en_lead"

  * each edge after its request edge, for the error model
  let period = 69.9e-9
  let slot = period / 8
  let first = 2e-9 + period
  let sh_fall_delay = 1e9 * (sh_fall - first)
  let en_rise_delay = 1e9 * (en_rise - first)
  let p1_rise_delay = 1e9 * (p1_rise - first)
  let p1_fall_delay = 1e9 * (p1_fall - first - 2 * slot)
  let p2_rise_delay = 1e9 * (p2_rise - first - 2 * slot)
  let p2_fall_delay = 1e9 * (p2_fall - first - 4 * slot)
  let en_fall_delay = 1e9 * (en_fall - first - 4 * slot)
  let sh_rise_delay = 1e9 * (sh_rise - first - 4 * slot)
  echo "edges after their requests: sh_fall $&sh_fall_delay en_rise $&en_rise_delay p1_rise $&p1_rise_delay p1_fall $&p1_fall_delay p2_rise $&p2_rise_delay p2_fall $&p2_fall_delay en_fall $&en_fall_delay sh_rise $&sh_rise_delay ns"
else
  echo "phasegen: $&missing crossings not found, no figures printed"
end
.endc

.end
