# Synthesises tm_ctrl to the kit's sg13g2 standard cells (typical Liberty), for the macro's SPICE.
# Run from the project's root: yosys -c logic/synth.tcl. Writes build/logic/tm_ctrl.v.
yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/logic
read_liberty -lib $lib
read_slang rtl/tm_ctrl.sv
synth -top tm_ctrl -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
check -assert
stat -liberty $lib
write_verilog -noattr -noexpr build/logic/tm_ctrl.v
