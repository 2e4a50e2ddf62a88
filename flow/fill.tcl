# fill cells ahead of detailed routing, so that the router works around them
filler_placement $::env(FILL_CELLS)
check_placement
