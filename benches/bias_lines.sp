* Bias line voltages and capacitances with four enabled op-amps

VDD vdd 0 {vdd}
VSS vss 0 0
XBIAS vbn vbnc vbp vbpc vcm vdd vss biasgen

* four enabled op-amps on the lines, followers of VCM into 2 pF, as in the start-up bench
XU1 vcm out1 out1 vdd vss vbn vbnc vbp vbpc vdd vss opamp
XU2 vcm out2 out2 vdd vss vbn vbnc vbp vbpc vdd vss opamp
XU3 vcm out3 out3 vdd vss vbn vbnc vbp vbpc vdd vss opamp
XU4 vcm out4 out4 vdd vss vbn vbnc vbp vbpc vdd vss opamp
XCL1 out1 vss cap_cmim w=36.5u l=36.5u
XCL2 out2 vss cap_cmim w=36.5u l=36.5u
XCL3 out3 vss cap_cmim w=36.5u l=36.5u
XCL4 out4 vss cap_cmim w=36.5u l=36.5u

* test currents, switched on one line at a time
IVBN vss vbn dc 0 ac 0
IVBNC vss vbnc dc 0 ac 0
IVBP vss vbp dc 0 ac 0
IVBPC vss vbpc dc 0 ac 0

.nodeset v(xbias.core_n)=0.75 v(xbias.core_p)={vdd-1.1}

.control
set num_threads=1
save vbn vbnc vbp vbpc

op
let vbn_v = v(vbn)
let vbnc_v = v(vbnc)
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"

* Take each line's capacitance from its admittance at 1 MHz, where the decoupling is well
* above the diode's conductance and far below the channel's RC corner.
foreach line vbn vbnc vbp vbpc
  alter @i{$line}[acmag] = 1
  ac lin 1 1meg 1meg
  let admittance = 1 / v({$line})
  let line_pf = 1e12 * imag(admittance) / (2 * pi * 1e6)
  echo "{$line}_pf = $&line_pf"
  alter @i{$line}[acmag] = 0
end
.endc

.end
