# ==============================================================================
# synth.tcl: ctrl mapped to sg13g2 cells for SPICE
# ==============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output  build/ctrl/ctrl_mapped.v

# elaborate
read_liberty -lib $liberty
read_slang rtl/ctrl.sv --top ctrl
hierarchy -check -top ctrl
synth -flatten -top ctrl

# map
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_merge -share_all
opt_clean -purge

# constants and port feedthroughs
# Every net must end on a cell pin, because the SPICE writer knows no assign.
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# check and write
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
