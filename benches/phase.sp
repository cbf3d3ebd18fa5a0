phase generator timing driven by the conversion logic at 24 MHz
.param period=41.6667n
.include control.inc

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvcm vcm 0 1.65

* clock, reset, enable, comparators
vclk clk_src 0 pulse(0 {dvdd} 0 1n 1n {period/2-1n} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 60n 0 61n {dvdd})
rrst rst_src rst_n 50
ven en_src 0 {dvdd}
ren en_src en 50
vhi hi_src 0 pulse(0 {dvdd} {period/2} 1n 1n {4*period-1n} {8*period})
rhi hi_src cmp_hi 50
vlo lo_src 0 pulse({dvdd} 0 {period/2} 1n 1n {6*period-1n} {12*period})
rlo lo_src cmp_lo 50
vslow slow_src 0 0
rslow slow_src slow_req 50
vpd pd_src 0 0
rpd pd_src pd 50
vrail rail_src 0 0
rrail rail_src rail 50

xdut clk
+ track_req ch_cm_req ch_out_req ch_sum_req c1_out_req c1_cm_req c1_sum_req c1_refp_req c1_refn_req
+ c1_refcm_req c2_sum_req c2_out_req c2_cm_req idle_req az_req refresh_req sense_req strobe_req slow_req pd
+ track track_b ch_cm ch_out ch_out_b ch_sum c1_out c1_out_b c1_cm
+ c1_sum c1_refp c1_refp_b c1_refn c1_refn_b c1_refcm c1_refcm_b c2_sum
+ c2_out c2_out_b c2_cm c2_cm_b idle az refresh refresh_b sense sense_b strobe strobe_b
+ slow slow_b power_down power_down_b avdd dvdd 0 phase_generator

* request wires
cw_track_req track_req 0 5f
cw_ch_cm_req ch_cm_req 0 5f
cw_ch_out_req ch_out_req 0 5f
cw_ch_sum_req ch_sum_req 0 5f
cw_c1_out_req c1_out_req 0 5f
cw_c1_cm_req c1_cm_req 0 5f
cw_c1_sum_req c1_sum_req 0 5f
cw_c1_refp_req c1_refp_req 0 5f
cw_c1_refn_req c1_refn_req 0 5f
cw_c1_refcm_req c1_refcm_req 0 5f
cw_c2_sum_req c2_sum_req 0 5f
cw_c2_out_req c2_out_req 0 5f
cw_c2_cm_req c2_cm_req 0 5f
cw_idle_req idle_req 0 5f
cw_az_req az_req 0 5f
cw_refresh_req refresh_req 0 5f
cw_sense_req sense_req 0 5f
cw_strobe_req strobe_req 0 5f

* early switches, both sides in one nmos at vcm
xl_ch_cm vcm ch_cm vcm 0 sg13_hv_nmos w=20u l=0.45u
xl_ch_sum vcm ch_sum vcm 0 sg13_hv_nmos w=20u l=0.45u
xl_c1_cm vcm c1_cm vcm 0 sg13_hv_nmos w=20u l=0.45u
xl_c1_sum vcm c1_sum vcm 0 sg13_hv_nmos w=20u l=0.45u
xl_c2_sum vcm c2_sum vcm 0 sg13_hv_nmos w=20u l=0.45u
xl_idle vcm idle vcm 0 sg13_hv_nmos w=20u l=0.45u
* az drives the four 8u nmos of the two t-switches and the gates of the two 1u pmos ties
xl_az1 vcm az vcm 0 sg13_hv_nmos w=8u l=0.45u
xl_az2 vcm az vcm 0 sg13_hv_nmos w=8u l=0.45u
xl_az3 vcm az vcm 0 sg13_hv_nmos w=8u l=0.45u
xl_az4 vcm az vcm 0 sg13_hv_nmos w=8u l=0.45u
xl_aztie1 vcm az vcm avdd sg13_hv_pmos w=1u l=0.4u
xl_aztie2 vcm az vcm avdd sg13_hv_pmos w=1u l=0.4u

