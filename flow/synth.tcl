# ===========================================================================
# synth.tcl    Phase generator synthesis onto the kit's cells
# ===========================================================================

set liberty $::env(LIBERTY)

yosys read_slang rtl/fultap_phase.sv --top fultap_phase
yosys synth -top fultap_phase -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys write_verilog -noattr $::env(NETLIST)
yosys stat -liberty $liberty
