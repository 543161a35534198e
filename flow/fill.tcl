# Fill cells go in before detailed routing, so the router sees them and leaves the rows clean.
filler_placement $::env(FILL_CELLS)
check_placement
