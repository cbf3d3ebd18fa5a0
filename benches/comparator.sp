comparator thresholds, delay and kickback

.param tph=41.6667n od=10m vhi=0.25 vlo=-0.25
* each ramp spans the thresholds' budget, 130 mV either side of the nominal place, in steps of
* ramp_step a phase; 2 mV gives 130 phases a ramp (the model's copy takes 4 mV, benches/model.tcl)
.param ramp_step=2m ramp_phases={0.26/ramp_step}
.csparam ramp_phases={ramp_phases}

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrp vrefp_src 0 2.15
rrp vrefp_src vrefp 50
vrn vrefn_src 0 1.15
rrn vrefn_src vrefn 50

* strobe, high in the second half of every phase
vst strobe_src 0 pulse(0 {vdd} {tph/2} 1n 1n {tph/2-1n} {tph})
rst strobe_src strobe 50
vstb strobe_b_src 0 pulse({vdd} 0 {tph/2} 1n 1n {tph/2-1n} {tph})
rstb strobe_b_src strobe_b 50

* differential input vd, stepped 2 ns into a phase
* phases 0-23 hold +0.5, 0, -0.5 and +0.25 V for kickback, 24-35 toggle across each threshold
* by od for delay, then a ramp of ramp_phases phases from phase 36 across the high threshold and one
* from phase 38 + ramp_phases across the low one (36-166 and 168-298 at 2 mV a phase)
vvd vd 0 pwl(
+ 0 0.5 {6*tph+2n} 0.5 {6*tph+3n} 0 {12*tph+2n} 0 {12*tph+3n} -0.5 {18*tph+2n} -0.5 {18*tph+3n} 0.25
+ {24*tph+2n} 0.25 {24*tph+3n} {vhi-od} {25*tph+2n} {vhi-od} {25*tph+3n} {vhi+od}
+ {26*tph+2n} {vhi+od} {26*tph+3n} {vhi-od} {27*tph+2n} {vhi-od} {27*tph+3n} {vhi+od}
+ {28*tph+2n} {vhi+od} {28*tph+3n} {vhi-od} {29*tph+2n} {vhi-od} {29*tph+3n} {vhi+od}
+ {30*tph+2n} {vhi+od} {30*tph+3n} {vlo-od} {31*tph+2n} {vlo-od} {31*tph+3n} {vlo+od}
+ {32*tph+2n} {vlo+od} {32*tph+3n} {vlo-od} {33*tph+2n} {vlo-od} {33*tph+3n} {vlo+od}
+ {34*tph+2n} {vlo+od} {34*tph+3n} {vlo-od} {35*tph+2n} {vlo-od} {35*tph+3n} {vlo+od}
+ {36*tph+2n} {vlo+od} {36*tph+3n} 0.12 {(36+ramp_phases)*tph+2n} 0.38 {(36+ramp_phases)*tph+3n} -0.38
+ {(38+ramp_phases)*tph+2n} -0.38 {(38+2*ramp_phases)*tph+2n} -0.12)

* ota output stand-in
* the ota in closed loop with its 2 pF load is modelled as 1 kohm and 2 pF on each side
bsp sp_src 0 v=1.65+v(vd)/2
bsn sn_src 0 v=1.65-v(vd)/2
rsp sp_src inp 1k
rsn sn_src inn 1k
clp inp 0 2p
cln inn 0 2p

* disturbance at the comparator inputs
bkd kd 0 v=v(inp)-v(inn)-v(vd)
bkc kc 0 v=(v(inp)+v(inn))/2-1.65

xth vrefp vrefn taph tapl 0 thresholds
xhi inp inn taph tapl strobe strobe_b out_hi avdd dvdd 0 comparator
xlo inp inn tapl taph strobe strobe_b out_lo avdd dvdd 0 comparator

* register input and wire
cl_hi out_hi 0 10f
cl_lo out_lo 0 10f

.control
save v(vd) v(kd) v(kc) v(taph) v(tapl) v(out_hi) v(out_lo) v(avdd) v(dvdd) i(vavdd) i(vdvdd) i(vrp)
let tph = 41.6667e-9
let tst = tph/2 + 0.5e-9

* a step of at most 1 ns: 0.2 ns took 1.5 times the cpu time for the same figures (doc/failures.md)
let ramps_end = (39 + 2*ramp_phases)*tph + 1.7n
tran 1n $&ramps_end

let va = mean(v(avdd))
let half = mean(v(dvdd))/2

* thresholds from the ramps
* a ramp moves ramp_step a phase, so the threshold is taken half a step below the first strobe that
* flips
let half_step_mv = 130/ramp_phases
let w = (time ge 36*tph) and (time le (37 + ramp_phases)*tph)
let hit = (v(out_hi) gt half) and w
let tx = vecmin(time*hit + (1 - hit))
let ts = floor((tx - tst)/tph)*tph + tst
let th_hi_mv = 1000*vecmax(v(vd)*w*(time le ts) - 10*(1 - w*(time le ts))) - half_step_mv
let w = (time ge (38 + ramp_phases)*tph) and (time le (39 + 2*ramp_phases)*tph)
let hit = (v(out_lo) gt half) and w
let tx = vecmin(time*hit + (1 - hit))
let ts = floor((tx - tst)/tph)*tph + tst
let th_lo_mv = 1000*vecmax(v(vd)*w*(time le ts) - 10*(1 - w*(time le ts))) - half_step_mv
let th_error_mv = max(abs(th_hi_mv - 250), abs(th_lo_mv + 250))

* kickback, last four phases of each held input
let kick_diff_mv = 0
let kick_cm_mv = 0
let seg = 0
while seg < 4
  let w = (time ge (6*seg + 2)*tph) and (time le (6*seg + 6)*tph)
  let kick_diff_mv = max(kick_diff_mv, 1000*vecmax(abs(v(kd))*w))
  let kick_cm_mv = max(kick_cm_mv, 1000*vecmax(abs(v(kc))*w))
  let seg = seg + 1
end

* tap move within one phase
let tap_step_mv = 0
let k = 2
while k < 24
  let w = (time ge k*tph) and (time le (k + 1)*tph)
  let step_h = vecmax(v(taph)*w) - vecmin(v(taph)*w + 10*(1 - w))
  let step_l = vecmax(v(tapl)*w) - vecmin(v(tapl)*w + 10*(1 - w))
  let tap_step_mv = max(tap_step_mv, 1000*max(step_h, step_l))
  let k = k + 1
end

* ladder and supply currents
let t1 = 2*tph
let t2 = (38 + 2*ramp_phases)*tph
meas tran iref avg i(vrp) from=$&t1 to=$&t2
meas tran iav avg i(vavdd) from=$&t1 to=$&t2
meas tran idv avg i(vdvdd) from=$&t1 to=$&t2
let ladder_ua = -iref*1e6
let power_uw = -(iav*va + idv*2*half)*1e6
print th_hi_mv th_lo_mv th_error_mv kick_diff_mv kick_cm_mv tap_step_mv ladder_ua power_uw

* the model's block run ends before the delay, as it takes the thresholds alone (benches/model.tcl)
* delay, rerun with the input toggling od either side of the measured thresholds
* phases 25-29 flip the high comparator and 30-35 the low one, rising in odd phases
let vhi_new = th_hi_mv/1000
let vlo_new = th_lo_mv/1000
alterparam vhi = $&vhi_new
alterparam vlo = $&vlo_new
reset
tran 0.05n 1.5u
let tph = 41.6667e-9
let tst = tph/2 + 0.5e-9
let half = mean(v(dvdd))/2
let delay_ns = 0
let k = 25
while k < 36
  let t1 = k*tph + tst
  let w = (time ge t1) and (time le (k + 1)*tph)
  if k < 30
    let hit = v(out_hi) gt half
  else
    let hit = v(out_lo) gt half
  end
  if k % 2 eq 0
    let hit = 1 - hit
  end
  let hit = hit and w
  let td = vecmin(time*hit + (1 - hit)) - t1
  let delay_ns = max(delay_ns, 1e9*td)
  let k = k + 1
end
print delay_ns
* cpu of this ngspice process, icarus included
set pid = $$
echo cpu_s = `ps -o times= -p $pid`
.endc

.end
