yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/seq
file mkdir $out
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*}

# read
read_liberty -lib $liberty
read_slang --top gibmix_seq rtl/gibmix_seq.sv
hierarchy -check -top gibmix_seq

# generic synthesis
synth -top gibmix_seq -flatten

# map to the kit
dfflibmap -liberty $liberty {*}$dont_use
opt
abc -liberty $liberty {*}$dont_use

# tie cells
# The spare output of every conb_1 is given its own net, because the netlist
# writer treats any open pin as an error.
set tie_map [open $out/tie_map.v w]
puts $tie_map {
module \$__tie_hi (output Y);
    wire spare;
    sky130_fd_sc_hd__conb_1 _TECHMAP_REPLACE_ (.HI(Y), .LO(spare));
endmodule

module \$__tie_lo (output Y);
    wire spare;
    sky130_fd_sc_hd__conb_1 _TECHMAP_REPLACE_ (.HI(spare), .LO(Y));
endmodule
}
close $tie_map
hilomap -singleton -hicell \$__tie_hi Y -locell \$__tie_lo Y
techmap -map $out/tie_map.v
opt_clean -purge

# checks
check -assert
select -assert-none t:\$*
stat -liberty $liberty

# write
hierarchy -top gibmix_seq -purge_lib
write_verilog -noattr $out/gibmix_seq.v
write_json $out/gibmix_seq.json
