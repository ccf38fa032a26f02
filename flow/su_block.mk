# ----------------------------------------------------------------------------
# su_block.mk  Floorplan of the routing block
# ----------------------------------------------------------------------------

# pdngen refuses a core under about 29 um on a side for the platform's met4 straps
# (offset 13.6 um), so the core is larger than the cells need.
export DIE_AREA      = 0 0 42 42
export CORE_AREA     = 5 5 37 37
export PLACE_DENSITY = 0.60
