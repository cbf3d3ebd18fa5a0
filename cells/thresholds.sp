.subckt thresholds vrefp vrefn taph tapl vss

* ladder, eight equal units, taps after three and five
* 1.78M in all at 1360 ohm/sq keeps the reference current under 0.6 uA at every corner
xr1 vrefp n1 vss rhigh w=0.5u l=75u ; 222k unit
xr2 n1 n2 vss rhigh w=0.5u l=75u ; 222k unit
xr3 n2 taph vss rhigh w=0.5u l=75u ; 222k unit
xr4 taph n4 vss rhigh w=0.5u l=75u ; 222k unit
xr5 n4 tapl vss rhigh w=0.5u l=75u ; 222k unit
xr6 tapl n6 vss rhigh w=0.5u l=75u ; 222k unit
xr7 n6 n7 vss rhigh w=0.5u l=75u ; 222k unit
xr8 n7 vrefn vss rhigh w=0.5u l=75u ; 222k unit

* tap decoupling
* the bottom plate sits on vss
xch taph vss cap_cmim w=36.5u l=36.5u ; 2 pF holds a strobe kick to a few mV
xcl tapl vss cap_cmim w=36.5u l=36.5u ; 2 pF holds a strobe kick to a few mV

* wire loads
cw_taph taph 0 15f
cw_tapl tapl 0 15f

.ends thresholds
