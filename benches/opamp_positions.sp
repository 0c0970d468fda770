* Op-amp loop gain at every position of the filter, in P1 and in P2

* supply
VDD vdd 0 {vdd}
VSS vss 0 0

* filter held in P1, with its own bias generator
VP1_p1 p1_p1 vss {vdd}
VP1B_p1 p1b_p1 vss 0
VP2_p1 p2_p1 vss 0
VP2B_p1 p2b_p1 vss {vdd}
VEN_p1 en_p1 vss {vdd}
VENB_p1 enb_p1 vss 0
XBIAS_p1 vbn_p1 vbnc_p1 vbp_p1 vbpc_p1 vcm_p1 vdd vss biasgen
XWVBN_p1 vbn_p1 vss cparasitic c=40f
XWVBNC_p1 vbnc_p1 vss cparasitic c=40f
XWVBP_p1 vbp_p1 vss cparasitic c=40f
XWVBPC_p1 vbpc_p1 vss cparasitic c=40f
XWVCM_p1 vcm_p1 vss cparasitic c=80f

* The hold node keeps its 3 pF with the S/H open. The inductor only sets its DC level.
XSH_p1 vcm_p1 held_p1 vss vdd vdd vss sh
LHELD_p1 vcm_p1 held_p1 1e6

XBQ1_p1 held_p1 x11_p1 o11_p1 x12_p1 o12_p1 vcm_p1 p1_p1 p1b_p1 p2_p1 p2b_p1 vdd vss biquad1
XBQ2_p1 o12_p1 x21_p1 o21_p1 x22_p1 out_p1 vcm_p1 p1_p1 p1b_p1 p2_p1 p2b_p1 vdd vss biquad2
XWO12_p1 o12_p1 vss cparasitic c=30f
XWOUT_p1 out_p1 vss cparasitic c=30f
XLOAD_p1 out_p1 vss cap_cmim w=36.5u l=36.5u

XU11_p1 vcm_p1 inn11_p1 o11_p1 en_p1 enb_p1 vbn_p1 vbnc_p1 vbp_p1 vbpc_p1 vdd vss opamp
LDC11_p1 o11_p1 x11_p1 1e6
VINJ11_p1 inn11_p1 x11_p1 dc 0 ac 0
IINJ11_p1 vss x11_p1 dc 0 ac 0

XU12_p1 vcm_p1 inn12_p1 o12_p1 en_p1 enb_p1 vbn_p1 vbnc_p1 vbp_p1 vbpc_p1 vdd vss opamp
LDC12_p1 o12_p1 x12_p1 1e6
VINJ12_p1 inn12_p1 x12_p1 dc 0 ac 0
IINJ12_p1 vss x12_p1 dc 0 ac 0

XU21_p1 vcm_p1 inn21_p1 o21_p1 en_p1 enb_p1 vbn_p1 vbnc_p1 vbp_p1 vbpc_p1 vdd vss opamp
LDC21_p1 o21_p1 x21_p1 1e6
VINJ21_p1 inn21_p1 x21_p1 dc 0 ac 0
IINJ21_p1 vss x21_p1 dc 0 ac 0

XU22_p1 vcm_p1 inn22_p1 out_p1 en_p1 enb_p1 vbn_p1 vbnc_p1 vbp_p1 vbpc_p1 vdd vss opamp
LDC22_p1 out_p1 x22_p1 1e6
VINJ22_p1 inn22_p1 x22_p1 dc 0 ac 0
IINJ22_p1 vss x22_p1 dc 0 ac 0

* filter held in P2, with its own bias generator
VP1_p2 p1_p2 vss 0
VP1B_p2 p1b_p2 vss {vdd}
VP2_p2 p2_p2 vss {vdd}
VP2B_p2 p2b_p2 vss 0
VEN_p2 en_p2 vss {vdd}
VENB_p2 enb_p2 vss 0
XBIAS_p2 vbn_p2 vbnc_p2 vbp_p2 vbpc_p2 vcm_p2 vdd vss biasgen
XWVBN_p2 vbn_p2 vss cparasitic c=40f
XWVBNC_p2 vbnc_p2 vss cparasitic c=40f
XWVBP_p2 vbp_p2 vss cparasitic c=40f
XWVBPC_p2 vbpc_p2 vss cparasitic c=40f
XWVCM_p2 vcm_p2 vss cparasitic c=80f

* The hold node keeps its 3 pF with the S/H open. The inductor only sets its DC level.
XSH_p2 vcm_p2 held_p2 vss vdd vdd vss sh
LHELD_p2 vcm_p2 held_p2 1e6

