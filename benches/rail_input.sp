rail_input divider current, tap settling, ratio and selector resistance

* windows: off to 4 us, on from 4 us at 3.6, 3.3 and 3.0 v, joins at tj1 and tj2, selector from tsel,
* and at trise the divider turns on by rail with the hold capacitor already joined, as in the first
* conversion after rail_sel rises
.param tj1=7u tj2=9u tsel=11u tlev=0.5u iinj=10u trise=16.1u

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvrail vrail 0 pwl(0 3.63 3.96u 3.63 3.97u 3.6 6u 3.6 6.01u 3.3 10u 3.3 10.01u 3.0 11u 3.0 11.01u 3.3)

* logic pins
vrail_src rail_src 0 pwl(0 0 2u 0 2.001u {dvdd} {tsel+5*tlev} {dvdd} {tsel+5*tlev+1n} 0
+ {trise} 0 {trise+1n} {dvdd})
rrail rail_src rail 50
vpd_src pd_src 0 pwl(0 0 2u 0 2.001u {dvdd} 4u {dvdd} 4.001u 0)
rpd pd_src pd 50

* inputs, stepped over 1.15 to 2.15 v for the selector, then at vcm's level for the turn-on
vvinp vinp 0 pwl(0 2.15 {tsel+5*tlev} 2.15
+ {tsel+5*tlev+1n} 1.15 {tsel+6*tlev} 1.15 {tsel+6*tlev+1n} 1.4 {tsel+7*tlev} 1.4
+ {tsel+7*tlev+1n} 1.65 {tsel+8*tlev} 1.65 {tsel+8*tlev+1n} 1.9 {tsel+9*tlev} 1.9
+ {tsel+9*tlev+1n} 2.15 {tsel+10*tlev} 2.15 {tsel+10*tlev+1n} 1.65)
vvinn vinn 0 pwl(0 1.15 {tsel+5*tlev} 1.15
+ {tsel+5*tlev+1n} 2.15 {tsel+6*tlev} 2.15 {tsel+6*tlev+1n} 1.9 {tsel+7*tlev} 1.9
+ {tsel+7*tlev+1n} 1.65 {tsel+8*tlev} 1.65 {tsel+8*tlev+1n} 1.4 {tsel+9*tlev} 1.4
+ {tsel+9*tlev+1n} 1.15 {tsel+10*tlev} 1.15 {tsel+10*tlev+1n} 1.65)
vvcm vcm 0 pwl(0 1.65 {tsel} 1.65
+ {tsel+1n} 1.15 {tsel+tlev} 1.15 {tsel+tlev+1n} 1.4 {tsel+2*tlev} 1.4
+ {tsel+2*tlev+1n} 1.65 {tsel+3*tlev} 1.65 {tsel+3*tlev+1n} 1.9 {tsel+4*tlev} 1.9
+ {tsel+4*tlev+1n} 2.15 {tsel+10*tlev} 2.15 {tsel+10*tlev+1n} 1.65)

xr vrail vinp vinn vcm inp inn rail pd avdd dvdd 0 rail_input

* switched_caps input and wire
cinp inp 0 50f
cinn inn 0 50f

* hold capacitor as in switched_caps, precharged 0.65 v either side of the tap and joined by an
* ideal switch; for the turn-on it tracks vinp through the selector first
xch h 0 cap_cmim w=25.8u l=25.8u
vpre pre 0 pwl(0 1.0 8u 1.0 8.001u 2.3)
spre pre h cpre 0 ideal
sjoin inp h cjoin 0 ideal
vcpre cpre 0 pwl(0 1 {tj1-10n} 1 {tj1-9n} 0 8u 0 8.001u 1 {tj2-10n} 1 {tj2-9n} 0)
vcjoin cjoin 0 pwl(0 0 {tj1} 0 {tj1+0.1n} 1 8u 1 8.001u 0 {tj2} 0 {tj2+0.1n} 1 {tsel-10n} 1 {tsel-9n} 0
+ {tsel+10*tlev} 0 {tsel+10*tlev+0.1n} 1)
.model ideal sw vt=0.5 vh=0.1 ron=1 roff=1e12

