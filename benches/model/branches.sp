* Charge each branch delivers over the signal range, for the error model and the arrays

.include $ROOT/cells/phasegen.spice

.param period=69.9n slot={period/8} start=2n swing=0.3

* supplies and VCM
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VSS vss 0 0

* Requests in the slot pattern at VDDD level, with the bias gated as in the filter
VSHR shr_src vss pulse({vddd} 0 {start} 0.3n 0.3n {4*slot-0.3n} {period})
VP1R p1r_src vss pulse(0 {vddd} {start} 0.3n 0.3n {2*slot-0.3n} {period})
VP2R p2r_src vss pulse(0 {vddd} {start+2*slot} 0.3n 0.3n {2*slot-0.3n} {period})
RSHR shr_src shr 1k
RP1R p1r_src p1r 1k
RP2R p2r_src p2r 1k
RHOLDR holdr vss 1k
XPG p1r p2r shr holdr sh shb p1 p1b p2 p2b en enb vdd vddd vss phasegen
.nodeset v(sh)={vdd} v(shb)=0 v(p1)=0 v(p1b)={vdd} v(p2)=0 v(p2b)={vdd} v(en)=0 v(enb)={vdd}

* phase wires past both sections, estimates near the 59 to 81 fF of the core's extraction
XW1 p1 vss cparasitic c=60f
XW2 p1b vss cparasitic c=60f
XW3 p2 vss cparasitic c=60f
XW4 p2b vss cparasitic c=60f

* Both sections with their virtual grounds held at VCM, where the filter has op-amps.
* The held sources take the charge that each branch delivers, and each section has its
* own VCM source, which takes the charge of its resets.
XBQ1 in1 x11 o11 x12 o12 vcm1 p1 p1b p2 p2b vdd vss biquad1
XBQ2 in2 x21 o21 x22 o22 vcm2 p1 p1b p2 p2b vdd vss biquad2
VCM1 vcm1 0 {vdd/2}
VCM2 vcm2 0 {vdd/2}
VX11 x11 0 {vdd/2}
VX12 x12 0 {vdd/2}
VX21 x21 0 {vdd/2}
VX22 x22 0 {vdd/2}

* Sources step in slot 5, two periods a level: all at VCM, then IN, O1 and O2 each
* at +swing and -swing
.param t1={start+2*period+5*slot} t2={t1+2*period} t3={t2+2*period}
.param t4={t3+2*period} t5={t4+2*period} t6={t5+2*period} t7={t6+2*period}
VIN1 in1 0 pwl(0 {vdd/2} {t1} {vdd/2} {t1+1n} {vdd/2+swing} {t2} {vdd/2+swing} {t2+1n} {vdd/2-swing} {t3} {vdd/2-swing} {t3+1n} {vdd/2})
VIN2 in2 0 pwl(0 {vdd/2} {t1} {vdd/2} {t1+1n} {vdd/2+swing} {t2} {vdd/2+swing} {t2+1n} {vdd/2-swing} {t3} {vdd/2-swing} {t3+1n} {vdd/2})
VO11 o11 0 pwl(0 {vdd/2} {t3} {vdd/2} {t3+1n} {vdd/2+swing} {t4} {vdd/2+swing} {t4+1n} {vdd/2-swing} {t5} {vdd/2-swing} {t5+1n} {vdd/2})
VO21 o21 0 pwl(0 {vdd/2} {t3} {vdd/2} {t3+1n} {vdd/2+swing} {t4} {vdd/2+swing} {t4+1n} {vdd/2-swing} {t5} {vdd/2-swing} {t5+1n} {vdd/2})
VO12 o12 0 pwl(0 {vdd/2} {t5} {vdd/2} {t5+1n} {vdd/2+swing} {t6} {vdd/2+swing} {t6+1n} {vdd/2-swing} {t7} {vdd/2-swing} {t7+1n} {vdd/2})
VO22 o22 0 pwl(0 {vdd/2} {t5} {vdd/2} {t5+1n} {vdd/2+swing} {t6} {vdd/2+swing} {t6+1n} {vdd/2-swing} {t7} {vdd/2-swing} {t7+1n} {vdd/2})

.control
set num_threads=1
save i(vx11) i(vx12) i(vx21) i(vx22) i(vcm1) i(vcm2) v(vdd)
tran 20p 1.05u 0 100p

* Charge into each virtual ground and VCM source over both periods of every level. A period
* runs from slot 4.5 to slot 4.5, so it holds one P1 and one P2, and the first period of a
* level also holds the level's step.
let period = 69.9e-9
let slot = period / 8
foreach level 0 1 2 3 4 5 6
  foreach half 0 1
    let from = 2e-9 + (2 * $level + $half) * period + 4.5 * slot
    let to = from + period
    foreach node x11 x12 x21 x22 cm1 cm2
      let charge = 1
      meas tran charge integ i(v$node) from=$&from to=$&to > /dev/null
      let charge_fc = -1e15 * charge
      echo "charge $node level $level period $half = $&charge_fc fC"
    end
  end
end
.endc

.end
