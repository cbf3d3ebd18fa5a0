phase generator timing driven by the conversion logic at 24 MHz
.param period=41.6667n
.include control.inc

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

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

xdut clk
+ track_req ch_cm_req ch_out_req ch_sum_req c1_out_req c1_cm_req c1_sum_req c1_refp_req c1_refn_req
+ c1_refcm_req c2_sum_req c2_out_req c2_cm_req idle_req refresh_req sense_req strobe_req slow_req
+ track track_b ch_cm ch_cm_b ch_out ch_out_b ch_sum ch_sum_b c1_out c1_out_b c1_cm c1_cm_b
+ c1_sum c1_sum_b c1_refp c1_refp_b c1_refn c1_refn_b c1_refcm c1_refcm_b c2_sum c2_sum_b
+ c2_out c2_out_b c2_cm c2_cm_b idle idle_b refresh refresh_b sense sense_b strobe strobe_b
+ slow slow_b avdd dvdd 0 phase_generator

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
cw_refresh_req refresh_req 0 5f
cw_sense_req sense_req 0 5f
cw_strobe_req strobe_req 0 5f

* switch gates, 40 fF of transmission gates and 20 fF of wire each
cl_track track 0 60f
cl_track_b track_b 0 60f
cl_ch_cm ch_cm 0 60f
cl_ch_cm_b ch_cm_b 0 60f
cl_ch_out ch_out 0 60f
cl_ch_out_b ch_out_b 0 60f
cl_ch_sum ch_sum 0 60f
cl_ch_sum_b ch_sum_b 0 60f
cl_c1_out c1_out 0 60f
cl_c1_out_b c1_out_b 0 60f
cl_c1_cm c1_cm 0 60f
cl_c1_cm_b c1_cm_b 0 60f
cl_c1_sum c1_sum 0 60f
cl_c1_sum_b c1_sum_b 0 60f
cl_c1_refp c1_refp 0 60f
cl_c1_refp_b c1_refp_b 0 60f
cl_c1_refn c1_refn 0 60f
cl_c1_refn_b c1_refn_b 0 60f
cl_c1_refcm c1_refcm 0 60f
cl_c1_refcm_b c1_refcm_b 0 60f
cl_c2_sum c2_sum 0 60f
cl_c2_sum_b c2_sum_b 0 60f
cl_c2_out c2_out 0 60f
cl_c2_out_b c2_out_b 0 60f
cl_c2_cm c2_cm 0 60f
cl_c2_cm_b c2_cm_b 0 60f
cl_idle idle 0 60f
cl_idle_b idle_b 0 60f
cl_refresh refresh 0 60f
cl_refresh_b refresh_b 0 60f
cl_sense sense 0 60f
cl_sense_b sense_b 0 60f
* two comparators on the strobe pair
cl_strobe strobe 0 60f
cl_strobe_b strobe_b 0 60f
cl_slow slow 0 30f
cl_slow_b slow_b 0 30f

.control
save clk strobe_req avdd dvdd strobe strobe_b vavdd#branch vdvdd#branch
+ track track_b ch_cm ch_cm_b ch_out ch_out_b ch_sum ch_sum_b c1_out c1_out_b c1_cm c1_cm_b
+ c1_sum c1_sum_b c1_refp c1_refp_b c1_refn c1_refn_b c1_refcm c1_refcm_b c2_sum c2_sum_b
+ c2_out c2_out_b c2_cm c2_cm_b idle idle_b refresh refresh_b sense sense_b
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

linearize clk strobe_req avdd dvdd strobe strobe_b
+ track track_b ch_cm ch_cm_b ch_out ch_out_b ch_sum ch_sum_b c1_out c1_out_b c1_cm c1_cm_b
+ c1_sum c1_sum_b c1_refp c1_refp_b c1_refn c1_refn_b c1_refcm c1_refcm_b c2_sum c2_sum_b
+ c2_out c2_out_b c2_cm c2_cm_b idle idle_b refresh refresh_b sense sense_b

let dt = 10p
let period = 41.6667n
let half = v(avdd)[0]/2
let logic_half = v(dvdd)[0]/2
let span = 1500
let nonoverlap = 1
let lead = 1
let delay = 0
let strobe_first = 1
let strobe_last = 0
let strobe_after = 0
let strobe_glitch = 0
let strobes = 0
let leads = 0
let overlaps = 0

* each rising clock edge from clock 8 to clock 61
let k = 8
while k lt 62
  let start = floor((k*period + 0.5n)/dt + 0.5)
  let stop = start + span
  let on_first = 1
  let off_last = -1
  let early_last = -1
  let normal_first = 1
  foreach group track ch_cm ch_out ch_sum c1_out c1_cm c1_sum c1_refp c1_refn c1_refcm c2_sum c2_out c2_cm idle refresh sense
    let gate_n = v($group)[start,stop] gt half
    let gate_p = v({$group}_b)[start,stop] lt half
    let state = gate_n or gate_p
    let count = length(state)
    let high_n = mean(gate_n)*count
    let high_p = mean(gate_p)*count
    let high = mean(state)*count
    if state[0] lt state[count-1]
      let t_on = (count - high)*dt
      let on_first = (t_on lt on_first) ? t_on : on_first
      let t_gate = ((count - high_n) gt (count - high_p) ? count - high_n : count - high_p)*dt
      let delay = (t_gate gt delay) ? t_gate : delay
    end
    if state[0] gt state[count-1]
      let t_off = high*dt
      let off_last = (t_off gt off_last) ? t_off : off_last
      let t_gate = (high_n gt high_p ? high_n : high_p)*dt
      let delay = (t_gate gt delay) ? t_gate : delay
      let t_first = (high_n lt high_p ? high_n : high_p)*dt
      if (gate_n[0] lt 0.5) or (gate_p[0] lt 0.5)
        let t_first = 0
      end
      set early = 0
      foreach name ch_cm ch_sum c1_cm c1_sum c2_sum idle
        strcmp other $name $group
        if $other = 0
          set early = 1
        end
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

  if v(strobe_req)[start+1000] gt logic_half
    let first_half = v(strobe)[start,start+2083] gt half
    let strobe_glitch = strobe_glitch + mean(first_half)*length(first_half)*dt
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

let nonoverlap_ns = nonoverlap*1e9
let early_lead_ns = lead*1e9
let delay_ns = delay*1e9
let strobe_start_ns = strobe_after*1e9
let strobe_p4_first_ns = strobe_first*1e9
let strobe_p4_last_ns = strobe_last*1e9
let strobe_glitch_ns = strobe_glitch*1e9
print overlaps leads strobes
print nonoverlap_ns early_lead_ns delay_ns
print strobe_start_ns strobe_p4_first_ns strobe_p4_last_ns strobe_glitch_ns
set pid = $$
echo cpu_s = `ps -o times= -p $pid`
.endc
.end
