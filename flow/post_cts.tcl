# ---------------------------------------------------------------------------
# post_cts.tcl  Hold repair once the clock tree is built
# ---------------------------------------------------------------------------

# Setup is left to the floorplan's repair. The encoder's paths cannot be
# brought in by sizing, and a setup repair after the tree moved them by about
# 1 ns in three minutes.
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -verbose
detailed_placement
check_placement -verbose
