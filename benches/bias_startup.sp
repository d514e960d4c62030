* Bias start-up after a control-rail ramp

.param t_delay = 5u
.param window = 500u

* The run goes on for the window after the ramp, so that a slow or failed start is seen.

* control rail through its source impedance
vsupply supply 0 pwl(0 0 {t_delay} 0 {t_delay + ramp_us*1u} {vdd})
rsource supply vdd 1k
csupply vdd 0 10p

xdut izcd idac nb pb vdd 0 bias

* the phase generator at rest, whose tails and loads hang on nb and pb
xpg 0 0 nb pb e1tp e1tn e1bp e1bn e2tp e2tn e2bp e2bn e3tp e3tn e3bp e3bn esa esb done vdd 0 phase_gen

* consumer inputs, diode-connected PMOS, with ammeters
vmz lz izcd 0
xlz lz lz vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmd ld idac 0
xld ld ld vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* routes to the consumers, estimated
cwz izcd 0 50f
cwd idac 0 50f

* Trapezoidal integration rings on the nanoamp outputs at ss_cold.
.option method=gear
.tran 100n {t_delay + ramp_us*1u + window}
.save v(supply) i(vsupply) i(vmz) i(vmd)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata bias_startup.txt v(supply) i(vsupply) i(vmz) i(vmd)
rusage time
.endc
.end
