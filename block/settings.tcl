# Settings of a block run, from the environment; a missing one stops the run.
proc block_settings {names} {
    foreach name $names {
        if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
            puts stderr "block flow: $name is not set"
            exit 2
        }
        uplevel 1 [list set $name $::env($name)]
    }
}
