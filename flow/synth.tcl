# Controller to sky130_fd_sc_hd cells, for the power and sleep benches and the flow
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(SYNTH_OUT)

read_liberty -lib $liberty
read_slang -D BASQ_STDCELL rtl/basq_clkgate.sv rtl/basq_ctrl.sv --top basq_ctrl
hierarchy -top basq_ctrl
synth -top basq_ctrl -flatten
dfflibmap -liberty $liberty
# low-power isolation cells are left to the power flow
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
# drop internal aliases first, so that buffers go only where one net drives two ports
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_2 A X
stat -liberty $liberty
write_verilog -noattr -noexpr $out
