.subckt thresholds vrefp vrefn taph tapl vss

* ladder, eight equal units, taps after three and five
* 1.95M in all at tt and 1.25M at fast process and 95 c keep the reference current under 0.8 ua
xr1 vrefp n1 vss rhigh w=0.5u l=75u ; 243k unit at tt
xr2 n1 n2 vss rhigh w=0.5u l=75u ; 243k unit at tt
xr3 n2 taph vss rhigh w=0.5u l=75u ; 243k unit at tt
xr4 taph n4 vss rhigh w=0.5u l=75u ; 243k unit at tt
xr5 n4 tapl vss rhigh w=0.5u l=75u ; 243k unit at tt
xr6 tapl n6 vss rhigh w=0.5u l=75u ; 243k unit at tt
xr7 n6 n7 vss rhigh w=0.5u l=75u ; 243k unit at tt
xr8 n7 vrefn vss rhigh w=0.5u l=75u ; 243k unit at tt

* tap decoupling
* the bottom plate sits on vss
xch taph vss cap_cmim w=36.5u l=36.5u ; 2 pF holds a strobe kick to a few mV
xcl tapl vss cap_cmim w=36.5u l=36.5u ; 2 pF holds a strobe kick to a few mV

* wire loads
cw_taph taph 0 15f
cw_tapl tapl 0 15f

.ends thresholds
