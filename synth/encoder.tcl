# Encoder to sky130_fd_sc_hd cells, for the whole-circuit decks
set liberty $::env(ENCODER_LIB)
set out $::env(ENCODER_OUT)

yosys read_slang rtl/glevo_encoder.sv --top glevo_encoder
yosys synth -top glevo_encoder -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys tee -o $out/synth_stat.txt stat -liberty $liberty
yosys write_json $out/glevo_encoder.json
yosys write_verilog -noattr $out/glevo_encoder.v