* selector resistance
* the tap is held at vcm's level through its flattened node name while its gate is measured, and
* each level takes +iinj then -iinj into both outputs
bforce force 0 v=v(vcm)
sforce force xr.tap cforce 0 ideal
vcforce cforce 0 pwl(0 0 {tsel} 0 {tsel+1n} 1 {tsel+5*tlev} 1 {tsel+5*tlev+1n} 0)
.param sq={tlev/2}
iinp 0 inp pwl(0 0 {tsel} 0
+ {tsel+1n} {iinj} {tsel+sq} {iinj} {tsel+sq+1n} {-iinj} {tsel+2*sq} {-iinj}
+ {tsel+2*sq+1n} {iinj} {tsel+3*sq} {iinj} {tsel+3*sq+1n} {-iinj} {tsel+4*sq} {-iinj}
+ {tsel+4*sq+1n} {iinj} {tsel+5*sq} {iinj} {tsel+5*sq+1n} {-iinj} {tsel+6*sq} {-iinj}
+ {tsel+6*sq+1n} {iinj} {tsel+7*sq} {iinj} {tsel+7*sq+1n} {-iinj} {tsel+8*sq} {-iinj}
+ {tsel+8*sq+1n} {iinj} {tsel+9*sq} {iinj} {tsel+9*sq+1n} {-iinj} {tsel+10*sq} {-iinj}
+ {tsel+10*sq+1n} {iinj} {tsel+11*sq} {iinj} {tsel+11*sq+1n} {-iinj} {tsel+12*sq} {-iinj}
+ {tsel+12*sq+1n} {iinj} {tsel+13*sq} {iinj} {tsel+13*sq+1n} {-iinj} {tsel+14*sq} {-iinj}
+ {tsel+14*sq+1n} {iinj} {tsel+15*sq} {iinj} {tsel+15*sq+1n} {-iinj} {tsel+16*sq} {-iinj}
+ {tsel+16*sq+1n} {iinj} {tsel+17*sq} {iinj} {tsel+17*sq+1n} {-iinj} {tsel+18*sq} {-iinj}
+ {tsel+18*sq+1n} {iinj} {tsel+19*sq} {iinj} {tsel+19*sq+1n} {-iinj} {tsel+20*sq} {-iinj}
+ {tsel+20*sq+1n} 0)
iinn 0 inn pwl(0 0 {tsel} 0
+ {tsel+1n} {iinj} {tsel+sq} {iinj} {tsel+sq+1n} {-iinj} {tsel+2*sq} {-iinj}
+ {tsel+2*sq+1n} {iinj} {tsel+3*sq} {iinj} {tsel+3*sq+1n} {-iinj} {tsel+4*sq} {-iinj}
+ {tsel+4*sq+1n} {iinj} {tsel+5*sq} {iinj} {tsel+5*sq+1n} {-iinj} {tsel+6*sq} {-iinj}
+ {tsel+6*sq+1n} {iinj} {tsel+7*sq} {iinj} {tsel+7*sq+1n} {-iinj} {tsel+8*sq} {-iinj}
+ {tsel+8*sq+1n} {iinj} {tsel+9*sq} {iinj} {tsel+9*sq+1n} {-iinj} {tsel+10*sq} {-iinj}
+ {tsel+10*sq+1n} {iinj} {tsel+11*sq} {iinj} {tsel+11*sq+1n} {-iinj} {tsel+12*sq} {-iinj}
+ {tsel+12*sq+1n} {iinj} {tsel+13*sq} {iinj} {tsel+13*sq+1n} {-iinj} {tsel+14*sq} {-iinj}
+ {tsel+14*sq+1n} {iinj} {tsel+15*sq} {iinj} {tsel+15*sq+1n} {-iinj} {tsel+16*sq} {-iinj}
+ {tsel+16*sq+1n} {iinj} {tsel+17*sq} {iinj} {tsel+17*sq+1n} {-iinj} {tsel+18*sq} {-iinj}
+ {tsel+18*sq+1n} {iinj} {tsel+19*sq} {iinj} {tsel+19*sq+1n} {-iinj} {tsel+20*sq} {-iinj}
+ {tsel+20*sq+1n} 0)

