# Fill before detailed routing

# Fill cells go in ahead of the router so that it routes around them. The list has no decap cell.
filler_placement $::env(FILL_CELLS)
check_placement
