* Power-up with vdd first: vhv ramps from 0 V once vdd is up, while every phase input rests low

* Gear integration: trapezoidal leaves a spurious offset of tens of nA in
* supply and pin currents after each edge.
.option method=gear

.param t_vhv = 60u

* vdd rises in 10 us, vhv follows 40 us after vdd is up (storage charged after vdd)
vdd vdd 0 pwl(0 0 10u 0 20u {vdd})
vhv vhv 0 pwl(0 0 {t_vhv} 0 {t_vhv+ramp_us*1u} {vrect})

* phase generator at rest, one kit inverter an input
xpg1tp vdd 0 0 vdd vdd pg1tp sky130_fd_sc_hd__inv_1
rin1tp pg1tp in1tp 1k
xd1tp in1tp on1tp off1tp vdd vhv 0 ls_driver
xpg1tn vdd 0 0 vdd vdd pg1tn sky130_fd_sc_hd__inv_1
rin1tn pg1tn in1tn 1k
xd1tn in1tn on1tn off1tn vdd vhv 0 ls_driver
xpg1bp vdd 0 0 vdd vdd pg1bp sky130_fd_sc_hd__inv_1
rin1bp pg1bp in1bp 1k
xd1bp in1bp on1bp off1bp vdd vhv 0 ls_driver
xpg1bn vdd 0 0 vdd vdd pg1bn sky130_fd_sc_hd__inv_1
rin1bn pg1bn in1bn 1k
xd1bn in1bn on1bn off1bn vdd vhv 0 ls_driver
xpg2tp vdd 0 0 vdd vdd pg2tp sky130_fd_sc_hd__inv_1
rin2tp pg2tp in2tp 1k
xd2tp in2tp on2tp off2tp vdd vhv 0 ls_driver
xpg2tn vdd 0 0 vdd vdd pg2tn sky130_fd_sc_hd__inv_1
rin2tn pg2tn in2tn 1k
xd2tn in2tn on2tn off2tn vdd vhv 0 ls_driver
xpg2bp vdd 0 0 vdd vdd pg2bp sky130_fd_sc_hd__inv_1
rin2bp pg2bp in2bp 1k
xd2bp in2bp on2bp off2bp vdd vhv 0 ls_driver
xpg2bn vdd 0 0 vdd vdd pg2bn sky130_fd_sc_hd__inv_1
rin2bn pg2bn in2bn 1k
xd2bn in2bn on2bn off2bn vdd vhv 0 ls_driver
xpg3tp vdd 0 0 vdd vdd pg3tp sky130_fd_sc_hd__inv_1
rin3tp pg3tp in3tp 1k
xd3tp in3tp on3tp off3tp vdd vhv 0 ls_driver
xpg3tn vdd 0 0 vdd vdd pg3tn sky130_fd_sc_hd__inv_1
rin3tn pg3tn in3tn 1k
xd3tn in3tn on3tn off3tn vdd vhv 0 ls_driver
xpg3bp vdd 0 0 vdd vdd pg3bp sky130_fd_sc_hd__inv_1
rin3bp pg3bp in3bp 1k
xd3bp in3bp on3bp off3bp vdd vhv 0 ls_driver
xpg3bn vdd 0 0 vdd vdd pg3bn sky130_fd_sc_hd__inv_1
rin3bn pg3bn in3bn 1k
xd3bn in3bn on3bn off3bn vdd vhv 0 ls_driver
xpgsa vdd 0 0 vdd vdd pgsa sky130_fd_sc_hd__inv_1
rinsa pgsa insa 1k
xdsa insa onsa offsa vdd vhv 0 ls_driver
xpgsb vdd 0 0 vdd vdd pgsb sky130_fd_sc_hd__inv_1
rinsb pgsb insb 1k
xdsb insb onsb offsb vdd vhv 0 ls_driver

* pin meters
vmvp vp vpx 0
vmvn vn vnx 0
vmcf1t cf1t cf1tx 0
vmcf1b cf1b cf1bx 0
vmcf2t cf2t cf2tx 0
vmcf2b cf2b cf2bx 0
vmcf3t cf3t cf3tx 0
vmcf3b cf3b cf3bx 0

* harvester, stood off by the rectifier at the end of conduction
cp vpx vnx 10n
rp vpx vnx 20meg
rbvp vpx vhv 100meg $ stand-in for the rectifier PMOS
rbvn vnx 0 100meg $ stand-in for the rectifier diode

* flip capacitors with 1 Ohm ESR, biased where the last flip left them as vhv rises
cf1 cf1tx cf1e 47n
resr1 cf1e cf1bx 1
vbias1 bias1 0 pwl(0 0 {t_vhv} 0 {t_vhv+ramp_us*1u} {0.288*vrect})
rbt1 cf1tx vhv 100meg
rbb1 cf1bx bias1 100meg
cf2 cf2tx cf2e 47n
resr2 cf2e cf2bx 1
vbias2 bias2 0 pwl(0 0 {t_vhv} 0 {t_vhv+ramp_us*1u} {0.525*vrect})
rbt2 cf2tx vhv 100meg
rbb2 cf2bx bias2 100meg
cf3 cf3tx cf3e 47n
resr3 cf3e cf3bx 1
vbias3 bias3 0 pwl(0 0 {t_vhv} 0 {t_vhv+ramp_us*1u} {0.763*vrect})
rbt3 cf3tx vhv 100meg
rbb3 cf3bx bias3 100meg

xsw vp vn cf1t cf1b cf2t cf2b cf3t cf3b on1tp off1tp on1tn off1tn on1bp off1bp on1bn off1bn on2tp off2tp on2tn off2tn on2bp off2bp on2bn off2bn on3tp off3tp on3tn off3tn on3bp off3bp on3bn off3bn onsa offsa onsb offsb vhv vdd 0 switch_network

.csparam tstop={ramp_us*1u+120u}
.csparam tstep={(ramp_us*1u+120u)/2000}

.control
set num_threads=1
tran $&tstep $&tstop
set wr_singlescale
set wr_vecnames
wrdata boost_off_power.txt v(vdd) v(vhv) v(vp) v(vn) v(cf1t) v(cf1b) v(cf2t) v(cf2b) v(cf3t) v(cf3b) v(off1tp) v(off1tn) v(off1bp) v(off1bn) v(off2tp) v(off2tn) v(off2bp) v(off2bn) v(off3tp) v(off3tn) v(off3bp) v(off3bn) v(offsa) v(offsb) v(xsw.g1bp) v(xsw.g1bn) v(xsw.g2bp) v(xsw.g2bn) v(xsw.g3bp) v(xsw.g3bn) i(vmvp) i(vmvn) i(vmcf1t) i(vmcf1b) i(vmcf2t) i(vmcf2b) i(vmcf3t) i(vmcf3b)
rusage time
.endc

.end
