* Op-amp DC gain over the output range

* supply, bias generator and enable
VDD vdd 0 {vdd}
VSS vss 0 0
XBIAS vbn vbnc vbp vbpc vcm vdd vss biasgen
VEN en vss {vdd}
VENB enb vss 0

* feedback factor 0.5 and 2 pF, as in the loop-gain bench
XU vcm inn out en enb vbn vbnc vbp vbpc vdd vss opamp
XCF out feedback cap_cmim w=25.8u l=25.8u
XCS feedback vss cap_cmim w=25.8u l=25.8u
XCL out vss cap_cmim w=36.5u l=36.5u

* The inductor closes the loop at DC only. The offset in series with INN sets the output
* level, and the small signal across it gives the open-loop gain at that level.
LDC out feedback 1e6
VSET inn feedback dc 0 ac 1

.control
set num_threads=1
set gain_min = 1000

* Step the output from VCM - 0.35 V to VCM + 0.35 V
foreach offset 0.35 0.30 0.25 0.20 0.15 0.10 0.05 0 -0.05 -0.10 -0.15 -0.20 -0.25 -0.30 -0.35
  alter VSET dc = $offset
  op
  let level_mv = 1000 * (v(out) - v(vcm))
  set level = $&level_mv
  ac lin 1 100 100
  let gain_point = db(v(out) / v(inn))
  set gain = $&gain_point
  echo "output at VCM + $level mV: gain $gain dB"
  if $gain < $gain_min
    set gain_min = $gain
  end
  if $offset = 0.35
    set gain_low_end = $gain
  end
  if $offset = -0.35
    set gain_high_end = $gain
  end
end

echo "gain_low_end_db = $gain_low_end"
echo "gain_high_end_db = $gain_high_end"
echo "gain_min_db = $gain_min"
.endc

.end
