* ------------------------------------------------------------------------------
* band.inc   band code from fref, as in the datasheet's band table
* ------------------------------------------------------------------------------
.param vband1={fref > 8.2e6 ? vdd : 0} vband0={(fref > 13e6 || (fref > 5.2e6 && fref <= 8.2e6)) ? vdd : 0}
