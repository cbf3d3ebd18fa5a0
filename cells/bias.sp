.subckt bias ibias slow slow_b power_down power_down_b vbn vbnc vbpc vbp vbcm avdd vss

* reference
xpass ibias power_down_b ref vss sg13_hv_nmos w=2u l=0.45u ; the pin sits on the diode, the drop does not matter
xref ref ref vss vss sg13_hv_nmos w=5u l=2u ; unit, 2 ua/um at 10 ua like the tail and sinks

* slow speed: seven more units make every mirror run at an eighth
xslow ref slow refslow vss sg13_hv_nmos w=4u l=0.45u ; few kohm, drops under 30 mv at 9 ua
xrefslow refslow ref vss vss sg13_hv_nmos w=35u l=2u ng=7 ; seven units
xslowoff refslow slow_b vss vss sg13_hv_nmos w=1u l=0.45u ; holds the idle units' drain at vss

* pmos source level
xmirp vbp ref vss vss sg13_hv_nmos w=5u l=2u ; one unit, 10 ua
xdiodep pmid vbp avdd avdd sg13_hv_pmos w=7u l=1u ; one folding source unit
xcasp vbp vbpc pmid avdd sg13_hv_pmos w=14u l=1.2u ; as xcaspc, so the unit sees the sources' drain voltage
xdecp vbp avdd cap_cmim w=26u l=26u ; 1 pf against the source gates' kick

* tail level
xmirn vbn vbp avdd avdd sg13_hv_pmos w=7u l=1u ; 10 ua
xdioden vbn vbn vss vss sg13_hv_nmos w=5u l=2u ; one tail unit
xden vbn vss cap_cmim w=18u l=18u ; 0.5 pf

* cmfb level, the sink gate at its nominal current
xmircm vbcm vbp avdd avdd sg13_hv_pmos w=7u l=1u ; 10 ua
xdiodecm vbcm vbcm vss vss sg13_hv_nmos w=5.85u l=2u ; a sink unit at the fold current less both pairs, which the short input pair shifts with the fold voltage
xdecm vbcm vss cap_cmim w=18u l=18u ; 0.5 pf, absorbs the cmfb refresh charge

* nmos cascode level
xmirnc vbnc vbp avdd avdd sg13_hv_pmos w=7u l=1u ; 10 ua
xdiodenc vbnc vbnc vss vss sg13_hv_nmos w=1u l=3u ; weak diode, puts about 0.45 v across the sinks
xdenc vbnc vss cap_cmim w=18u l=18u ; 0.5 pf

* pmos cascode level: a cascode unit on a short triode device, whose drop follows the
* saturation voltage, so the sources keep about 0.1 v above theirs from -40 to 95 c
xmirpc vbpc ref vss vss sg13_hv_nmos w=5u l=2u ; 10 ua
xcaspc vbpc vbpc pcmid avdd sg13_hv_pmos w=14u l=1.2u ; a cascode finger at the same density
xdiodepc pcmid vbpc avdd avdd sg13_hv_pmos w=2u l=1.2u ; 0.37 v at ss 95 c, 0.29 v at ss -40 c, 0.1 v above the sources' vdsat
xdecpc vbpc avdd cap_cmim w=26u l=26u ; 1 pf, the fold nodes kick it 64 mv in p4 without

* power-down: pin to vss, mirrors and levels to their off rails
xpinoff ibias power_down vss vss sg13_hv_nmos w=1u l=0.45u ; sinks the source's 10 ua
xrefoff ref power_down vss vss sg13_hv_nmos w=1u l=0.45u
xoffn vbn power_down vss vss sg13_hv_nmos w=1u l=0.45u
xoffnc vbnc power_down vss vss sg13_hv_nmos w=1u l=0.45u
xoffcm vbcm power_down vss vss sg13_hv_nmos w=1u l=0.45u
xoffp vbp power_down_b avdd avdd sg13_hv_pmos w=1u l=0.4u
xoffpc vbpc power_down_b avdd avdd sg13_hv_pmos w=1u l=0.4u
.ends
