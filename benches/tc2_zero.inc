*============================================================================
* tc2_zero.inc  poly resistors with no quadratic coefficient
*============================================================================
* Included after the models, so these values override the kit's.
.param tc2sky130_fd_pr__res_generic_pobody = 0
.param tc2rsgpu = 0
