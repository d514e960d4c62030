calibration from reset, whole circuit with an idle harvester
.include "$ROOT/cells/cessa.spice"
.include "$ROOT/cells/cessa_ctrl_cosim.spice"

* Harvester between conduction windows
ip vn vp sin(0 2.075u 22 0 0 30)
cp vp vn 10n
rp vp vn 20meg

cf1 cf1t cf1s 47n
rf1 cf1s cf1b 1
cf2 cf2t cf2s 47n
rf2 cf2s cf2b 1
cf3 cf3t cf3s 47n
rf3 cf3s cf3b 1

cs vrect 0 2.1u
rl vrect 0 5meg
vhvm vrect vhv 0
vdds vdds 0 {vdd}
rdds vdds vdd 1
cdd vdd 0 100n

vclk clks 0 pulse(0 {vdd} 10u 20n 20n 15.239u 30.51758u)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 91.55u 0 91.57u {vdd})
rrst rsts rst_n 1k

xdut vp vn cf1t cf1b cf2t cf2b cf3t cf3b vrect vhv vdd 0 clk rst_n cal_done cessa

.ic v(vrect)={vrect} v(vp)={vrect*0.8} v(vn)={vrect*0.3} v(cf1t)={vrect} v(cf1b)={vrect*0.3} v(cf2t)={vrect} v(cf2b)={vrect*0.5} v(cf3t)={vrect} v(cf3b)={vrect*0.75}

.option klu bypass=1 chgtol=1e-13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rst_n) v(cal_done) v(xdut.xcontrol.xsense.trim4) v(xdut.xcontrol.xsense.trim3) v(xdut.xcontrol.xsense.trim2) v(xdut.xcontrol.xsense.trim1) v(xdut.xcontrol.xsense.trim0) v(xdut.xcontrol.start)
tran 1u 2.2m 0 2u
wrdata calibration.txt v(clk) v(rst_n) v(cal_done) v(xdut.xcontrol.xsense.trim4) v(xdut.xcontrol.xsense.trim3) v(xdut.xcontrol.xsense.trim2) v(xdut.xcontrol.xsense.trim1) v(xdut.xcontrol.xsense.trim0) v(xdut.xcontrol.start)
.endc
