* Corner sections with the sheet resistance the hand calculation reads
.LIB res_typ
.param rsh_rppd = 260.0
.ENDL res_typ

.LIB res_wcs
.param rsh_rppd = 286.0
.ENDL res_wcs
