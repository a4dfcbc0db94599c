# ----------------------------------------------------------------------------
# synth.tcl           Sequencer synthesis onto sg13g2_stdcell
# ----------------------------------------------------------------------------
# Run by the Makefile's `tcl scripts/synth.tcl` after it has read the RTL and
# set COUNT. read_slang is avoided because it folds the latch reset into the
# enable and data of a plain latch. read_verilog keeps it, so it maps to
# sg13g2_dllrq_1.

yosys -import

if {![info exists ::env(PDK_ROOT)]} {
  error "PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {![file readable $liberty]} {
  error "no Liberty at $liberty"
}

# ---- elaborate ----------------------------------------------------------------

read_liberty -lib $liberty
hierarchy -check -top sequencer
synth -top sequencer -flatten

# ---- map to the kit -----------------------------------------------------------

dfflibmap -liberty $liberty
abc -liberty $liberty
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# ---- check and write ----------------------------------------------------------

stat -liberty $liberty
check -assert -mapped
write_verilog -noattr build/sequencer/sequencer.v
write_json build/sequencer/sequencer.json
