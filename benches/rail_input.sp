rail_input divider current, tap settling, ratio and selector resistance

* windows: off to 4 us, on from 4 us at 3.6, 3.3 and 3.0 v, joins at tj1 and tj2, selector from tsel
.param tj1=7u tj2=9u tsel=11u tlev=0.5u iinj=10u

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvrail vrail 0 pwl(0 3.63 4u 3.63 4.01u 3.6 6u 3.6 6.01u 3.3 10u 3.3 10.01u 3.0 11u 3.0 11.01u 3.3)

* logic pins
vrail_src rail_src 0 pwl(0 0 2u 0 2.001u {dvdd} {tsel+5*tlev} {dvdd} {tsel+5*tlev+1n} 0)
rrail rail_src rail 50
vpd_src pd_src 0 pwl(0 0 2u 0 2.001u {dvdd} 4u {dvdd} 4.001u 0)
rpd pd_src pd 50

* inputs, stepped over 1.15 to 2.15 v for the selector
vvinp vinp 0 pwl(0 2.15 {tsel+5*tlev} 2.15
+ {tsel+5*tlev+1n} 1.15 {tsel+6*tlev} 1.15 {tsel+6*tlev+1n} 1.4 {tsel+7*tlev} 1.4
+ {tsel+7*tlev+1n} 1.65 {tsel+8*tlev} 1.65 {tsel+8*tlev+1n} 1.9 {tsel+9*tlev} 1.9
+ {tsel+9*tlev+1n} 2.15)
vvinn vinn 0 pwl(0 1.15 {tsel+5*tlev} 1.15
+ {tsel+5*tlev+1n} 2.15 {tsel+6*tlev} 2.15 {tsel+6*tlev+1n} 1.9 {tsel+7*tlev} 1.9
+ {tsel+7*tlev+1n} 1.65 {tsel+8*tlev} 1.65 {tsel+8*tlev+1n} 1.4 {tsel+9*tlev} 1.4
+ {tsel+9*tlev+1n} 1.15)
vvcm vcm 0 pwl(0 1.65 {tsel} 1.65
+ {tsel+1n} 1.15 {tsel+tlev} 1.15 {tsel+tlev+1n} 1.4 {tsel+2*tlev} 1.4
+ {tsel+2*tlev+1n} 1.65 {tsel+3*tlev} 1.65 {tsel+3*tlev+1n} 1.9 {tsel+4*tlev} 1.9
+ {tsel+4*tlev+1n} 2.15)

xr vrail vinp vinn vcm inp inn rail pd avdd dvdd 0 rail_input

* switched_caps input and wire
cinp inp 0 50f
cinn inn 0 50f

* hold capacitor as in switched_caps, precharged 0.65 v either side of the tap and joined by an
* ideal switch
xch h 0 cap_cmim w=25.8u l=25.8u
vpre pre 0 pwl(0 1.0 8u 1.0 8.001u 2.3)
spre pre h cpre 0 ideal
sjoin inp h cjoin 0 ideal
vcpre cpre 0 pwl(0 1 {tj1-10n} 1 {tj1-9n} 0 8u 0 8.001u 1 {tj2-10n} 1 {tj2-9n} 0)
vcjoin cjoin 0 pwl(0 0 {tj1} 0 {tj1+0.1n} 1 8u 1 8.001u 0 {tj2} 0 {tj2+0.1n} 1 {tsel-10n} 1 {tsel-9n} 0)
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

* a step of at most 1 ns keeps the 292 ns point on the settling edge
tran 1n 16.2u 0 1n

* current off, rail low then pd high, at vrail 3.63 v
* every supply and source counts: vrail, the inputs, avdd, dvdd and the logic pins
let off_ua = 0
let t1 = 1.5e-6
let k = 0
while k < 2
  let ta = t1 + 2e-6*k
  let tb = ta + 0.5e-6
  meas tran ivr avg i(vvrail) from=$&ta to=$&tb
  meas tran ivp avg i(vvinp) from=$&ta to=$&tb
  meas tran ivn avg i(vvinn) from=$&ta to=$&tb
  meas tran ivc avg i(vvcm) from=$&ta to=$&tb
  meas tran iav avg i(vavdd) from=$&ta to=$&tb
  meas tran idv avg i(vdvdd) from=$&ta to=$&tb
  meas tran irl avg i(vrail_src) from=$&ta to=$&tb
  meas tran ipd avg i(vpd_src) from=$&ta to=$&tb
  let sum = abs(ivr) + abs(ivp) + abs(ivn) + abs(ivc) + abs(iav) + abs(idv) + abs(irl) + abs(ipd)
  let off_ua = max(off_ua, 1e6*sum)
  let k = k + 1
end
let rail_off_ua = off_ua

* current on at vrail 3.6 v
meas tran ion avg i(vvrail) from=5.5u to=6u
let rail_on_ua = -1e6*ion

* divider turn-on after pd falls at 4 us, to xptop's gate at half of vrail
meas tran ton when v(xr.off)=1.8 fall=1 td=4u
let enable_ns = 1e9*(ton - 4e-6)

* ratio at 3.6, 3.3 and 3.0 v, against 0.5
meas tran tap36 find v(xr.tap) at=5.99u
meas tran tap33 find v(xr.tap) at=6.99u
meas tran tap30 find v(xr.tap) at=10.99u
let err36 = abs(tap36/3.6 - 0.5)/0.5
let err33 = abs(tap33/3.3 - 0.5)/0.5
let err30 = abs(tap30/3.0 - 0.5)/0.5
let ratio_error_pct = 100*max(err36, max(err33, err30))

* settling, from below at tj1 and from above at tj2, each against the tap settled 1 us later
let ta = tj1 + 292e-9
let tb = tj1 + 0.99e-6
meas tran h1 find v(h) at=$&ta
meas tran s1 find v(h) at=$&tb
let ta = tj2 + 292e-9
let tb = tj2 + 0.99e-6
meas tran h2 find v(h) at=$&ta
meas tran s2 find v(h) at=$&tb
let tap_settle_mv = 1000*max(abs(h1 - s1), abs(h2 - s2))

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

print rail_on_ua rail_off_ua tap_settle_mv ratio_error_pct selector_ohm input_ohm enable_ns

* cpu of this ngspice process
set pid = $$
echo cpu_s = `ps -o times= -p $pid`
.endc

.end
