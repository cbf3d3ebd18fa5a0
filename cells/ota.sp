.subckt ota inp inn azp azn outp outn cmc vbn vbnc vbpc vbp avdd vss

* input pair, inp pulls the outp fold
xinp foldp inp tail vss sg13_hv_nmos w=100u l=0.6u ng=10 ; about 1.8 ms at 168 ua at ss 95 c, about 0.14 pf on the summing node
xinn foldn inn tail vss sg13_hv_nmos w=100u l=0.6u ng=10 ; matches xinp
xtail tail vbn vss vss sg13_hv_nmos w=168u l=2u ng=14 ; 33.6 bias units, 336 ua, the settling margin at ss_hot

* auto-zero pair, a tenth of the main gm at the same density
xazp foldp azp aztail vss sg13_hv_nmos w=10u l=0.6u ; 14 ua
xazn foldn azn aztail vss sg13_hv_nmos w=10u l=0.6u ; matches xazp
xaztail aztail vbn vss vss sg13_hv_nmos w=14u l=2u ; 2.8 bias units, 28 ua

* folding sources
xsrcp foldp vbp avdd avdd sg13_hv_pmos w=215.6u l=1u ng=28 ; 30.8 bias units, 308 ua, long for output resistance
xsrcn foldn vbp avdd avdd sg13_hv_pmos w=215.6u l=1u ng=28 ; matches xsrcp

* cascodes
xpcasp outp vbpc foldp avdd sg13_hv_pmos w=180u l=1.2u ng=18 ; 126 ua, wide and long for 78 db at +1 v out at ss 95 c, 0.49 v across it against a vdsat of 0.23 v
xpcasn outn vbpc foldn avdd sg13_hv_pmos w=180u l=1.2u ng=18 ; matches xpcasp
xncasp outp vbnc sinkp vss sg13_hv_nmos w=60u l=1u ng=6 ; 126 ua, leaves 0.3 v at the lowest output
xncasn outn vbnc sinkn vss sg13_hv_nmos w=60u l=1u ng=6 ; matches xncasp

* sinks, common-mode control
xsinkp sinkp cmc vss vss sg13_hv_nmos w=70u l=2u ng=7 ; 126 ua at vbcm, 12.5 units of the vbcm diode
xsinkn sinkn cmc vss vss sg13_hv_nmos w=70u l=2u ng=7 ; matches xsinkp
.ends