XBQ1_p2 held_p2 x11_p2 o11_p2 x12_p2 o12_p2 vcm_p2 p1_p2 p1b_p2 p2_p2 p2b_p2 vdd vss biquad1
XBQ2_p2 o12_p2 x21_p2 o21_p2 x22_p2 out_p2 vcm_p2 p1_p2 p1b_p2 p2_p2 p2b_p2 vdd vss biquad2
XWO12_p2 o12_p2 vss cparasitic c=30f
XWOUT_p2 out_p2 vss cparasitic c=30f
XLOAD_p2 out_p2 vss cap_cmim w=36.5u l=36.5u

XU11_p2 vcm_p2 inn11_p2 o11_p2 en_p2 enb_p2 vbn_p2 vbnc_p2 vbp_p2 vbpc_p2 vdd vss opamp
LDC11_p2 o11_p2 x11_p2 1e6
VINJ11_p2 inn11_p2 x11_p2 dc 0 ac 0
IINJ11_p2 vss x11_p2 dc 0 ac 0

XU12_p2 vcm_p2 inn12_p2 o12_p2 en_p2 enb_p2 vbn_p2 vbnc_p2 vbp_p2 vbpc_p2 vdd vss opamp
LDC12_p2 o12_p2 x12_p2 1e6
VINJ12_p2 inn12_p2 x12_p2 dc 0 ac 0
IINJ12_p2 vss x12_p2 dc 0 ac 0

XU21_p2 vcm_p2 inn21_p2 o21_p2 en_p2 enb_p2 vbn_p2 vbnc_p2 vbp_p2 vbpc_p2 vdd vss opamp
LDC21_p2 o21_p2 x21_p2 1e6
VINJ21_p2 inn21_p2 x21_p2 dc 0 ac 0
IINJ21_p2 vss x21_p2 dc 0 ac 0

XU22_p2 vcm_p2 inn22_p2 out_p2 en_p2 enb_p2 vbn_p2 vbnc_p2 vbp_p2 vbpc_p2 vdd vss opamp
LDC22_p2 out_p2 x22_p2 1e6
VINJ22_p2 inn22_p2 x22_p2 dc 0 ac 0
IINJ22_p2 vss x22_p2 dc 0 ac 0

.control
set num_threads=1
op

* Inject one op-amp at a time, in both copies, by voltage and then by current
alter VINJ11_p1 acmag=1
alter VINJ11_p2 acmag=1
ac dec 40 1k 10G
alter VINJ11_p1 acmag=0
alter VINJ11_p2 acmag=0
alter IINJ11_p1 acmag=1
alter IINJ11_p2 acmag=1
ac dec 40 1k 10G
alter IINJ11_p1 acmag=0
alter IINJ11_p2 acmag=0
alter VINJ12_p1 acmag=1
alter VINJ12_p2 acmag=1
ac dec 40 1k 10G
alter VINJ12_p1 acmag=0
alter VINJ12_p2 acmag=0
alter IINJ12_p1 acmag=1
alter IINJ12_p2 acmag=1
ac dec 40 1k 10G
alter IINJ12_p1 acmag=0
alter IINJ12_p2 acmag=0
alter VINJ21_p1 acmag=1
alter VINJ21_p2 acmag=1
ac dec 40 1k 10G
alter VINJ21_p1 acmag=0
alter VINJ21_p2 acmag=0
alter IINJ21_p1 acmag=1
alter IINJ21_p2 acmag=1
ac dec 40 1k 10G
alter IINJ21_p1 acmag=0
alter IINJ21_p2 acmag=0
alter VINJ22_p1 acmag=1
alter VINJ22_p2 acmag=1
ac dec 40 1k 10G
alter VINJ22_p1 acmag=0
alter VINJ22_p2 acmag=0
alter IINJ22_p1 acmag=1
alter IINJ22_p2 acmag=1
ac dec 40 1k 10G
alter IINJ22_p1 acmag=0
alter IINJ22_p2 acmag=0

