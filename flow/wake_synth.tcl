# Irisum wake-up sequencer synthesis
#
# Usage: TMPDIR=/tmp yosys -c flow/wake_synth.tcl
# Run it from the project root. It writes build/wake/irisum_wake.json and .v.

yosys -import

set root [pwd]
set build_dir $root/build/wake
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir $build_dir

# Keep away from cells with extra supply pins or no plain function
set dont_use {*lpflow* *probe* *clkinv* *clkbuf* *dlygate* *dlymetal* *dlxb* *dlxt* *dlxn* *sdf* *edf* *fa_* *ha_* *maj3* *tap* *decap* *fill* *conb*}
set dont_use_args {}
foreach pattern $dont_use {
  lappend dont_use_args -dont_use $pattern
}

# Read the cells and the design
read_liberty -lib $liberty
read_slang $root/rtl/irisum_wake.sv --top irisum_wake
hierarchy -check -top irisum_wake

# Keep the hand-chosen state codes: fsm recoding would change the unused codes
synth -top irisum_wake -flatten -nofsm

# Map flops, then logic
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt -purge
opt_clean -purge

# Tie off any constant with the kit tie cell
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Report and write
check -assert
tee -o $build_dir/irisum_wake.stat stat -liberty $liberty
write_json $build_dir/irisum_wake.json
write_verilog -noattr -noexpr $build_dir/irisum_wake.v
