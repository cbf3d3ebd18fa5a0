* sources without a common-mode value
.param vrefp_dc=2.15 vrefn_dc=1.15 vcm_dc=one
