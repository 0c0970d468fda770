* Bias generator start-up on a supply ramp

* The DC value serves the operating point, the ramp serves the transient.
VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
VSS vss 0 0
XBIAS vbn vbnc vbp vbpc vcm vdd vss biasgen

* conducting state for the reference operating point
.nodeset v(xbias.core_n)=0.75 v(xbias.core_p)={vdd-1.1}

.control
set num_threads=1
save vdd#branch

* reference current from a separate operating point at full supply
op
let final = -vdd#branch
let final_ua = 1e6 * final
set reference = $&final
echo "reference current $&final_ua uA from the operating point"

* Ramp from zero and find the last sample outside 5% of the reference.
tran 2n 20u 0 2n
let final = $reference
let final_ua = 1e6 * final
let current = -vdd#branch
let outside = abs(current - final) gt 0.05 * final
let settle_us = 1e6 * vecmax(time * outside)
let run_us = 1e6 * vecmax(time)
let end_ua = 1e6 * current[length(current) - 1]
if settle_us >= run_us
  echo "current did not settle within 5%: $&end_ua uA at the end against $&final_ua uA"
  let settle_us = run_us
end

echo "settle_us = $&settle_us"
echo "final_ua = $&final_ua"
.endc

.end
