yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/seq

# READ
read_liberty -lib $liberty
read_slang rtl/khobridge_sequencer.sv --top khobridge_sequencer

# MAP
synth -top khobridge_sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# TIES AND PORT BUFFERS
# sample is track itself, and a SPICE subcircuit cannot give one node two port names.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# CHECK AND WRITE
check -assert
tee -o $out/khobridge_sequencer_stat.txt stat -liberty $liberty
write_json $out/khobridge_sequencer.json
write_verilog -noattr $out/khobridge_sequencer_gates.v
