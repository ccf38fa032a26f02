# ----------------------------------------------------------------------------
# su_testdie.mk  Floorplan of the test die
# ----------------------------------------------------------------------------

# About 12,200 um2 of cells, a little over half the core, which still leaves
# room for the met1 straps inside the latches and clock gates.
export DIE_AREA      = 0 0 160 160
export CORE_AREA     = 5 5 155 155
export PLACE_DENSITY = 0.60