.control
save v(xr.off) v(vrail) v(xr.tap) v(h) v(inp) v(inn) v(vinp) v(vinn) v(vcm)
+ i(vvrail) i(vvinp) i(vvinn) i(vvcm) i(vavdd) i(vdvdd) i(vrail_src) i(vpd_src)
let tj1 = 7e-6
let tj2 = 9e-6
let tsel = 11e-6
let tlev = 0.5e-6
let iinj = 10e-6
let trise = 16.1e-6
* the track time, seven phases at 500 ks/s
let track = 7*41.6667e-9

* a step of at most 1 ns keeps the track-time point on the settling edge
tran 1n 17.2u 0 1n

* a failed measure leaves its vector at none, which every measure starts from, and then nothing is
* printed
let none = 1e30
let missed = 0

* current off, rail low then pd high, at vrail 3.63 v
* every supply and source counts: vrail, the inputs, avdd, dvdd and the logic pins
let off_ua = 0
let t1 = 1.45e-6
let k = 0
while k < 2
  let ta = t1 + 2e-6*k
  let tb = ta + 0.5e-6
  let ivr = none
  let ivp = none
  let ivn = none
  let ivc = none
  let iav = none
  let idv = none
  let irl = none
  let ipd = none
  meas tran ivr avg i(vvrail) from=$&ta to=$&tb
  meas tran ivp avg i(vvinp) from=$&ta to=$&tb
  meas tran ivn avg i(vvinn) from=$&ta to=$&tb
  meas tran ivc avg i(vvcm) from=$&ta to=$&tb
  meas tran iav avg i(vavdd) from=$&ta to=$&tb
  meas tran idv avg i(vdvdd) from=$&ta to=$&tb
  meas tran irl avg i(vrail_src) from=$&ta to=$&tb
  meas tran ipd avg i(vpd_src) from=$&ta to=$&tb
  let missed = missed + (ivr eq none) + (ivp eq none) + (ivn eq none) + (ivc eq none)
  let missed = missed + (iav eq none) + (idv eq none) + (irl eq none) + (ipd eq none)
  let sum = abs(ivr) + abs(ivp) + abs(ivn) + abs(ivc) + abs(iav) + abs(idv) + abs(irl) + abs(ipd)
  let off_ua = max(off_ua, 1e6*sum)
  let k = k + 1
end
let rail_off_ua = off_ua

* current on at vrail 3.6 v
let ion = none
meas tran ion avg i(vvrail) from=5.5u to=6u
let missed = missed + (ion eq none)
let rail_on_ua = -1e6*ion

* divider turn-on to xptop's gate at half of vrail, after pd falls at 4 us and after rail rises at
* trise
let vrail_pd = none
let ton = none
meas tran vrail_pd find v(vrail) at=4u
let half = vrail_pd/2
meas tran ton when v(xr.off)=$&half fall=1 td=4u
let missed = missed + (vrail_pd eq none) + (ton eq none)
let enable_ns = 1e9*(ton - 4e-6)
let vrail_rise = none
let ton_rail = none
meas tran vrail_rise find v(vrail) at=$&trise
let half = vrail_rise/2
meas tran ton_rail when v(xr.off)=$&half fall=1 td=$&trise
let missed = missed + (vrail_rise eq none) + (ton_rail eq none)
let enable_rail_ns = 1e9*(ton_rail - trise)

* settled tap at 3.6, 3.3 and 3.0 v, and the ratio against 0.5
let vrail_36_v = none
let vrail_33_v = none
let vrail_30_v = none
let tap_36_v = none
let tap_33_v = none
let tap_30_v = none
meas tran vrail_36_v find v(vrail) at=5.99u
meas tran vrail_33_v find v(vrail) at=6.99u
meas tran vrail_30_v find v(vrail) at=10.99u
meas tran tap_36_v find v(xr.tap) at=5.99u
meas tran tap_33_v find v(xr.tap) at=6.99u
meas tran tap_30_v find v(xr.tap) at=10.99u
let missed = missed + (vrail_36_v eq none) + (vrail_33_v eq none) + (vrail_30_v eq none)
let missed = missed + (tap_36_v eq none) + (tap_33_v eq none) + (tap_30_v eq none)
let err36 = abs(tap_36_v/vrail_36_v - 0.5)/0.5
let err33 = abs(tap_33_v/vrail_33_v - 0.5)/0.5
let err30 = abs(tap_30_v/vrail_30_v - 0.5)/0.5
let ratio_error_pct = 100*max(err36, max(err33, err30))