* transmission gates, both sides in one pair at vcm
xl_track vcm track vcm 0 sg13_hv_nmos w=20u l=0.45u
xl_track_b vcm track_b vcm avdd sg13_hv_pmos w=60u l=0.4u
xl_ch_out vcm ch_out vcm 0 sg13_hv_nmos w=20u l=0.45u
xl_ch_out_b vcm ch_out_b vcm avdd sg13_hv_pmos w=60u l=0.4u
xl_c1_out vcm c1_out vcm 0 sg13_hv_nmos w=20u l=0.45u
xl_c1_out_b vcm c1_out_b vcm avdd sg13_hv_pmos w=60u l=0.4u
xl_c1_refp vcm c1_refp vcm 0 sg13_hv_nmos w=20u l=0.45u
xl_c1_refp_b vcm c1_refp_b vcm avdd sg13_hv_pmos w=60u l=0.4u
xl_c1_refn vcm c1_refn vcm 0 sg13_hv_nmos w=20u l=0.45u
xl_c1_refn_b vcm c1_refn_b vcm avdd sg13_hv_pmos w=60u l=0.4u
xl_c1_refcm vcm c1_refcm vcm 0 sg13_hv_nmos w=20u l=0.45u
xl_c1_refcm_b vcm c1_refcm_b vcm avdd sg13_hv_pmos w=60u l=0.4u
xl_c2_out vcm c2_out vcm 0 sg13_hv_nmos w=20u l=0.45u
xl_c2_out_b vcm c2_out_b vcm avdd sg13_hv_pmos w=60u l=0.4u
xl_c2_cm vcm c2_cm vcm 0 sg13_hv_nmos w=20u l=0.45u
xl_c2_cm_b vcm c2_cm_b vcm avdd sg13_hv_pmos w=60u l=0.4u

* cmfb switches, four 1u nmos and two 3u pmos on each pair
xl_refresh vcm refresh vcm 0 sg13_hv_nmos w=4u l=0.45u
xl_refresh_b vcm refresh_b vcm avdd sg13_hv_pmos w=6u l=0.4u
xl_sense vcm sense vcm 0 sg13_hv_nmos w=4u l=0.45u
xl_sense_b vcm sense_b vcm avdd sg13_hv_pmos w=6u l=0.4u

* two comparators on strobe, strobe_b unused
xl_strobe vcm strobe 0 0 sg13_hv_nmos w=4u l=0.45u
xl_strobe_b avdd strobe avdd avdd sg13_hv_pmos w=4u l=0.4u

* bias on slow
xl_slow vcm slow vcm 0 sg13_hv_nmos w=4u l=0.45u
xl_slow_b vcm slow_b 0 0 sg13_hv_nmos w=1u l=0.45u

* gate wires
cw_track track 0 20f
cw_track_b track_b 0 20f
cw_ch_cm ch_cm 0 20f
cw_ch_out ch_out 0 20f
cw_ch_out_b ch_out_b 0 20f
cw_ch_sum ch_sum 0 20f
cw_c1_out c1_out 0 20f
cw_c1_out_b c1_out_b 0 20f
cw_c1_cm c1_cm 0 20f
cw_c1_sum c1_sum 0 20f
cw_c1_refp c1_refp 0 20f
cw_c1_refp_b c1_refp_b 0 20f
cw_c1_refn c1_refn 0 20f
cw_c1_refn_b c1_refn_b 0 20f
cw_c1_refcm c1_refcm 0 20f
cw_c1_refcm_b c1_refcm_b 0 20f
cw_c2_sum c2_sum 0 20f
cw_c2_out c2_out 0 20f
cw_c2_out_b c2_out_b 0 20f
cw_c2_cm c2_cm 0 20f
cw_c2_cm_b c2_cm_b 0 20f
cw_idle idle 0 20f
cw_az az 0 20f
cw_refresh refresh 0 20f
cw_refresh_b refresh_b 0 20f
cw_sense sense 0 20f
cw_sense_b sense_b 0 20f
cw_strobe strobe 0 20f
cw_strobe_b strobe_b 0 10f
cw_slow slow 0 10f
cw_slow_b slow_b 0 10f

