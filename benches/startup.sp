startup of the whole converter from a 1 us analog supply ramp, clocks running
.include $ROOT/cells/loop.sp
.include $ROOT/cells/snocycle.sp
.param vin_diff=0.270508 tclk=41.6667n slow_on=0 en_low=1n supply_ramp=1u ramp_from=0 pd_high=1 pd_low=2

* the shunt lets the operating point solve with every switch off; xtrtol=7 keeps the analog
* truncation tolerance, which ngspice otherwise lowers to 1 for the logic's xspice devices, and
* klu gave the same codes and supply power as plain extraction (make solver-check)
.option rshunt=1e12 xtrtol=7 klu

* supplies, avdd ramped from zero
vavdd avdd_s 0 pwl(0 0 1u {vdd})
ravdd avdd_s avdd 0.2
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 0.2
vclk_src clk_s 0 pulse(0 {dvdd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})

.include $ROOT/benches/converter.inc

xconverter avdd dvdd 0 vinp vinn vrefp vrefn vcm ibias clk slow_req pd
+ track_req ch_cm_req ch_out_req ch_sum_req c1_out_req c1_cm_req c1_sum_req c1_refp_req c1_refn_req
+ c1_refcm_req c2_sum_req c2_out_req c2_cm_req idle_req az_req refresh_req sense_req strobe_req
+ cmp_hi cmp_lo snocycle

.control
save v(xconverter.outp) v(xconverter.outn) v(vcm) i(vavdd)
tran 1n 5.1u

* common mode at the end of every phase of the conversion after the first one past the ramp
let out_cm = (v(xconverter.outp) + v(xconverter.outn))/2 - v(vcm)
let phase = 0
let worst = 0
let worst_phase = -1
let period = 41.6667e-9
while phase < 48
  let t_end = 3.0e-6 + period/2 + (phase + 1)*period - 1e-9
  let cm_now = 1
  meas tran cm_now find out_cm at=$&t_end
  if abs(cm_now) > worst
    let worst = abs(cm_now)
    let worst_phase = phase
  end
  let phase = phase + 1
end
let cm_error_mv = 1000*worst
print cm_error_mv
* clock edge that ends the worst phase; c0 p1 of a conversion starts at edge 11 + 48 k
let worst_edge = worst_phase + 73
print worst_edge
* common mode just before the c0 p4 strobe of the first conversion that starts after the ramp
* (c0 p1 at clock edge 59, c0 p4 at edge 62)
let cm_first = 1
meas tran cm_first find out_cm at=2.6229e-6
let cm_first_c0_mv = 1000*cm_first
print cm_first_c0_mv
let cm_end = 1
meas tran cm_end find out_cm at=5.0e-6
let cm_end_mv = 1000*cm_end
print cm_end_mv
* cpu of this ngspice process, icarus included
set pid = $$
echo cpu_s = `ps -o times= -p $pid`
.endc
.end
