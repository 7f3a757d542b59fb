# ------------------------------------------------------------------
# synth_ctrl.tcl  map ctrl.sv onto sg13g2 standard cells
# ------------------------------------------------------------------

# Run from the project root: yosys -c scripts/synth_ctrl.tcl

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output  build/ctrl
file mkdir $output

# ------------------------------------------------------------------
# Read
# ------------------------------------------------------------------

read_liberty -lib $liberty
read_slang rtl/ctrl.sv --top ctrl
hierarchy -check -top ctrl

# ------------------------------------------------------------------
# Map
# ------------------------------------------------------------------

synth -top ctrl -flatten
dfflibmap -liberty $liberty

# Clock gates, delay cells and special cells are left out of the mapper's
# choice. The RTL instantiates those it needs by name.
abc -liberty $liberty -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 \
    -dont_use sg13g2_dlygate4sd1_1 -dont_use sg13g2_dlygate4sd2_1 \
    -dont_use sg13g2_dlygate4sd3_1 -dont_use sg13g2_sighold \
    -dont_use sg13g2_antennanp
opt_clean -purge

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# ------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------

check -assert -mapped
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output/ctrl.v
