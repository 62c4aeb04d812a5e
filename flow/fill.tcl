# fill ahead of detailed routing, so the router sees the filler rails
filler_placement $::env(FILL_CELLS)
check_placement
