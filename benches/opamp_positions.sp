* Op-amp loop gain at every position of the filter, in P1 and in P2

* One copy of the filter with its own bias generator, held in one phase by its phase ports,
* the loop of each op-amp broken at INN by a voltage and a current injector
.subckt filter_held P1 P1B P2 P2B VDD VSS
XBIAS vbn vbnc vbp vbpc vcm VDD VSS biasgen
XWVBN vbn VSS cparasitic c=40f
XWVBNC vbnc VSS cparasitic c=40f
XWVBP vbp VSS cparasitic c=40f
XWVBPC vbpc VSS cparasitic c=40f
XWVCM vcm VSS cparasitic c=80f

* The hold node keeps its 3 pF with the S/H open. The inductor only sets its DC level.
XSH vcm held VSS VDD VDD VSS sh
LHELD vcm held 1e6

XBQ1 held x11 o11 x12 o12 vcm P1 P1B P2 P2B VDD VSS biquad1
XBQ2 o12 x21 o21 x22 out vcm P1 P1B P2 P2B VDD VSS biquad2
XWO12 o12 VSS cparasitic c=30f
XWOUT out VSS cparasitic c=30f
XLOAD out VSS cap_cmim w=36.5u l=36.5u

* every op-amp enabled, EN at VDD and ENB at VSS
XU11 vcm inn11 o11 VDD VSS vbn vbnc vbp vbpc VDD VSS opamp
LDC11 o11 x11 1e6
VINJ11 inn11 x11 dc 0 ac 0
IINJ11 VSS x11 dc 0 ac 0

XU12 vcm inn12 o12 VDD VSS vbn vbnc vbp vbpc VDD VSS opamp
LDC12 o12 x12 1e6
VINJ12 inn12 x12 dc 0 ac 0
IINJ12 VSS x12 dc 0 ac 0

XU21 vcm inn21 o21 VDD VSS vbn vbnc vbp vbpc VDD VSS opamp
LDC21 o21 x21 1e6
VINJ21 inn21 x21 dc 0 ac 0
IINJ21 VSS x21 dc 0 ac 0

XU22 vcm inn22 out VDD VSS vbn vbnc vbp vbpc VDD VSS opamp
LDC22 out x22 1e6
VINJ22 inn22 x22 dc 0 ac 0
IINJ22 VSS x22 dc 0 ac 0
.ends filter_held

* supply
VDD vdd 0 {vdd}
VSS vss 0 0

* one copy in P1 and one in P2, their phases at the rails
XP1 vdd vss vss vdd vdd vss filter_held
XP2 vss vdd vdd vss vdd vss filter_held

.control
set num_threads=1
op

* Inject at one op-amp in both copies, by voltage and then by current, and combine the two
* return ratios of each position. Each position's vectors are deleted after use and its
* crossing preset, because a failed let or meas would otherwise leave the last position's
* value in place.
set pm_min = 360
set missing = 0
foreach op 11 12 21 22
  alter v.xp1.vinj{$op} acmag=1
  alter v.xp2.vinj{$op} acmag=1
  ac dec 40 1k 10G
  set voltage_plot = $curplot
  alter v.xp1.vinj{$op} acmag=0
  alter v.xp2.vinj{$op} acmag=0
  alter i.xp1.iinj{$op} acmag=1
  alter i.xp2.iinj{$op} acmag=1
  ac dec 40 1k 10G
  alter i.xp1.iinj{$op} acmag=0
  alter i.xp2.iinj{$op} acmag=0

  foreach copy p1 p2
    let ugf = -1
    let phase = 0
    let ratio_v = -{$voltage_plot}.v(x{$copy}.x{$op}) / {$voltage_plot}.v(x{$copy}.inn{$op})
    let ratio_i = -(1 + v.x{$copy}.vinj{$op}#branch) / v.x{$copy}.vinj{$op}#branch
    let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    meas ac ugf when loop_db=0 fall=1 > /dev/null
    if ugf > 0
      meas ac phase find loop_deg at=ugf > /dev/null
      let pm = 180 + phase
      * The phase is unwrapped from 1 kHz, and on the extracted arrays it reaches the crossing
      * one turn above the schematic's, so the margin is taken within -180 to 180 degrees.
      let pm = pm - 360 * floor((pm + 180) / 360)
      let ugf_mhz = ugf / 1e6
      echo "ugf_op{$op}_{$copy}_mhz = $&ugf_mhz"
      echo "pm_op{$op}_{$copy}_deg = $&pm"
      if $&pm < $pm_min
        set pm_min = $&pm
      end
    else
      echo "op-amp $op in {$copy}: no unity-gain crossing found, no figure printed"
      set missing = 1
    end
    unlet ratio_v ratio_i loop loop_db loop_deg
  end
end

if $missing = 0
  echo "pm_min_deg = $pm_min"
else
  echo "pm_min_deg not printed, because a position has no figure"
end
.endc

.end
