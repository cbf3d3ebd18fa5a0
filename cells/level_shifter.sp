.subckt level_shifter in out out_b up down avdd dvdd vss
* out is pulled up through up and down through down; tie both to out where no delay is wanted
* xndown has its gate on dvdd and its source on in, so a low request pulls out down without an inverter
xndown down dvdd in vss sg13_hv_nmos w=10u l=0.45u ; the request buffer sinks its current, beats xpup with margin at ss 95 c
xnup out_b in vss vss sg13_hv_nmos w=4u l=0.45u ; only fights the weak xpkeep
xpup up out_b avdd avdd sg13_hv_pmos w=1u l=0.4u ; current is set by the resistor on up where there is one
xpkeep out_b out avdd avdd sg13_hv_pmos w=0.35u l=1u ; long and narrow so 1.08 v of gate drive wins at -40 c
cw_out out vss 5f ; wire, estimated
cw_out_b out_b vss 5f ; wire, estimated
.ends
