* sources and logic around the converter; the including deck sets vin_diff, vrail_dc, rail_on,
* tclk, slow_on, en_low, supply_ramp, ramp_from, and pd_high and pd_low, the times at which pd rises and falls,
* drives avdd, dvdd and clk_s, and places the converter

.include $ROOT/benches/sources.inc

rclk clk_s clk 50

* reset released in the low half of the second clock
vrst_src rst_s 0 pwl(0 0 {1.9*tclk} 0 {1.9*tclk + 1n} {dvdd})
rrst rst_s rst_n 50
ven_src en_s 0 pwl(0 0 {en_low} 0 {en_low + 1n} {dvdd})
ren en_s en 50
vslow_src slow_s 0 {slow_on * dvdd}
rslow slow_s slow_req 50
vpd_src pd_s 0 pwl(0 0 {pd_high} 0 {pd_high + 1n} {dvdd} {pd_low} {dvdd} {pd_low + 1n} 0)
rpd pd_s pd 50
vrail_pin_src rail_pin_s 0 {rail_on * dvdd}
rrail_pin rail_pin_s rail 50

.include $ROOT/benches/control.inc

