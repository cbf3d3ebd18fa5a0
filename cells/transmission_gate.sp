.subckt transmission_gate a b on on_b avdd vss
xn a on b vss sg13_hv_nmos w=10u l=0.45u ; 380 ohm worst with the pmos over 1.15 to 2.15 V at ss_cold, 3.0 V
xp a on_b b avdd sg13_hv_pmos w=30u l=0.4u ; 3x the nmos, hv pmos mobility is a third
.ends
