* Op-amp loop gain at feedback factor 0.5 and 2 pF

.include $ROOT/cells/biasgen.spice

* supply, bias generator and enable
VDD vdd 0 {vdd}
VSS vss 0 0
XBIAS vbn vbnc vbp vbpc vcm vdd vss biasgen
VEN en vss {vdd}
VENB enb vss 0

* feedback network and load
XU vcm inn out en enb vbn vbnc vbp vbpc vdd vss opamp
XCF out feedback cap_cmim w=25.8u l=25.8u
XCS feedback vss cap_cmim w=25.8u l=25.8u
XCL out vss cap_cmim w=36.5u l=36.5u

* Break the loop at INN for voltage and current injection (Middlebrook).
* The inductor only sets the DC level of the floating feedback node.
LDC out feedback 1e6
VINJ inn feedback dc 0 ac 0
IINJ vss feedback dc 0 ac 0

.control
set num_threads=1
op

* voltage injection, then current injection
alter VINJ acmag=1
alter IINJ acmag=0
ac dec 40 1k 10G
alter VINJ acmag=0
alter IINJ acmag=1
ac dec 40 1k 10G

* combine the two return ratios
let ratio_v = -ac1.v(feedback) / ac1.v(inn)
let ratio_i = -(1 + vinj#branch) / vinj#branch
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let gain_db = db(ac1.v(out) / ac1.v(inn))

meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf
meas ac gain_low find gain_db at=1k
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
let dc_gain_db = gain_low

echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc

.end
