* Op-amp loop gain at its three lightest filter positions

* supply, bias generator and enable
VDD vdd 0 {vdd}
VSS vss 0 0
XBIAS vbn vbnc vbp vbpc vcm vdd vss biasgen
VEN en vss {vdd}
VENB enb vss 0

* Feedback factors count 0.16 pF of op-amp input capacitance at INN. Each load is the total
* at the output less Cf(1 - beta), which the feedback network already puts there.

* op-amp 21 in P1, beta 0.6, 0.6 pF
XU21 vcm inn21 out21 en enb vbn vbnc vbp vbpc vdd vss opamp
XCF21 out21 feedback21 cap_cmim w=25.8u l=25.8u
XCS21 feedback21 vss cap_cmim w=18.4u l=18.4u
XCL21 out21 vss cap_cmim w=11.5u l=11.5u
LDC21 out21 feedback21 1e6
VINJ21 inn21 feedback21 dc 0 ac 0
IINJ21 vss feedback21 dc 0 ac 0

* op-amp 11 in P1, beta 0.5, 0.7 pF
XU11 vcm inn11 out11 en enb vbn vbnc vbp vbpc vdd vss opamp
XCF11 out11 feedback11 cap_cmim w=25.8u l=25.8u
XCS11 feedback11 vss cap_cmim w=23.6u l=23.6u
XCL11 out11 vss cap_cmim w=11.5u l=11.5u
LDC11 out11 feedback11 1e6
VINJ11 inn11 feedback11 dc 0 ac 0
IINJ11 vss feedback11 dc 0 ac 0

* op-amp 12 in P2, beta 0.74, 2.4 pF
XU12 vcm inn12 out12 en enb vbn vbnc vbp vbpc vdd vss opamp
XCF12 out12 feedback12 cap_cmim w=25.8u l=25.8u
XCS12 feedback12 vss cap_cmim w=11.2u l=11.2u
XCL12 out12 vss cap_cmim w=37.7u l=37.7u
LDC12 out12 feedback12 1e6
VINJ12 inn12 feedback12 dc 0 ac 0
IINJ12 vss feedback12 dc 0 ac 0

.control
set num_threads=1
op

* The three loops share only the decoupled bias lines, so they are injected together.
alter VINJ21 acmag=1
alter VINJ11 acmag=1
alter VINJ12 acmag=1
ac dec 40 1k 10G
alter VINJ21 acmag=0
alter VINJ11 acmag=0
alter VINJ12 acmag=0
alter IINJ21 acmag=1
alter IINJ11 acmag=1
alter IINJ12 acmag=1
ac dec 40 1k 10G

* op-amp 21
let ratio_v = -ac1.v(feedback21) / ac1.v(inn21)
let ratio_i = -(1 + vinj21#branch) / vinj21#branch
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf21 when loop_db=0 fall=1
meas ac phase21 find loop_deg at=ugf21

* op-amp 11
let ratio_v = -ac1.v(feedback11) / ac1.v(inn11)
let ratio_i = -(1 + vinj11#branch) / vinj11#branch
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf11 when loop_db=0 fall=1
meas ac phase11 find loop_deg at=ugf11

* op-amp 12
let ratio_v = -ac1.v(feedback12) / ac1.v(inn12)
let ratio_i = -(1 + vinj12#branch) / vinj12#branch
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf12 when loop_db=0 fall=1
meas ac phase12 find loop_deg at=ugf12

let pm_op21_p1_deg = 180 + phase21
let pm_op11_p1_deg = 180 + phase11
let pm_op12_p2_deg = 180 + phase12
let ugf21_mhz = ugf21 / 1e6
let ugf11_mhz = ugf11 / 1e6
let ugf12_mhz = ugf12 / 1e6
echo "unity-gain frequencies $&ugf21_mhz, $&ugf11_mhz and $&ugf12_mhz MHz"
echo "pm_op21_p1_deg = $&pm_op21_p1_deg"
echo "pm_op11_p1_deg = $&pm_op11_p1_deg"
echo "pm_op12_p2_deg = $&pm_op12_p2_deg"
.endc

.end
