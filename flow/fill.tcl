# Fillers go in before detailed routing, so the router's own DRC sees them.
filler_placement $::env(FILL_CELLS)
check_placement
