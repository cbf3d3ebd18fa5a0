* sources and logic around the converter; the including deck sets vin_diff, tclk, slow_on and en_low,
* drives avdd, dvdd and clk_s, and places the converter

* references and common mode, 50 ohm each
vrefp_src vrefp_s 0 2.15
rrefp vrefp_s vrefp 50
vrefn_src vrefn_s 0 1.15
rrefn vrefn_s vrefn 50
vcm_src vcm_s 0 1.65
rvcm vcm_s vcm 50

* differential input around 1.65 V, 50 ohm a side
vinp_src vinp_s 0 {1.65 + vin_diff/2}
rinp vinp_s vinp 50
vinn_src vinn_s 0 {1.65 - vin_diff/2}
rinn vinn_s vinn 50

* bias current into the pin
ibias_src avdd ibias 10u
ribias avdd ibias 10meg
cibias avdd ibias 1p

rclk clk_s clk 50

* reset released in the low half of the second clock
vrst_src rst_s 0 pwl(0 0 {1.9*tclk} 0 {1.9*tclk + 1n} {dvdd})
rrst rst_s rst_n 50
ven_src en_s 0 pwl(0 0 {en_low} 0 {en_low + 1n} {dvdd})
ren en_s en 50
vslow_src slow_s 0 {slow_on * dvdd}
rslow slow_s slow_req 50

.include $ROOT/benches/control.inc

