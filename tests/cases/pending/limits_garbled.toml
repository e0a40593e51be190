[limits]
arc_error_pct = 5
arc_error_ps = two
