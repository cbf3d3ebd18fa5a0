.subckt rail_input vrail vinp vinn vcm inp inn rail pd avdd dvdd vss

* divider enable on vrail, on only while rail is high and pd is low
* xnon_pd takes its source from the pd pin, as in level_shifter, so no dvdd inverter is needed
* xnoff_rail takes its gate from the selector drive instead: with its source on the rail pin it would
* conduct from rail into on while pd holds on low; with avdd down, pd alone holds the divider off
xnon_rail off rail on_mid vss sg13_hv_nmos w=16u l=0.45u ; series pair with xnon_pd, turns the divider on in 6.4 ns at ss_cold with 1.08 v of gate drive
xnon_pd on_mid dvdd pd vss sg13_hv_nmos w=16u l=0.45u ; conducts while pd is low, as xnon_rail
xnoff_rail on sel_hv_b vss vss sg13_hv_nmos w=2u l=0.45u ; avdd-level gate, so small against xpon
xnoff_pd on pd vss vss sg13_hv_nmos w=4u l=0.45u ; as xnoff_rail
xpoff off on vrail vrail sg13_hv_pmos w=1u l=1u ; long so that the pull-downs win at ss_cold with 3.63 v on its source; turning the divider off may be slow
xpon on off vrail vrail sg13_hv_pmos w=1u l=1u ; as xpoff, only wire on on
cw_off off vss 5f ; wire, estimated
cw_on on vss 5f ; wire, estimated
cw_on_mid on_mid vss 2f ; wire, estimated

* divider
* the n-well of xptop sits on vrail, so the tap falls to vss while it is off whatever avdd is
xptop vrail off top vrail sg13_hv_pmos w=160u l=0.4u ng=8 ; 37 ohm at ss_cold and vrail 3.0 v, 23 at ff_cold, so that after xrbot4 less than 0.01 % of ratio is left
xrtop1 top t1 vss rppd w=3u l=154.6u ; four units a half, 60 k a half at ss_hot, the least that keeps 38 ua at ff_cold; 3u and the 2u pair give 0.044 % sigma a half, 0.094 % of ratio at 3 sigma
xrtop2 t1 t2 vss rppd w=3u l=154.6u ; as xrtop1
xrtop3 t2 t3 vss rppd w=2u l=103.1u ; as xrtop4
xrtop4 t3 tap vss rppd w=2u l=103.1u ; same resistance as xrtop1 at 2u, since the substrate capacitance of the two units next to the tap sets most of their share of the settling
xrbot1 tap b1 vss rppd w=2u l=103.1u ; as xrtop4
xrbot2 b1 b2 vss rppd w=2u l=103.1u ; as xrtop4
xrbot3 b2 b3 vss rppd w=3u l=154.6u ; as xrtop1
xrbot4 b3 vss vss rppd w=3u l=154.9u ; 0.3u longer than xrtop1 for the 28 ohm of xptop at tt

* selector drive on avdd
xnsel_off sel_hv dvdd rail vss sg13_hv_nmos w=4u l=0.45u ; conducts while rail is low, beats xpsel at ss_cold with 1.08 v
xnsel_on sel_hv_b rail vss vss sg13_hv_nmos w=4u l=0.45u ; as xnsel_off
xpsel sel_hv sel_hv_b avdd avdd sg13_hv_pmos w=1u l=0.5u ; holds only, drives one inverter
xpsel_b sel_hv_b sel_hv avdd avdd sg13_hv_pmos w=1u l=0.5u ; as xpsel
xpbuf_b sel_b sel_hv avdd avdd sg13_hv_pmos w=6u l=0.4u ; two 40u pmos and two 13u nmos gates
xnbuf_b sel_b sel_hv vss vss sg13_hv_nmos w=3u l=0.45u ; as xpbuf_b
xpbuf sel sel_b avdd avdd sg13_hv_pmos w=6u l=0.4u ; as xpbuf_b
xnbuf sel sel_b vss vss sg13_hv_nmos w=3u l=0.45u ; as xpbuf_b
cw_sel sel vss 20f ; wire to four gates, estimated
cw_sel_b sel_b vss 20f ; wire to four gates, estimated

* selector
xnp vinp sel_b inp vss sg13_hv_nmos w=13u l=0.45u ng=2 ; with xpp 324 ohm at worst over 1.15 to 2.15 v at ss_hot, 3.0 v, where 10u and 30u give 436
xpp vinp sel inp avdd sg13_hv_pmos w=40u l=0.4u ng=4 ; 3x the nmos, hv pmos mobility is a third; fingers share drains to take capacitance off the tap
xnn vinn sel_b inn vss sg13_hv_nmos w=13u l=0.45u ng=2 ; as xnp
xpn vinn sel inn avdd sg13_hv_pmos w=40u l=0.4u ng=4 ; as xpp
xntap tap sel inp vss sg13_hv_nmos w=13u l=0.45u ng=2 ; as xnp, sensor path
xptap tap sel_b inp avdd sg13_hv_pmos w=40u l=0.4u ng=4 ; as xpp, sensor path
xnvcm vcm sel inn vss sg13_hv_nmos w=13u l=0.45u ng=2 ; as xnp, sensor path
xpvcm vcm sel_b inn avdd sg13_hv_pmos w=40u l=0.4u ng=4 ; as xpp, sensor path
.ends
