loop gain of the residue loop in p2, p3 and p4

* supplies and references
vavdd avdd 0 {vdd}
vvcm vcm_src 0 1.65
rvcm vcm_src vcm 50
vvrefp vrefp_src 0 2.15
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 1.15
rvrefn vrefn_src vrefn 50
rvinp vcm_src vinp 50
rvinn vcm_src vinn 50
iref avdd ibias 10u
rref avdd ibias 10meg
cref avdd ibias 1p

* group selects, 0 or 1, each driven at avdd through 50 ohm
.subckt drive select pin pin_b avdd
bpin pin_src 0 v=v(avdd)*v(select)
bpinb pin_b_src 0 v=v(avdd)*(1-v(select))
rpin pin_src pin 50
rpinb pin_b_src pin_b 50
.ends
vs_speed s_speed 0 0
vs_track s_track 0 0
vs_ch_cm s_ch_cm 0 0
vs_ch_out s_ch_out 0 0
vs_ch_sum s_ch_sum 0 0
vs_c1_out s_c1_out 0 0
vs_c1_cm s_c1_cm 0 0
vs_c1_sum s_c1_sum 0 0
vs_c1_refp s_c1_refp 0 0
vs_c1_refn s_c1_refn 0 0
vs_c1_refcm s_c1_refcm 0 0
vs_c2_sum s_c2_sum 0 0
vs_c2_out s_c2_out 0 0
vs_c2_cm s_c2_cm 0 0
vs_idle s_idle 0 0
vs_az s_az 0 0
vs_refresh s_refresh 0 0
vs_sense s_sense 0 0
xdslow s_speed slow slow_b avdd drive
xdtrack s_track track track_b avdd drive
xdch_cm s_ch_cm ch_cm ch_cm_b avdd drive
xdch_out s_ch_out ch_out ch_out_b avdd drive
xdch_sum s_ch_sum ch_sum ch_sum_b avdd drive
xdc1_out s_c1_out c1_out c1_out_b avdd drive
xdc1_cm s_c1_cm c1_cm c1_cm_b avdd drive
xdc1_sum s_c1_sum c1_sum c1_sum_b avdd drive
xdc1_refp s_c1_refp c1_refp c1_refp_b avdd drive
xdc1_refn s_c1_refn c1_refn c1_refn_b avdd drive
xdc1_refcm s_c1_refcm c1_refcm c1_refcm_b avdd drive
xdc2_sum s_c2_sum c2_sum c2_sum_b avdd drive
xdc2_out s_c2_out c2_out c2_out_b avdd drive
xdc2_cm s_c2_cm c2_cm c2_cm_b avdd drive
xdidle s_idle idle idle_b avdd drive
xdaz s_az az az_b avdd drive
xdrefresh s_refresh refresh refresh_b avdd drive
xdsense s_sense sense sense_b avdd drive

* blocks, wired as the loop cell with the probes cut in
xbias ibias slow slow_b 0 avdd vbn vbnc vbpc vbp vbcm avdd 0 bias
xota sump sumn azp azn otap otan cmc_ota vbn vbnc vbpc vbp avdd 0 ota
xcmfb outp outn cmc vcm vbcm refresh refresh_b sense sense_b avdd 0 cmfb
cwcmc cmc_ota 0 10f
xcaps vinp vinn vrefp vrefn vcm sump sumn outp outn azp azn
+ track track_b ch_cm ch_out ch_out_b ch_sum c1_out c1_out_b c1_cm
+ c1_sum c1_refp c1_refp_b c1_refn c1_refn_b c1_refcm c1_refcm_b c2_sum c2_out c2_out_b
+ c2_cm c2_cm_b idle az avdd 0 switched_caps

* tian probes: differential at the ota outputs, common mode at cmc
vprp outp otap dc 0 ac 0
iprp 0 otap dc 0 ac 0
vprn outn otan dc 0 ac 0 180
iprn 0 otan dc 0 ac 0 180
vprc cmc_ota cmc dc 0 ac 0
iprc 0 cmc dc 0 ac 0

* dc feedback, open above 1 khz
lfbp outp sump 1g
lfbn outn sumn 1g
lazp vcm azp 1g
lazn vcm azn 1g
bcopy cmc_dc 0 v=v(vbcm)+0.5*(v(outp)+v(outn))-v(vcm)
lcm cmc_dc cmc_ota 1g

* the shunt lets the operating point solve in p2 at slow process and -40 c with avdd at 3.6 v,
* where gmin and source stepping fail with the ch bottom plate floating
.option rshunt=1e12

