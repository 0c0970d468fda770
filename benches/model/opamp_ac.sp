* Op-amp and VCM small-signal admittances for the error model

* supply, bias generator and enable
VDD vdd 0 {vdd}
VSS vss 0 0
XBIAS vbn vbnc vbp vbpc vcm vdd vss biasgen
VEN en vss {vdd}
VENB enb vss 0

* The inductor closes the loop at DC only, so OUT sits at VCM. At AC the 1 F capacitors hold
* the far side of each test source still, so the sources see the short-circuit currents.
XU vcm inn out en enb vbn vbnc vbp vbpc vdd vss opamp
LDC load feedback 1e6
CHOLD feedback 0 1
CLOAD load 0 1
VIN inn feedback dc 0 ac 1
VOUT out load dc 0 ac 0
IVCM 0 vcm dc 0 ac 0

.control
set num_threads=1
op

* transconductance and input capacitance, output held
ac lin 1 1meg 1meg
let gm_ms = 1e3 * real(-i(vout))
let cin_ff = 1e15 * imag(-i(vin)) / (2 * pi * 1e6)
echo "gm_ms = $&gm_ms"
echo "cin_ff = $&cin_ff"

* output conductance and capacitance, input held
alter vin ac = 0
alter vout ac = 1
ac lin 1 1k 1k
let go_us = 1e6 * real(-i(vout))
echo "go_us = $&go_us"
ac lin 1 1meg 1meg
let cout_ff = 1e15 * imag(-i(vout)) / (2 * pi * 1e6)
echo "cout_ff = $&cout_ff"

* VCM admittance: divider conductance, and decoupling with one op-amp's gate
alter vout ac = 0
alter ivcm ac = 1
ac lin 1 1k 1k
let vcm_us = 1e6 * real(1 / v(vcm))
echo "vcm_us = $&vcm_us"
ac lin 1 5meg 5meg
let vcm_pf = 1e12 * imag(1 / v(vcm)) / (2 * pi * 5e6)
echo "vcm_pf = $&vcm_pf"
.endc

.end
