* Sequencer by d_cosim, with kit output buffers on transistors
* The synthesised netlist runs in Icarus as the Liberty functions of its kit cells.
* Its outputs leave through sg13g2_buf_2 cells on VDDD, so the phase generator sees real drivers.
.subckt balfilt_seq MCLK RSTN DUTY0 DUTY1 HOLD P1R P2R SHR HOLDR VDDD VSS

* One threshold at half VDDD. A band between in_low and in_high would pass each edge
* through X, and Verilog counts both 0 to X and X to 1 as rising edges.
Ain [MCLK RSTN DUTY0 DUTY1 HOLD] [mclk_d rstn_d duty0_d duty1_d hold_d] seq_in
.model seq_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)

Aseq [mclk_d rstn_d duty0_d duty1_d hold_d] [p1_d p2_d sh_d hold_out_d] seq_logic
.model seq_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/seq/balfilt_seq.vvp"])

* flop outputs, 100 ps edges
Aout [p1_d p2_d sh_d hold_out_d] [p1_q p2_q sh_q hold_q] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)

Xb1 P1R p1_q VDDD VSS sg13g2_buf_2
Xb2 P2R p2_q VDDD VSS sg13g2_buf_2
Xb3 SHR sh_q VDDD VSS sg13g2_buf_2
Xb4 HOLDR hold_q VDDD VSS sg13g2_buf_2
.ends balfilt_seq
