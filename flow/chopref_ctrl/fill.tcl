# Fill ahead of the router
# The fill goes in before detailed routing rather than after it, so that the router sees it and
# its violation count covers the filled rows.
filler_placement $::env(FILL_CELLS)
check_placement
