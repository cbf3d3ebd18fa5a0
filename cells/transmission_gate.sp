.subckt transmission_gate a b on on_b avdd vss
xn a on b vss sg13_hv_nmos w=10u l=0.45u ; with the pmos at most 380 ohm over 1.15 to 2.15 v at ss_cold and 436 ohm at ss_hot, 3.0 v
xp a on_b b avdd sg13_hv_pmos w=30u l=0.4u ; 3x the nmos, hv pmos mobility is a third
.ends
