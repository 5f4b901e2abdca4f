# Antenna repair with a margin before detailed routing

# Repair the nets that come within half of the antenna ratio on their global routes as well. With
# no margin, the detailed routes of a few nets broke the rule, and their repair after detailed
# routing cost a second routing pass.
repair_antennas -ratio_margin 50 -iterations 3
check_placement -verbose

# Write the guides again for the nets that the repair changed
write_guides $::env(RESULTS_DIR)/route.guide
