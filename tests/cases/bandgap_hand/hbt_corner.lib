* Corner sections with the factors the hand calculation reads
.LIB hbt_typ
.param vbic_is = 1.0
.param vbic_re = 1.0
.ENDL hbt_typ

.LIB hbt_wcs
.param vbic_is = 0.74
.param vbic_re = 1.27
.ENDL hbt_wcs
