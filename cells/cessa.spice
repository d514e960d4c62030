* Cessa top level

* Reference, comparator, trim and the logic behind kit buffers
.subckt cessa_sense vp vn sel start done nb pb vdd vss clk rst_n cal_done
xbias izcd idac nb pb vdd vss bias
xzcd vp vn sel cal ratio izcd ntrim cmp vdd vss zcd
xdac trim0 trim1 trim2 trim3 trim4 cal idac ntrim vdd vss trim_dac

xbrst rst_n vss vss vdd vdd rst_l sky130_fd_sc_hd__buf_1
xbcmp cmp vss vss vdd vdd cmp_l sky130_fd_sc_hd__buf_1
xbdone done vss vss vdd vdd done_l sky130_fd_sc_hd__buf_1
* The clock's buffer is the root of the logic's clock tree, inside its kit-cell view. In the
* cosim view the input bridge reads the clock pin, so nothing there needs the buffer.
xctrl clk rst_l cmp_l done_l sel_l cal_l ratio_l start_l t4_l t3_l t2_l t1_l t0_l cal_done_l vdd vss cessa_ctrl
xbsel sel_l vss vss vdd vdd sel sky130_fd_sc_hd__buf_1
xbcal cal_l vss vss vdd vdd cal sky130_fd_sc_hd__buf_1
xbratio ratio_l vss vss vdd vdd ratio sky130_fd_sc_hd__buf_1
xbstart start_l vss vss vdd vdd start sky130_fd_sc_hd__buf_1
xbt4 t4_l vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbt3 t3_l vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbt2 t2_l vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbt1 t1_l vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbt0 t0_l vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_1
xbcd cal_done_l vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_1
.ends cessa_sense

* The above with the phase generator
.subckt cessa_control vp vn e1tp e1tn e1bp e1bn e2tp e2tn e2bp e2bn e3tp e3tn e3bp e3bn esa esb vdd vss clk rst_n cal_done
xsense vp vn sel start done nb pb vdd vss clk rst_n cal_done cessa_sense
xphase start sel nb pb e1tp e1tn e1bp e1bn e2tp e2tn e2bp e2bn e3tp e3tn e3bp e3bn esa esb done vdd vss phase_gen
.ends cessa_control

.subckt cessa vp vn cf1t cf1b cf2t cf2b cf3t cf3b vrect vhv vdd vss clk rst_n cal_done
xrect vp vn vrect vss rectifier
xcontrol vp vn e1tp e1tn e1bp e1bn e2tp e2tn e2bp e2bn e3tp e3tn e3bp e3bn esa esb vdd vss clk rst_n cal_done cessa_control

* Drivers, one per switch
xd1tp e1tp on1tp off1tp vdd vhv vss ls_driver
xd1tn e1tn on1tn off1tn vdd vhv vss ls_driver
xd1bp e1bp on1bp off1bp vdd vhv vss ls_driver
xd1bn e1bn on1bn off1bn vdd vhv vss ls_driver
xd2tp e2tp on2tp off2tp vdd vhv vss ls_driver
xd2tn e2tn on2tn off2tn vdd vhv vss ls_driver
xd2bp e2bp on2bp off2bp vdd vhv vss ls_driver
xd2bn e2bn on2bn off2bn vdd vhv vss ls_driver
xd3tp e3tp on3tp off3tp vdd vhv vss ls_driver
xd3tn e3tn on3tn off3tn vdd vhv vss ls_driver
xd3bp e3bp on3bp off3bp vdd vhv vss ls_driver
xd3bn e3bn on3bn off3bn vdd vhv vss ls_driver
xdsa esa onsa offsa vdd vhv vss ls_driver
xdsb esb onsb offsb vdd vhv vss ls_driver

xsw vp vn cf1t cf1b cf2t cf2b cf3t cf3b
+ on1tp off1tp on1tn off1tn on1bp off1bp on1bn off1bn
+ on2tp off2tp on2tn off2tn on2bp off2bp on2bn off2bn
+ on3tp off3tp on3tn off3tn on3bp off3bp on3bn off3bn
+ onsa offsa onsb offsb vhv vdd vss switch_network
.ends cessa
