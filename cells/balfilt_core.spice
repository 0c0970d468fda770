* balfilt analog core
.subckt balfilt_core VIN VOUT VCM P1R P2R SHR HOLDR VDD VDDD VSS

* phases
Xphase P1R P2R SHR HOLDR sh shb p1 p1b p2 p2b en enb VDD VDDD VSS phasegen

* bias lines and VCM
Xbias vbn vbnc vbp vbpc VCM VDD VSS biasgen

* sample and hold
Xsh VIN held sh shb VDD VSS sh

* section 1
Xbq1 held x11 o11 x12 o12 VCM p1 p1b p2 p2b VDD VSS biquad1
Xop11 VCM x11 o11 en enb vbn vbnc vbp vbpc VDD VSS opamp
Xop12 VCM x12 o12 en enb vbn vbnc vbp vbpc VDD VSS opamp

* section 2
Xbq2 o12 x21 o21 x22 VOUT VCM p1 p1b p2 p2b VDD VSS biquad2
Xop21 VCM x21 o21 en enb vbn vbnc vbp vbpc VDD VSS opamp
Xop22 VCM x22 VOUT en enb vbn vbnc vbp vbpc VDD VSS opamp

* estimated wire loads of the routes between blocks
* phase and enable lines run past both sections, about 400 um each
XW1 p1 VSS cparasitic c=60f
XW2 p1b VSS cparasitic c=60f
XW3 p2 VSS cparasitic c=60f
XW4 p2b VSS cparasitic c=60f
XW5 en VSS cparasitic c=60f
XW6 enb VSS cparasitic c=60f
XW7 sh VSS cparasitic c=20f
XW8 shb VSS cparasitic c=20f
* bias lines reach all four op-amps
XW9 vbn VSS cparasitic c=40f
XW10 vbnc VSS cparasitic c=40f
XW11 vbp VSS cparasitic c=40f
XW12 vbpc VSS cparasitic c=40f
XW13 VCM VSS cparasitic c=80f
* section 1 output to section 2, and the output pin
XW14 o12 VSS cparasitic c=30f
XW15 VOUT VSS cparasitic c=30f
.ends balfilt_core
