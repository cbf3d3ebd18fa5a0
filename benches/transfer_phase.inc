* the whole converter without its logic, for the model's transfer runs with drive phase: the
* including deck sets vin_diff and slow_on, drives clk and the inputs of the request drivers
* (ctl_*_a), and the comparators decide unheard

* supplies
vavdd avdd_s 0 pwl(0 0 40n {vdd})
ravdd avdd_s avdd 0.2
vdvdd dvdd_s 0 pwl(0 0 40n {dvdd})
rdvdd dvdd_s dvdd 0.2
.param supply_ramp=40n ramp_from=0 vrail_dc=3.3
.include $ROOT/benches/sources.inc

* speed
vslow_src slow_s 0 {slow_on*dvdd}
rslow slow_s slow_req 50
rclk clk_s clk 50
vpd_src pd 0 0
vrail_sel_src rail_sel 0 0

* the request drivers of the conversion benches
.include $ROOT/benches/drivers.inc

xconverter avdd dvdd 0 vinp vinn vrail vrefp vrefn vcm ibias clk slow_req pd rail_sel
+ track_req ch_cm_req ch_out_req ch_sum_req c1_out_req c1_cm_req c1_sum_req c1_refp_req c1_refn_req
+ c1_refcm_req c2_sum_req c2_out_req c2_cm_req idle_req az_req refresh_req sense_req strobe_req
+ cmp_hi cmp_lo snocycle
ccmphi cmp_hi 0 5f
ccmplo cmp_lo 0 5f