* the hold capacitor just before each join, settled 0.99 us after it, and what is left of the step
* one track time after it: from below at tj1 and from above at tj2 at 3.3 v, and at trise, where it
* tracked vinp at vcm's level while the divider was off
* the levels are found to seven digits, so each step is found against its own settled level
let low_from_v = none
let low_settled_v = none
let low_left = none
let high_from_v = none
let high_settled_v = none
let high_left = none
let rise_from_v = none
let rise_settled_v = none
let rise_left = none
let ta = tj1 - 1e-9
let tb = tj1 + track
let tc = tj1 + 0.99e-6
meas tran low_from_v find v(h) at=$&ta
meas tran low_settled_v find v(h) at=$&tc
let dh = v(h) - low_settled_v
meas tran low_left find dh at=$&tb
let ta = tj2 - 1e-9
let tb = tj2 + track
let tc = tj2 + 0.99e-6
meas tran high_from_v find v(h) at=$&ta
meas tran high_settled_v find v(h) at=$&tc
let dh = v(h) - high_settled_v
meas tran high_left find dh at=$&tb
let ta = trise - 1e-9
let tb = trise + track
let tc = trise + 0.99e-6
meas tran rise_from_v find v(h) at=$&ta
meas tran rise_settled_v find v(h) at=$&tc
let dh = v(h) - rise_settled_v
meas tran rise_left find dh at=$&tb
let missed = missed + (low_from_v eq none) + (low_settled_v eq none) + (low_left eq none)
let missed = missed + (high_from_v eq none) + (high_settled_v eq none) + (high_left eq none)
let missed = missed + (rise_from_v eq none) + (rise_settled_v eq none) + (rise_left eq none)
let low_left_uv = 1e6*low_left
let high_left_uv = 1e6*high_left
let rise_left_uv = 1e6*rise_left
let tap_settle_mv = 1e-3*max(abs(low_left_uv), abs(high_left_uv))
let track_ns = 1e9*track

* selector resistance: rail high on the tap and vcm gates, then rail low on the vinp and vinn gates
let dtap = v(inp) - v(xr.tap)
let dvcm = v(inn) - v(vcm)
let dvinp = v(inp) - v(vinp)
let dvinn = v(inn) - v(vinn)
let sel_ohm = 0
let k = 0
while k < 10
  let ta = tsel + k*tlev + 0.2e-6
  let tb = tsel + k*tlev + 0.45e-6
  let dp1 = none
  let dp2 = none
  let dn1 = none
  let dn2 = none
  if k < 5
    meas tran dp1 find dtap at=$&ta
    meas tran dp2 find dtap at=$&tb
    meas tran dn1 find dvcm at=$&ta
    meas tran dn2 find dvcm at=$&tb
  else
    meas tran dp1 find dvinp at=$&ta
    meas tran dp2 find dvinp at=$&tb
    meas tran dn1 find dvinn at=$&ta
    meas tran dn2 find dvinn at=$&tb
  end
  let missed = missed + (dp1 eq none) + (dp2 eq none) + (dn1 eq none) + (dn2 eq none)
  let rp = (dp1 - dp2)/(2*iinj)
  let rn = (dn1 - dn2)/(2*iinj)
  let sel_ohm = max(sel_ohm, max(rp, rn))
  if k eq 4
    let sensor_ohm = sel_ohm
  end
  let k = k + 1
end
let selector_ohm = sensor_ohm
let input_ohm = sel_ohm

if missed eq 0
  print rail_on_ua rail_off_ua tap_settle_mv ratio_error_pct selector_ohm input_ohm enable_ns
  print enable_rail_ns track_ns vrail_36_v tap_36_v vrail_33_v tap_33_v vrail_30_v tap_30_v
  print low_from_v low_settled_v low_left_uv high_from_v high_settled_v high_left_uv
  print rise_from_v rise_settled_v rise_left_uv
else
  echo rail_input: $&missed measures failed and no figure is printed
end

* cpu of this ngspice process
set pid = $$
echo cpu_s = `ps -o times= -p $pid`
.endc

.end
