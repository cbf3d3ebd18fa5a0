# The requests, the clock and the comparator decisions share the top edge, so that their wires
# stay short and alike; the results leave at the bottom, rst_n, en, pd and rail at the left.
# rail_sel leaves at the right, since on the top edge its buffer sat among the request buffers
# and widened their spread.
set_io_pin_constraint -region top:* -pin_names {track_req ch_cm_req ch_out_req ch_sum_req
    c1_out_req c1_cm_req c1_sum_req c1_refp_req c1_refn_req clk cmp_hi cmp_lo c1_refcm_req
    c2_sum_req c2_out_req c2_cm_req idle_req az_req refresh_req sense_req strobe_req} -group -order
set_io_pin_constraint -region bottom:* -pin_names {code[0] code[1] code[2] code[3] code[4]
    code[5] code[6] code[7] code[8] code[9] valid}
set_io_pin_constraint -region left:* -pin_names {rst_n en pd rail}
set_io_pin_constraint -region right:* -pin_names {rail_sel}