* Combine the two return ratios of each position
let pm_min = 360
let ratio_v = -ac1.v(x11_p1) / ac1.v(inn11_p1)
let ratio_i = -(1 + ac2.vinj11_p1#branch) / ac2.vinj11_p1#branch
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf11_p1 when loop_db=0 fall=1
meas ac phase11_p1 find loop_deg at=ugf11_p1
let pm_op11_p1_deg = 180 + phase11_p1
let ugf_mhz = ugf11_p1 / 1e6
echo "op-amp 11 in P1: unity gain at $&ugf_mhz MHz"
echo "pm_op11_p1_deg = $&pm_op11_p1_deg"
let pm_min = min(pm_min, pm_op11_p1_deg)

let ratio_v = -ac1.v(x11_p2) / ac1.v(inn11_p2)
let ratio_i = -(1 + ac2.vinj11_p2#branch) / ac2.vinj11_p2#branch
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf11_p2 when loop_db=0 fall=1
meas ac phase11_p2 find loop_deg at=ugf11_p2
let pm_op11_p2_deg = 180 + phase11_p2
let ugf_mhz = ugf11_p2 / 1e6
echo "op-amp 11 in P2: unity gain at $&ugf_mhz MHz"
echo "pm_op11_p2_deg = $&pm_op11_p2_deg"
let pm_min = min(pm_min, pm_op11_p2_deg)

let ratio_v = -ac3.v(x12_p1) / ac3.v(inn12_p1)
let ratio_i = -(1 + ac4.vinj12_p1#branch) / ac4.vinj12_p1#branch
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf12_p1 when loop_db=0 fall=1
meas ac phase12_p1 find loop_deg at=ugf12_p1
let pm_op12_p1_deg = 180 + phase12_p1
let ugf_mhz = ugf12_p1 / 1e6
echo "op-amp 12 in P1: unity gain at $&ugf_mhz MHz"
echo "pm_op12_p1_deg = $&pm_op12_p1_deg"
let pm_min = min(pm_min, pm_op12_p1_deg)

let ratio_v = -ac3.v(x12_p2) / ac3.v(inn12_p2)
let ratio_i = -(1 + ac4.vinj12_p2#branch) / ac4.vinj12_p2#branch
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf12_p2 when loop_db=0 fall=1
meas ac phase12_p2 find loop_deg at=ugf12_p2
let pm_op12_p2_deg = 180 + phase12_p2
let ugf_mhz = ugf12_p2 / 1e6
echo "op-amp 12 in P2: unity gain at $&ugf_mhz MHz"
echo "pm_op12_p2_deg = $&pm_op12_p2_deg"
let pm_min = min(pm_min, pm_op12_p2_deg)

let ratio_v = -ac5.v(x21_p1) / ac5.v(inn21_p1)
let ratio_i = -(1 + ac6.vinj21_p1#branch) / ac6.vinj21_p1#branch
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf21_p1 when loop_db=0 fall=1
meas ac phase21_p1 find loop_deg at=ugf21_p1
let pm_op21_p1_deg = 180 + phase21_p1
let ugf_mhz = ugf21_p1 / 1e6
echo "op-amp 21 in P1: unity gain at $&ugf_mhz MHz"
echo "pm_op21_p1_deg = $&pm_op21_p1_deg"
let pm_min = min(pm_min, pm_op21_p1_deg)

let ratio_v = -ac5.v(x21_p2) / ac5.v(inn21_p2)
let ratio_i = -(1 + ac6.vinj21_p2#branch) / ac6.vinj21_p2#branch
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf21_p2 when loop_db=0 fall=1
meas ac phase21_p2 find loop_deg at=ugf21_p2
let pm_op21_p2_deg = 180 + phase21_p2
let ugf_mhz = ugf21_p2 / 1e6
echo "op-amp 21 in P2: unity gain at $&ugf_mhz MHz"
echo "pm_op21_p2_deg = $&pm_op21_p2_deg"
let pm_min = min(pm_min, pm_op21_p2_deg)

let ratio_v = -ac7.v(x22_p1) / ac7.v(inn22_p1)
let ratio_i = -(1 + ac8.vinj22_p1#branch) / ac8.vinj22_p1#branch
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf22_p1 when loop_db=0 fall=1
meas ac phase22_p1 find loop_deg at=ugf22_p1
let pm_op22_p1_deg = 180 + phase22_p1
let ugf_mhz = ugf22_p1 / 1e6
echo "op-amp 22 in P1: unity gain at $&ugf_mhz MHz"
echo "pm_op22_p1_deg = $&pm_op22_p1_deg"
let pm_min = min(pm_min, pm_op22_p1_deg)

let ratio_v = -ac7.v(x22_p2) / ac7.v(inn22_p2)
let ratio_i = -(1 + ac8.vinj22_p2#branch) / ac8.vinj22_p2#branch
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf22_p2 when loop_db=0 fall=1
meas ac phase22_p2 find loop_deg at=ugf22_p2
let pm_op22_p2_deg = 180 + phase22_p2
let ugf_mhz = ugf22_p2 / 1e6
echo "op-amp 22 in P2: unity gain at $&ugf_mhz MHz"
echo "pm_op22_p2_deg = $&pm_op22_p2_deg"
let pm_min = min(pm_min, pm_op22_p2_deg)

echo "pm_min_deg = $&pm_min"
.endc

.end
