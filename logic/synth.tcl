# cessa_ctrl to sky130_fd_sc_hd cells, for the power bench
set liberty $::env(LIBERTY)

yosys read_slang rtl/cessa_ctrl.sv --top cessa_ctrl
yosys hierarchy -top cessa_ctrl
yosys synth -top cessa_ctrl -flatten -nofsm
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys opt_clean
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets -ports
yosys opt_clean -purge
yosys tee -o build/logic/cessa_ctrl.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr build/logic/cessa_ctrl.v
