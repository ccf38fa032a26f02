# ----------------------------------------------------------------------------
# su_testdie.mk  Floorplan of the test die
# ----------------------------------------------------------------------------

# About 6,500 um2 of cells, two thirds of the core, which still leaves room
# for the met1 straps inside the latches and clock gates.
export DIE_AREA      = 0 0 110 110
export CORE_AREA     = 5 5 105 105
export PLACE_DENSITY = 0.60
