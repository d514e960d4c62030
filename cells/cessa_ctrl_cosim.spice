* cessa_ctrl as its RTL, run by Icarus through d_cosim
* Command benches link the image into their run folder, since ngspice lowers the case of sim_args.

.subckt cessa_ctrl clk rst_n cmp done sel cal ratio start t4 t3 t2 t1 t0 cal_done vdd vss
ain [clk rst_n cmp done] [dclk drst dcmp ddone] ctrl_in
actrl [dclk drst dcmp ddone] [dsel dcal dratio dstart dt4 dt3 dt2 dt1 dt0 dcal_done] ctrl_rtl
aout [dsel dcal dratio dstart dt4 dt3 dt2 dt1 dt0 dcal_done] [sel cal ratio start t4 t3 t2 t1 t0 cal_done] ctrl_out
.model ctrl_in adc_bridge in_low={0.35*vdd} in_high={0.65*vdd}
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cessa_ctrl.vvp"]
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.ends cessa_ctrl
