* Bias generator start-up on a supply ramp

* The DC value serves the operating point, the ramp serves the transient.
VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
VSS vss 0 0
XBIAS vbn vbnc vbp vbpc vcm vdd vss biasgen

* four enabled op-amps on the lines, followers of VCM into 2 pF, as the filter loads them
XU1 vcm out1 out1 vdd vss vbn vbnc vbp vbpc vdd vss opamp
XU2 vcm out2 out2 vdd vss vbn vbnc vbp vbpc vdd vss opamp
XU3 vcm out3 out3 vdd vss vbn vbnc vbp vbpc vdd vss opamp
XU4 vcm out4 out4 vdd vss vbn vbnc vbp vbpc vdd vss opamp
XCL1 out1 vss cap_cmim w=36.5u l=36.5u
XCL2 out2 vss cap_cmim w=36.5u l=36.5u
XCL3 out3 vss cap_cmim w=36.5u l=36.5u
XCL4 out4 vss cap_cmim w=36.5u l=36.5u

* conducting state for the reference operating point
.nodeset v(xbias.core_n)=0.75 v(xbias.core_p)={vdd-1.1}

.control
set num_threads=1

* Read the tail and one top source of op-amp 1 as device currents, because neither reaches
* a pin on its own. The names are those of the op-amp schematic.
save @n.xu1.xmt.nsg13_hv_nmos[ids] @n.xu1.xp1.nsg13_hv_pmos[ids] vbn vbnc vbp vbpc

* reference currents and lines from a separate operating point at full supply
op
let tail_final = abs(@n.xu1.xmt.nsg13_hv_nmos[ids])
let top_final = abs(@n.xu1.xp1.nsg13_hv_pmos[ids])
let tail_final_ua = 1e6 * tail_final
let top_final_ua = 1e6 * top_final
set tail_reference = $&tail_final
set top_reference = $&top_final
set vbn_reference = $&vbn
set vbnc_reference = $&vbnc
set vbp_reference = $&vbp
set vbpc_reference = $&vbpc
echo "reference tail $&tail_final_ua uA, top source $&top_final_ua uA from the operating point"

* ramp from zero
* Step limits of 2 ns and 1 ns each stopped one mismatch sample where the boost ends (timestep too small).
tran 2n 20u 0 0.5n
let run_us = 1e6 * vecmax(time)
if run_us < 19.99
  echo "error: the transient stopped at $&run_us us of 20 us"
  quit
end

* Find the last sample outside 5% of each reference current.
let tail_final = $tail_reference
let top_final = $top_reference
let tail_final_ua = 1e6 * tail_final
let top_final_ua = 1e6 * top_final
let tail = abs(@n.xu1.xmt.nsg13_hv_nmos[ids])
let top = abs(@n.xu1.xp1.nsg13_hv_pmos[ids])
let tail_outside = abs(tail - tail_final) gt 0.05 * tail_final
let top_outside = abs(top - top_final) gt 0.05 * top_final
let tail_us = 1e6 * vecmax(time * tail_outside)
let top_us = 1e6 * vecmax(time * top_outside)
let settle_us = max(tail_us, top_us)
if settle_us >= run_us - 0.01
  let tail_end_ua = 1e6 * tail[length(tail) - 1]
  let top_end_ua = 1e6 * top[length(top) - 1]
  echo "currents did not settle within 5%: tail $&tail_end_ua uA against $&tail_final_ua uA, top source $&top_end_ua uA against $&top_final_ua uA"
  let settle_us = run_us
end

* Find the last sample of each line outside 5 mV of its reference.
let vbn_outside = abs(vbn - $vbn_reference) gt 5m
let vbnc_outside = abs(vbnc - $vbnc_reference) gt 5m
let vbp_outside = abs(vbp - $vbp_reference) gt 5m
let vbpc_outside = abs(vbpc - $vbpc_reference) gt 5m
let vbn_us = 1e6 * vecmax(time * vbn_outside)
let vbnc_us = 1e6 * vecmax(time * vbnc_outside)
let vbp_us = 1e6 * vecmax(time * vbp_outside)
let vbpc_us = 1e6 * vecmax(time * vbpc_outside)
let lines_us = max(max(vbn_us, vbnc_us), max(vbp_us, vbpc_us))

echo "settle_us = $&settle_us"
echo "tail_us = $&tail_us"
echo "top_us = $&top_us"
echo "tail_final_ua = $&tail_final_ua"
echo "top_final_ua = $&top_final_ua"
echo "vbn_us = $&vbn_us"
echo "vbnc_us = $&vbnc_us"
echo "vbp_us = $&vbp_us"
echo "vbpc_us = $&vbpc_us"
echo "lines_us = $&lines_us"
.endc

.end