.control
save otap otan outp outn cmc vprp#branch vprn#branch vprc#branch
setplot const
let phase_margin_deg = 1000
let cm_phase_margin_deg = 1000

foreach speed 0 1
  alter vs_speed dc=$speed
  foreach phase 2 3 4 5
    foreach group track ch_cm ch_out ch_sum c1_out c1_cm c1_sum c1_refcm c2_sum c2_out c2_cm idle az refresh sense
      alter vs_$group dc=0
    end
    * the floating capacitor keeps one plate switched, ch to vcm in p2 and c2 to sum in p3, because
    * the operating point does not solve with a floating top plate; the other plate still floats,
    * so about 30 ff of bottom plate loads out or sum through the capacitor
    if $phase = 2
      set groups = ( c1_refcm c1_sum c2_sum c2_out sense ch_cm )
    end
    if $phase = 3
      set groups = ( ch_sum ch_out c1_out c1_cm refresh c2_sum )
    end
    if $phase = 4
      set groups = ( ch_out ch_cm c1_out c1_sum c2_sum c2_cm sense )
    end
    * 5 is auto-zero (c11 p4), where the summing nodes sit at vcm and the differential probe sees
    * the aux loop alone
    if $phase = 5
      set groups = ( track ch_cm c1_cm c1_refcm c2_sum c2_cm idle az sense )
    end
    foreach group $groups
      alter vs_$group dc=1
    end
    set stage = p{$phase}
    if $phase = 5
      set stage = az
    end
    if $speed = 0
      set case = {$stage}_fast
    else
      set case = {$stage}_slow
    end

    op
    let cm = 0.5*(v(outp)+v(outn))
    set s_cm = "$&cm"

    foreach loop 1 2
      if $loop = 1
        alter vprp acmag=1
        alter vprn acmag=1
      else
        alter vprc acmag=1
      end
      ac dec 20 1k 10g
      if $loop = 1
        let a = (i(vprp)-i(vprn))/2
        let b = (v(otap)-v(otan))/2
        alter vprp acmag=0
        alter vprn acmag=0
        alter iprp acmag=1
        alter iprn acmag=1
      else
        let a = i(vprc)
        let b = v(cmc)
        alter vprc acmag=0
        alter iprc acmag=1
      end
      set vplot = $curplot
      ac dec 20 1k 10g
      if $loop = 1
        let c = (i(vprp)-i(vprn))/2
        let d = (v(otap)-v(otan))/2
        alter iprp acmag=0
        alter iprn acmag=0
      else
        let c = i(vprc)
        let d = v(cmc)
        alter iprc acmag=0
      end
      let x = {$vplot}.a*d - {$vplot}.b*c - {$vplot}.b
      let t = x/(1-x)
      let tmag = mag(t)
      let tph = 180/pi*cph(t)
*     loop gain and phase for the datasheet (make plots)
      wrdata loop_{$case}_{$loop}.dat tmag tph
      let fu = -1
      let ph = 0
      meas ac fu when tmag=1 fall=1
      meas ac ph find tph at=fu
      let pm = 180 + ph
      if fu < 0
        let pm = -1
      end
      let t0 = db(tmag[0])
      set s_pm = "$&pm"
      set s_fu = "$&fu"
      set s_t0 = "$&t0"
      setplot const
      if $loop = 1
        echo "pm_{$case}_deg = $s_pm"
        echo "fu_{$case}_hz = $s_fu"
        echo "t0_{$case}_db = $s_t0"
        if $phase = 4
          let tau = 1e9/(2*pi*$s_fu)
          echo "tau_{$case}_ns = $&tau"
        end
        if $phase = 5
          echo "az_margin_{$case}_deg = $s_pm"
        else
          if $s_pm < phase_margin_deg
            let phase_margin_deg = $s_pm
          end
        end
      else
        echo "cm_pm_{$case}_deg = $s_pm"
        echo "cm_fu_{$case}_hz = $s_fu"
        echo "cm_t0_{$case}_db = $s_t0"
        if $s_pm < cm_phase_margin_deg
          let cm_phase_margin_deg = $s_pm
        end
      end
    end
    echo "out_cm_{$case}_v = $s_cm"
    echo "out_cm_v = $s_cm"
  end
end

print phase_margin_deg cm_phase_margin_deg
* cpu of this ngspice process, icarus included
set pid = $$
echo cpu_s = `ps -o times= -p $pid`
.endc

.end
