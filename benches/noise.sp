* Op-amp output noise at feedback factor 0.35 and 1 pF

* supply, bias generator and enable
VDD vdd 0 {vdd}
VSS vss 0 0
XBIAS vbn vbnc vbp vbpc vcm vdd vss biasgen
VEN en vss {vdd}
VENB enb vss 0

* input reference for .noise
VSIG inp vcm dc 0 ac 1

* Feedback factor 0.35 counts about 0.06 pF of op-amp input capacitance at INN. The load is
* 1 pF in all, of which Cf(1 - beta) comes from the feedback network.
XU inp inn out en enb vbn vbnc vbp vbpc vdd vss opamp
XCF out inn cap_cmim w=25.8u l=25.8u
XCS inn vss cap_cmim w=34.6u l=34.6u
XCL out vss cap_cmim w=15.2u l=15.2u

* Hold the DC level of INN with an inductor from OUT, because it is noiseless. A resistor
* large enough to leave the loop alone would add its own thermal noise at INN.
LDC out inn 1e6

.control
set num_threads=1
op
let out_offset_mv = (v(out) - v(vcm)) * 1e3
echo "out_offset_mv = $&out_offset_mv"

* feedback factor from the closed-loop gain
ac dec 10 1k 10G
meas ac noise_gain find vm(out) at=100k
let beta = 1 / noise_gain
echo "beta = $&beta"

* KLU must stay off, because it breaks .noise.
noise v(out) vsig dec 20 1k 10G 1
setplot noise2
let opamp_sampled_uvrms = onoise_total * 1e6
echo "opamp_sampled_uvrms = $&opamp_sampled_uvrms"
echo "op-amp noise from .noise in closed loop, to be sampled and folded with kT/C by the error model"

* Write every contribution, so that the post script can check each one for a negative density.
setplot noise1
set wr_vecnames
wrdata noise_spectra.txt all
.endc

.end
