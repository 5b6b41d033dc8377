# Yosys: a SAT proof that the mapped netlist equals the behavioural model on every input.
yosys -import

foreach name {BLOCK_TOP BLOCK_NETLIST CELL_MODELS MODEL_TOP BLOCK_MODEL BLOCK_INCLUDE} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        puts stderr "block proof: $name is not set"
        exit 2
    }
    set $name $::env($name)
}

# GATE AND MODEL
read_verilog $BLOCK_NETLIST
# A Liberty file gives a module for each cell from its function. The kit's clock gates have no
# function on GCLK and are skipped, and a skipped cell that the netlist uses stops the hierarchy check.
foreach model $CELL_MODELS {
    if {[file extension $model] eq ".lib"} {
        read_liberty -ignore_miss_func $model
    } else {
        read_verilog -specify $model
    }
}
delete t:\$specify2 t:\$specify3 t:\$specrule
foreach file $BLOCK_MODEL {
    read_verilog -I$BLOCK_INCLUDE $file
}
hierarchy -check
yosys proc

# PROOF
# With no time-out, sat either proves the miter or stops on a counterexample, and both end the run.
miter -equiv -flatten -make_assert $MODEL_TOP $BLOCK_TOP miter
hierarchy -top miter
sat -verify -prove-asserts -show-ports miter
