.subckt bias ibias slow slow_b vbn vbnc vbpc vbp vbcm avdd vss

* reference
xref ibias ibias vss vss sg13_hv_nmos w=5u l=2u ; unit, 2 ua/um at 10 ua like the tail and sinks

* slow speed: seven more units make every mirror run at an eighth
xslow ibias slow refslow vss sg13_hv_nmos w=4u l=0.45u ; few kohm, drops under 30 mv at 9 ua
xrefslow refslow ibias vss vss sg13_hv_nmos w=35u l=2u ng=7 ; seven units
xslowoff refslow slow_b vss vss sg13_hv_nmos w=1u l=0.45u ; holds the idle units' drain at vss

* pmos source level
xmirp vbp ibias vss vss sg13_hv_nmos w=5u l=2u ; one unit, 10 ua
xdiodep vbp vbp avdd avdd sg13_hv_pmos w=7u l=1u ; one folding source unit

* tail level
xmirn vbn vbp avdd avdd sg13_hv_pmos w=7u l=1u ; 10 ua
xdioden vbn vbn vss vss sg13_hv_nmos w=5u l=2u ; one tail unit

* cmfb level, the sink gate at its nominal current
xmircm vbcm vbp avdd avdd sg13_hv_pmos w=7u l=1u ; 10 ua
xdiodecm vbcm vbcm vss vss sg13_hv_nmos w=5.6u l=2u ; a sink unit at 126 of 140 ua, as the aux pair takes 14 ua of each fold
xdecm vbcm vss cap_cmim w=18u l=18u ; 0.5 pf, absorbs the cmfb refresh charge

* nmos cascode level
xmirnc vbnc vbp avdd avdd sg13_hv_pmos w=7u l=1u ; 10 ua
xdiodenc vbnc vbnc vss vss sg13_hv_nmos w=1u l=3u ; weak diode, puts about 0.45 v across the sinks

* pmos cascode level
xmirpc vbpc ibias vss vss sg13_hv_nmos w=5u l=2u ; 10 ua
xdiodepc vbpc vbpc avdd avdd sg13_hv_pmos w=2.4u l=2.5u ; weak diode, leaves about 0.4 v across the sources
.ends
