* references the other way round
.param vrefp_dc=1.15 vrefn_dc=2.15 vcm_dc=1.7
