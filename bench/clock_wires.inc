* estimated wire of the clock buffers' outputs across the stage, until the stage is drawn
cw_ph1 ph1 0 20f
cw_ph1_b ph1_b 0 20f
cw_ph1e ph1e 0 20f
cw_ph1e_b ph1e_b 0 20f
cw_ph2 ph2 0 20f
cw_ph2_b ph2_b 0 20f
cw_ph2e ph2e 0 20f
cw_ph2e_b ph2e_b 0 20f
cw_cal_buf cal_buf 0 20f
cw_cal_buf_b cal_buf_b 0 20f
cw_track_in track_in 0 20f
cw_track_in_b track_in_b 0 20f
cw_track_cal track_cal 0 20f
cw_track_cal_b track_cal_b 0 20f
cw_strobe strobe 0 20f
