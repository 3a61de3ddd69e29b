yosys -import

foreach name {PDK_ROOT SYNTH_TOP} {
  if {![info exists ::env($name)]} {
    puts stderr "synth.tcl: $name is not set"
    exit 1
  }
}
set top $::env(SYNTH_TOP)
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/seq
if {![file exists rtl/$top.sv]} {
  puts stderr "synth.tcl: rtl/$top.sv not found"
  exit 1
}

# READ
read_liberty -lib $liberty
read_slang rtl/$top.sv --top $top

# MAP
synth -top $top -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# TIES AND PORT BUFFERS
# The sequencer's sample is track itself, and a SPICE subcircuit cannot give one node two port names.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# CHECK AND WRITE
check -assert
tee -q -o $out/${top}_stat.txt stat -liberty $liberty

set stat [read [open $out/${top}_stat.txt]]
if {![regexp -line {^\s*(\d+)\s+\S+\s+cells$} $stat -> cells]} {
  puts stderr "synth.tcl: no cell count in $out/${top}_stat.txt"
  exit 1
}
puts "$top: $cells kit cells"
if {[info exists ::env(SYNTH_MAX_CELLS)] && $cells > $::env(SYNTH_MAX_CELLS)} {
  puts stderr "synth.tcl: $top maps to $cells kit cells, more than the $::env(SYNTH_MAX_CELLS) allowed"
  exit 1
}

write_json $out/$top.json
write_verilog -noattr $out/${top}_gates.v
