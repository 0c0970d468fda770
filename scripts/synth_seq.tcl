# Synthesis of balfilt_seq to sg13g2 standard cells

yosys -import

# Keep temporary files in /tmp, since yosys-abc can hang elsewhere
set ::env(TMPDIR) /tmp

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/seq

# Read cells and elaborate
read_liberty -lib $liberty
read_slang rtl/balfilt_seq.sv
synth -top balfilt_seq -flatten

# Map flops and logic to kit cells
# The kit has no flop without reset, so plain flops become reset flops with
# RESET_B tied high.
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Tie constants through tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Check and write
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr build/seq/balfilt_seq.v
