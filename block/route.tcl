# Global and detailed routing of a placed block.
source [file join [file dirname [info script]] settings.tcl]
block_settings {BLOCK_RUN SEED ROUTE_ITERATIONS}

read_db $BLOCK_RUN/placed.odb

set_routing_layers -signal met1-met5
global_route -congestion_iterations 30

# The router stops at its first pin with no access point (DRT-0073); the log then holds the pins.
if {[catch {detailed_route -or_seed $SEED -droute_end_iter $ROUTE_ITERATIONS \
                -output_drc $BLOCK_RUN/route_drc.rpt -verbose 1} message]} {
    puts "block flow: detailed_route stopped: $message"
    exit 1
}

write_def $BLOCK_RUN/final.def
write_db $BLOCK_RUN/final.odb
