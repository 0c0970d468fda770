* Op-amp wake from full off

.option reltol=1e-4

* supply and bias generator
VDD vdd 0 {vdd}
VSS vss 0 0
XBIAS vbn vbnc vbp vbpc vcm vdd vss biasgen

* bias enable from a 50 ohm source with 1 ns edges, through an inverter pair sized for four op-amps
VDRIVE drive_source vss pwl(0 {vdd} 100n {vdd} 101n 0 135n 0 136n {vdd})
RDRIVE drive_source drive 50
XIAP enb drive vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XIAN enb drive vss vss sg13_hv_nmos w=16u l=0.6u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XIBP en enb vdd vdd sg13_hv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
XIBN en enb vss vss sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XWEN en vss cparasitic c=100f
XWENB enb vss cparasitic c=100f

* Step the input at the wake edge, so the output must move 0.5 V in the first on-phase.
* Before that, the output is set to VCM - 0.25 V while the op-amps are still on.
VSTEP step_source vss pwl(0 {vdd/2} 50n {vdd/2} 51n {vdd/2+0.25} 135n {vdd/2+0.25} 136n {vdd/2-0.25})
RSTEP step_source step 50
VRESET reset vss pwl(0 {vdd} 40n {vdd} 41n 0)

* four op-amps on one bias generator, all switching, feedback factor 0.5 and 2 pF each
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
save v(out1) v(en) v(vdd) v(vbn) v(vbnc) v(vbp) v(vbpc)
tran 20p 400n 0 50p

* find the wake edge at half supply
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran t_wake when v(en)=$&half rise=1 td=120n
let t_check = t_wake + 15n
let t_before = t_wake - 1n

* compare with the end of a 260 ns on-phase
meas tran v_check find v(out1) at=$&t_check
meas tran v_final find v(out1) at=395n
meas tran v_held find v(out1) at=99n
let error_mv = 1000 * abs(v_check - v_final)
let step_mv = 1000 * (v_final - v_held)
let edge_ns = 1e9 * t_wake
echo "wake edge at $&edge_ns ns, output step $&step_mv mV"

* largest move of any bias line from its value just before the edge
meas tran vbn_before find v(vbn) at=$&t_before
meas tran vbnc_before find v(vbnc) at=$&t_before
meas tran vbp_before find v(vbp) at=$&t_before
meas tran vbpc_before find v(vbpc) at=$&t_before
let move_vbn = abs(v(vbn) - vbn_before)
let move_vbnc = abs(v(vbnc) - vbnc_before)
let move_vbp = abs(v(vbp) - vbp_before)
let move_vbpc = abs(v(vbpc) - vbpc_before)
meas tran kick_vbn max move_vbn from=$&t_before to=$&t_check
meas tran kick_vbnc max move_vbnc from=$&t_before to=$&t_check
meas tran kick_vbp max move_vbp from=$&t_before to=$&t_check
meas tran kick_vbpc max move_vbpc from=$&t_before to=$&t_check
let bias_kick_mv = 1000 * max(max(kick_vbn, kick_vbnc), max(kick_vbp, kick_vbpc))

echo "error_mv = $&error_mv"
echo "bias_kick_mv = $&bias_kick_mv"
.endc

.end