.control
save clk avdd dvdd strobe strobe_b vavdd#branch vdvdd#branch
+ track_req ch_cm_req ch_out_req ch_sum_req c1_out_req c1_cm_req c1_sum_req c1_refp_req c1_refn_req
+ c1_refcm_req c2_sum_req c2_out_req c2_cm_req idle_req az_req refresh_req sense_req strobe_req
+ track track_b ch_cm ch_out ch_out_b ch_sum c1_out c1_out_b c1_cm c1_sum c1_refp c1_refp_b
+ c1_refn c1_refn_b c1_refcm c1_refcm_b c2_sum c2_out c2_out_b c2_cm c2_cm_b idle az
+ refresh refresh_b sense sense_b
tran 10p 2.7u 0 0.5n

* supply power over 48 clocks
let p_avdd = -v(avdd)*i(vavdd)
let p_dvdd = -v(dvdd)*i(vdvdd)
meas tran pa avg p_avdd from=416.667n to=2416.667n
meas tran pd avg p_dvdd from=416.667n to=2416.667n
let power_avdd_uw = pa*1e6
let power_dvdd_uw = pd*1e6
let power_uw = (pa + pd)*1e6
print power_avdd_uw power_dvdd_uw power_uw

linearize clk avdd dvdd strobe strobe_b
+ track_req ch_cm_req ch_out_req ch_sum_req c1_out_req c1_cm_req c1_sum_req c1_refp_req c1_refn_req
+ c1_refcm_req c2_sum_req c2_out_req c2_cm_req idle_req az_req refresh_req sense_req strobe_req
+ track track_b ch_cm ch_out ch_out_b ch_sum c1_out c1_out_b c1_cm c1_sum c1_refp c1_refp_b
+ c1_refn c1_refn_b c1_refcm c1_refcm_b c2_sum c2_out c2_out_b c2_cm c2_cm_b idle az
+ refresh refresh_b sense sense_b

let dt = 10p
let period = 41.6667n
let half = v(avdd)[0]/2
let high_level = 0.9*v(avdd)[0]
let low_level = 0.1*v(avdd)[0]
let logic_half = v(dvdd)[0]/2
let span = 1500
let nonoverlap = 1
let lead = 1
let delay = 0
let delay_full = 0
let strobe_first = 1
let strobe_last = 0
let strobe_after = 0
let strobe_glitch = 0
let strobe_late = 0
let strobes = 0
let leads = 0
let overlaps = 0
let turns = 0
let mismatches = 0

* each rising clock edge from clock 8 to clock 61
let k = 8
while k lt 62
  let start = floor((k*period + 0.5n)/dt + 0.5)
  let stop = start + span
  let on_first = 1
  let off_last = -1
  let early_last = -1
  let normal_first = 1
  foreach group track ch_cm ch_out ch_sum c1_out c1_cm c1_sum c1_refp c1_refn c1_refcm c2_sum c2_out c2_cm idle az refresh sense
    set early = 0
    foreach name ch_cm ch_sum c1_cm c1_sum c2_sum idle az
      strcmp other $name $group
      if $other = 0
        set early = 1
      end
    end

*   early groups have no complement, so their nmos gate stands for both
    let gate_n = v($group)[start,stop] gt half
    let full_on_n = v($group)[start,stop] gt high_level
    let full_off_n = v($group)[start,stop] lt low_level
    if $early = 1
      let gate_p = gate_n
      let full_on_p = full_on_n
      let full_off_p = full_off_n
    else
      let gate_p = v({$group}_b)[start,stop] lt half
      let full_on_p = v({$group}_b)[start,stop] lt low_level
      let full_off_p = v({$group}_b)[start,stop] gt high_level
    end
    let state = gate_n or gate_p
    let count = length(state)
    let high_n = mean(gate_n)*count
    let high_p = mean(gate_p)*count
    let high = mean(state)*count

