# kd_seq synthesis

yosys -import

# Keep abc's scratch files out of the source tree
set ::env(TMPDIR) /tmp

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set source  [expr {[info exists ::env(SEQ_RTL)] ? $::env(SEQ_RTL) : "rtl/kd_seq.sv"}]
set netlist [expr {[info exists ::env(SEQ_JSON)] ? $::env(SEQ_JSON) : "build/rtl/kd_seq.json"}]

# Read the kit cells as black boxes, then the design
read_liberty -lib $liberty
read_slang $source --top kd_seq
hierarchy -check -top kd_seq

# Synthesise generic logic
synth -top kd_seq -flatten
opt_clean -purge

# Map flops and logic to the kit
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Tie constants to tie cells
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Report and write the netlist
check -assert
tee -o [file rootname $netlist].stat stat -liberty $liberty
write_json $netlist
