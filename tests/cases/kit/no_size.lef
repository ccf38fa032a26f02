# ----------------------------------------------------------------------------
# no_size.lef  A macro without SIZE, for the kit study
# ----------------------------------------------------------------------------
VERSION 5.7 ;
MACRO nokit_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE unit ;
END nokit_inv_1
MACRO nokit_wide_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.000 BY 3.330 ;
  SITE unit ;
END nokit_wide_1
END LIBRARY
