.subckt thresholds vrefp vrefn taph tapl vss

* ladder, eight equal units, taps after three and five
* 75u x 0.5u is about 222k at 1360 ohm/sq, 1.78M in all, so <= 0.7 uA at the bcs cold corner
xr1 vrefp n1 vss rhigh w=0.5u l=75u
xr2 n1 n2 vss rhigh w=0.5u l=75u
xr3 n2 taph vss rhigh w=0.5u l=75u
xr4 taph n4 vss rhigh w=0.5u l=75u
xr5 n4 tapl vss rhigh w=0.5u l=75u
xr6 tapl n6 vss rhigh w=0.5u l=75u
xr7 n6 n7 vss rhigh w=0.5u l=75u
xr8 n7 vrefn vss rhigh w=0.5u l=75u

* tap decoupling
* 36.5u square is 2 pF, which holds a strobe kick to a few mV; the bottom plate sits on vss
xch taph vss cap_cmim w=36.5u l=36.5u
xcl tapl vss cap_cmim w=36.5u l=36.5u

* wire loads
cw_taph taph 0 15f
cw_tapl tapl 0 15f

.ends thresholds
