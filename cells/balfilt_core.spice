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

.ends balfilt_core
