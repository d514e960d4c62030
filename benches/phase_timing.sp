* Phase generator timing, energy per flip and idle current

.param t_ramp = 1u
.param t_start1 = 200u
.param t_start2 = 1100u
.param t_high = 800u
.param t_sel = 1050u
.param t_end = 2000u
.param t_edge = 20n

* control rail
vsupply supply 0 pwl(0 0 {t_ramp} {vdd})
rsupply supply vdd 10
csupply vdd 0 100p

* phase_gen's own supply pin, through an ammeter
vmeas vdd vdd_pg 0

* bias, with the other consumers' inputs and an ammeter on izcd
xbias izcd idac nb pb vdd 0 bias
vmz lz izcd 0
xlz lz lz vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start and sel from the control logic: 1 kOhm, 20 ns edges, kit buffers
* start stays high past done at every corner. The logic lowers it a clock after done, so the
* energy figure counts the flip up to done and the reset after start falls.
vstart start_src 0 pwl(0 0 {t_start1} 0 {t_start1 + t_edge} {vdd} {t_start1 + t_high} {vdd}
+ {t_start1 + t_high + t_edge} 0 {t_start2} 0 {t_start2 + t_edge} {vdd} {t_start2 + t_high} {vdd}
+ {t_start2 + t_high + t_edge} 0)
rstart start_src start_in 1k
xbstart start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_1
vsel sel_src 0 pwl(0 0 {t_sel} 0 {t_sel + t_edge} {vdd})
rsel sel_src sel_in 1k
xbsel sel_in 0 0 vdd vdd sel sky130_fd_sc_hd__buf_1

xdut start sel nb pb e1tp e1tn e1bp e1bn e2tp e2tn e2bp e2bn e3tp e3tn e3bp e3bn esa esb done
+ vdd_pg 0 phase_gen

* ls_driver inputs, 5 fF each (estimate until that block exists)
ce1tp e1tp 0 5f
ce1tn e1tn 0 5f
ce1bp e1bp 0 5f
ce1bn e1bn 0 5f
ce2tp e2tp 0 5f
ce2tn e2tn 0 5f
ce2bp e2bp 0 5f
ce2bn e2bn 0 5f
ce3tp e3tp 0 5f
ce3tn e3tn 0 5f
ce3bp e3bp 0 5f
ce3bn e3bn 0 5f
cesa esa 0 5f
cesb esb 0 5f
* control logic input on done, estimate
cdone done 0 5f

.option method=gear
* A 1 us step is safe because the delay detectors have no hysteresis.
.tran 1u {t_end}
.save v(vdd) v(start) v(sel) v(done) i(vmeas) i(vmz) v(e1tp) v(e1tn) v(e1bp) v(e1bn) v(e2tp) v(e2tn)
+ v(e2bp) v(e2bn) v(e3tp) v(e3tn) v(e3bp) v(e3bn) v(esa) v(esb)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata phase_timing.txt v(vdd) v(start) v(sel) v(done) i(vmeas) i(vmz) v(e1tp) v(e1tn) v(e1bp) v(e1bn)
+ v(e2tp) v(e2tn) v(e2bp) v(e2bn) v(e3tp) v(e3tn) v(e3bp) v(e3bn) v(esa) v(esb)
rusage time
.endc
.end
