# ==============================================================================
# synth.tcl                             counter onto the kit's standard cells
# ==============================================================================

yosys -import

set cells   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_slang rtl/counter.sv --top counter
read_liberty -lib $liberty
hierarchy -check -top counter
synth -top counter -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
tee -o build/rtl/counter_stat.txt stat -liberty $liberty
write_verilog -noattr build/rtl/counter_synth.v
write_json build/rtl/counter_synth.json
