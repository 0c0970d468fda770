# Cell functions of the synthesised sequencer, for d_cosim in Icarus

yosys -import
set ::env(TMPDIR) /tmp

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Read each kit cell as its Liberty function, then flatten the netlist into them.
# This keeps the kit's primitive tables and timing blocks out of the netlist that
# d_cosim loads. The reset test runs the kit's own Verilog models instead.
read_liberty -ignore_miss_func $liberty
read_verilog build/seq/balfilt_seq.v
hierarchy -top balfilt_seq
flatten
opt_clean
write_verilog -noattr build/seq/balfilt_seq_flat.v
