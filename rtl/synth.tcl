set liberty $::env(LIBERTY)
set build $::env(BUILD)

yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv
yosys synth -flatten -top sequencer

# map to kit cells
# the low-power cells need a second supply and the probe cells are not logic, so keep both out.
yosys dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys abc -D 2500 -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys opt_clean -purge
yosys check -assert

# reports and netlists
yosys tee -o $build/sequencer_cells.txt stat -liberty $liberty
yosys write_verilog -noattr $build/sequencer_gates.v
yosys write_json $build/sequencer.json
