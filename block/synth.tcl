# Yosys: the block's RTL onto the row cells of one library; any other cell left stops the run.
yosys -import

foreach name {BLOCK_TOP BLOCK_RTL BLOCK_INCLUDE LIBERTY CELL_XOR2 CELL_XNOR2 CELL_INV CELL_TIE BLOCK_NETLIST} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        puts stderr "block synthesis: $name is not set"
        exit 2
    }
    set $name $::env($name)
}

read_liberty -lib $LIBERTY
foreach file $BLOCK_RTL {
    read_verilog -I$BLOCK_INCLUDE $file
}

# The parity trees are mapped module by module, so that an output that the RTL inverts keeps its
# inverter and ABC does not fold it into a copy of the last XOR.
synth -top $BLOCK_TOP
techmap -D XOR2=$CELL_XOR2 -D XNOR2=$CELL_XNOR2 -D INV=$CELL_INV -map [file join [file dirname [info script]] cells_map.v]
flatten
hilomap -hicell $CELL_TIE HI -locell $CELL_TIE LO
opt_clean -purge

tee -o [file rootname $BLOCK_NETLIST].stat stat -liberty $LIBERTY
select -assert-none t:* t:$CELL_XOR2 %d t:$CELL_XNOR2 %d t:$CELL_INV %d t:$CELL_TIE %d
write_verilog -noattr -noexpr -nohex -nodec $BLOCK_NETLIST
