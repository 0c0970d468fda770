* balfilt top level
.subckt balfilt VIN VOUT VCM MCLK RSTN DUTY0 DUTY1 HOLD VDD VDDD VSS

* sequencer
Xseq MCLK RSTN DUTY0 DUTY1 HOLD p1r p2r shr holdr VDDD VSS balfilt_seq

* analog core
Xcore VIN VOUT VCM p1r p2r shr holdr VDD VDDD VSS balfilt_core

* estimated wire loads of the logic inputs from their pads
XW1 MCLK VSS cparasitic c=50f
XW2 RSTN VSS cparasitic c=20f
XW3 DUTY0 VSS cparasitic c=20f
XW4 DUTY1 VSS cparasitic c=20f
XW5 HOLD VSS cparasitic c=20f
.ends balfilt