*   a switch must follow its request by the end of the window, fully on or fully off
    let wanted = v({$group}_req)[stop] gt logic_half
    if wanted
      let settled = full_on_n[count-1] and full_on_p[count-1]
    else
      let settled = full_off_n[count-1] and full_off_p[count-1]
    end
    if settled lt 0.5
      let mismatches = mismatches + 1
    end

    if state[0] lt state[count-1]
      let turns = turns + 1
      let t_on = (count - high)*dt
      let on_first = (t_on lt on_first) ? t_on : on_first
      let t_gate = ((count - high_n) gt (count - high_p) ? count - high_n : count - high_p)*dt
      let delay = (t_gate gt delay) ? t_gate : delay
      let both = full_on_n and full_on_p
      let t_full = (count - mean(both)*count)*dt
      let delay_full = (t_full gt delay_full) ? t_full : delay_full
    end
    if state[0] gt state[count-1]
      let turns = turns + 1
      let t_off = high*dt
      let off_last = (t_off gt off_last) ? t_off : off_last
      let t_gate = (high_n gt high_p ? high_n : high_p)*dt
      let delay = (t_gate gt delay) ? t_gate : delay
      let both = full_off_n and full_off_p
      let t_full = (count - mean(both)*count)*dt
      let delay_full = (t_full gt delay_full) ? t_full : delay_full
      let t_first = (high_n lt high_p ? high_n : high_p)*dt
      if (gate_n[0] lt 0.5) or (gate_p[0] lt 0.5)
        let t_first = 0
      end
      if $early = 1
        let early_last = (t_off gt early_last) ? t_off : early_last
      else
        let normal_first = (t_first lt normal_first) ? t_first : normal_first
      end
    end
  end
  if (on_first lt 0.9) and (off_last gt -0.5)
    let gap = on_first - off_last
    let nonoverlap = (gap lt nonoverlap) ? gap : nonoverlap
    let overlaps = overlaps + 1
  end
  if (early_last gt -0.5) and (normal_first lt 0.9)
    let gap = normal_first - early_last
    let lead = (gap lt lead) ? gap : lead
    let leads = leads + 1
  end

* the strobe must be low in the first half of every phase; after P4 it may lag the clock by a gate delay
  let first_half = v(strobe)[start,start+2083] gt half
  let high_time = mean(first_half)*length(first_half)*dt
  if v(strobe_req)[start-1000] gt logic_half
    let strobe_late = (high_time gt strobe_late) ? high_time : strobe_late
  else
    let strobe_glitch = strobe_glitch + high_time
  end
  if v(strobe_req)[start+1000] gt logic_half
    let fall = start + 2083
    let window = (v(strobe)[fall,start+4100] gt half) or (v(strobe_b)[fall,start+4100] lt half)
    let rise = (length(window) - mean(window)*length(window))*dt
    let where = rise + 2083*dt
    let strobe_first = (where lt strobe_first) ? where : strobe_first
    let strobe_last = (where gt strobe_last) ? where : strobe_last
    let strobe_after = (rise gt strobe_after) ? rise : strobe_after
    let strobes = strobes + 1
  end
  let k = k + 1
end

* a check that found nothing to measure reports a failing figure
if overlaps eq 0
  let nonoverlap = -1n
end
if leads eq 0
  let lead = -1n
end
if (turns eq 0) or (mismatches gt 0)
  let delay = 1u
  let delay_full = 1u
end
if strobes eq 0
  let strobe_glitch = 1u
  let strobe_late = 1u
  let strobe_after = -1n
  let strobe_first = -1n
  let strobe_last = 1u
end

let nonoverlap_ns = nonoverlap*1e9
let early_lead_ns = lead*1e9
let delay_ns = delay*1e9
let delay_full_ns = delay_full*1e9
let strobe_start_ns = strobe_after*1e9
let strobe_p4_first_ns = strobe_first*1e9
let strobe_p4_last_ns = strobe_last*1e9
let strobe_glitch_ns = strobe_glitch*1e9
let strobe_late_ns = strobe_late*1e9
print overlaps leads strobes turns mismatches
print nonoverlap_ns early_lead_ns delay_ns delay_full_ns
print strobe_start_ns strobe_p4_first_ns strobe_p4_last_ns strobe_glitch_ns strobe_late_ns
set pid = $$
echo cpu_s = `ps -o times= -p $pid`
.endc
.end
