.subckt level_shifter in out out_b up down avdd dvdd vss
* out is pulled up through up and down through down; tie both to out where no delay is wanted
xinv in_b in dvdd vss sg13g2_inv_1 ; kit inverter gives the complement at logic speed
xn1 out_b in vss vss sg13_hv_nmos w=2u l=0.45u ; beats the weak pull-up with 1.08 V of gate drive at -40 C
xn2 down in_b vss vss sg13_hv_nmos w=2u l=0.45u ; same as xn1
xp1 out_b out avdd avdd sg13_hv_pmos w=0.35u l=1u ; long and narrow so 3.6 V pull-up loses the fight
xp2 up out_b avdd avdd sg13_hv_pmos w=0.35u l=1u ; same as xp1
.ends
