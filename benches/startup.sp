startup of the whole converter from a 1 us analog supply ramp, then power-down and wake
.include $ROOT/cells/loop.sp
.include $ROOT/cells/snocycle.sp
.param vin_diff=0.270508 tclk=41.6667n slow_on=0 en_low=1n supply_ramp=1u ramp_from=0 pd_high=5.03u pd_low=5.8u
+ vrail_dc=3.3 rail_on=0

* the shunt lets the operating point solve with every switch off; xtrtol=7 keeps the analog
* truncation tolerance, which ngspice otherwise lowers to 1 for the logic's xspice devices, and
* klu gave the same codes and supply power as plain extraction (make solver-check)
.option rshunt=1e12 xtrtol=7 klu
.csparam logic_high={dvdd} input_span={vin_diff/(vrefp_dc - vrefn_dc)}

* supplies, avdd ramped from zero
vavdd avdd_s 0 pwl(0 0 1u {vdd})
ravdd avdd_s avdd 0.2
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 0.2
vclk_src clk_run 0 pulse(0 {dvdd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})

* clk stops in power-down from edge 131 to edge 139, switched in its low half
vclk_gate clk_gate 0 pwl(0 1 {131*tclk + 5n} 1 {131*tclk + 6n} 0 {139*tclk + 5n} 0 {139*tclk + 6n} 1)
bclk clk_s 0 v=v(clk_run)*v(clk_gate)

.include $ROOT/benches/converter.inc

xconverter avdd dvdd 0 vinp vinn vrail vrefp vrefn vcm ibias clk slow_req pd rail_sel
+ track_req ch_cm_req ch_out_req ch_sum_req c1_out_req c1_cm_req c1_sum_req c1_refp_req c1_refn_req
+ c1_refcm_req c2_sum_req c2_out_req c2_cm_req idle_req az_req refresh_req sense_req strobe_req
+ cmp_hi cmp_lo snocycle

.control
save v(xconverter.outp) v(xconverter.outn) v(vcm) i(vavdd) i(vdvdd) v(valid)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xconverter.taph) v(xconverter.tapl) v(vrefp) v(vrefn)
tran 1n 9.3u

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
* power-down currents, clk running and then stopped; pd rises at 5.03 us and clk stops at 5.46 us
let avdd_run = 1
meas tran avdd_run avg i(vavdd) from=5.25u to=5.45u
let avdd_stop = 1
meas tran avdd_stop avg i(vavdd) from=5.55u to=5.75u
let dvdd_stop = 1
meas tran dvdd_stop avg i(vdvdd) from=5.55u to=5.75u
if avdd_run < 1
  if avdd_stop < 1
    let pd_avdd_ua = 1e6*abs(avdd_run)
    if abs(avdd_stop) > abs(avdd_run)
      let pd_avdd_ua = 1e6*abs(avdd_stop)
    end
    print pd_avdd_ua
  end
end
if dvdd_stop < 1
  let pd_dvdd_ua = 1e6*abs(dvdd_stop)
  print pd_dvdd_ua
end

* wake: pd falls at 5.8 us and the first valid follows about 77 clocks later. The run ends 3.5 us
* after pd falls, so a later valid leaves wake unmeasured, which fails its row. The code is read half
* a clock into valid
let t_valid = -1
meas tran t_valid when v(valid)=0.5*logic_high rise=1 from=5.8u
if t_valid > 0
  let wake_us = 1e6*(t_valid - 5.8e-6)
  print wake_us
  let t_read = t_valid + 20e-9
  let code = 0
  let readable = 1
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let level = -1
    meas tran level find v(code$bit) at=$&t_read
    if level < 0
      let readable = 0
    end
    let code = 2*code
    if level > 0.5*logic_high
      let code = code + 1
    end
  end
  if readable = 1
    let ideal = floor(512*(1 + input_span))
    let wake_code = code
    print wake_code
    let wake_code_error_lsb = abs(code - ideal)
    print wake_code_error_lsb
  end
end

* power-up: from avdd at 90 % (0.9 us) until the ladder's taps first hold the threshold within
* 10 mV of Vref/4
let threshold_error = abs(v(xconverter.taph) - v(xconverter.tapl) - (v(vrefp) - v(vrefn))/4)
let t_thresholds = -1
meas tran t_thresholds when threshold_error=10m fall=1
if t_thresholds > 0.9e-6
  let powerup_us = 1e6*(t_thresholds - 0.9e-6)
  print powerup_us
end

* cpu of this ngspice process, icarus included
set pid = $$
echo cpu_s = `ps -o times= -p $pid`
.endc
.end
