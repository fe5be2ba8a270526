# ------------------------------------------------------------------------------
# global_route_pre.tcl    Skip the global router's pin-access pass
# ------------------------------------------------------------------------------

# Detailed routing runs its own pin access on every instance and does not reuse
# this one, which took about 4 minutes of the bench's 20, so it is dropped here.
# The global router then takes the pins from their shapes, as it did before
# the flow added the pass.
proc ::pin_access { args } {
    puts "pin_access skipped before global routing"
}
