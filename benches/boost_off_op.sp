* Bottom-plate switches started half on, with vhv up and with vhv still low

* Gear integration: trapezoidal rings on the floating boost nodes.
.option method=gear

vhv vhv 0 {vrect}
vdd vdd 0 {vdd}

* Two copies of the switch network and its drivers. In the first both rails are up. In the
* second vhv is still at 0 V (storage charged after vdd, so every terminal sits at ground) and
* the drivers can assert neither on nor off.

* phase generator at rest, one kit inverter for each copy's six bottom-plate drivers
xpgup vdd 0 0 vdd vdd pgup sky130_fd_sc_hd__inv_1
xpglow vdd 0 0 vdd vdd pglow sky130_fd_sc_hd__inv_1

* rails up
rinup1bp pgup inup1bp 1k
xdup1bp inup1bp onup1bp offup1bp vdd vhv 0 ls_driver
rinup1bn pgup inup1bn 1k
xdup1bn inup1bn onup1bn offup1bn vdd vhv 0 ls_driver
rinup2bp pgup inup2bp 1k
xdup2bp inup2bp onup2bp offup2bp vdd vhv 0 ls_driver
rinup2bn pgup inup2bn 1k
xdup2bn inup2bn onup2bn offup2bn vdd vhv 0 ls_driver
rinup3bp pgup inup3bp 1k
xdup3bp inup3bp onup3bp offup3bp vdd vhv 0 ls_driver
rinup3bn pgup inup3bn 1k
xdup3bn inup3bn onup3bn offup3bn vdd vhv 0 ls_driver

* flip capacitors with 1 Ohm ESR, biased where the last flip left them, harvester stood off
vbias1 bias1 0 {0.288*vrect}
vbias2 bias2 0 {0.525*vrect}
vbias3 bias3 0 {0.763*vrect}
cpup vpup vnup 10n
rpup vpup vnup 20meg
rbvpup vpup vhv 100meg
rbvnup vnup 0 100meg
cf1up cf1tup cf1eup 47n
resr1up cf1eup cf1bup 1
rbt1up cf1tup vhv 100meg
rbb1up cf1bup bias1 100meg
cf2up cf2tup cf2eup 47n
resr2up cf2eup cf2bup 1
rbt2up cf2tup vhv 100meg
rbb2up cf2bup bias2 100meg
cf3up cf3tup cf3eup 47n
resr3up cf3eup cf3bup 1
rbt3up cf3tup vhv 100meg
rbb3up cf3bup bias3 100meg

xup vpup vnup cf1tup cf1bup cf2tup cf2bup cf3tup cf3bup 0 vhv 0 vhv onup1bp offup1bp onup1bn offup1bn 0 vhv 0 vhv onup2bp offup2bp onup2bn offup2bn 0 vhv 0 vhv onup3bp offup3bp onup3bn offup3bn 0 vhv 0 vhv vhv vdd 0 switch_network

* vhv still low: the drivers' and the network's vhv on ground
rinlow1bp pglow inlow1bp 1k
xdlow1bp inlow1bp onlow1bp offlow1bp vdd 0 0 ls_driver
rinlow1bn pglow inlow1bn 1k
xdlow1bn inlow1bn onlow1bn offlow1bn vdd 0 0 ls_driver
rinlow2bp pglow inlow2bp 1k
xdlow2bp inlow2bp onlow2bp offlow2bp vdd 0 0 ls_driver
rinlow2bn pglow inlow2bn 1k
xdlow2bn inlow2bn onlow2bn offlow2bn vdd 0 0 ls_driver
rinlow3bp pglow inlow3bp 1k
xdlow3bp inlow3bp onlow3bp offlow3bp vdd 0 0 ls_driver
rinlow3bn pglow inlow3bn 1k
xdlow3bn inlow3bn onlow3bn offlow3bn vdd 0 0 ls_driver

cplow vplow vnlow 10n
rplow vplow vnlow 20meg
rbvplow vplow 0 100meg
rbvnlow vnlow 0 100meg
cf1low cf1tlow cf1elow 47n
resr1low cf1elow cf1blow 1
rbt1low cf1tlow 0 100meg
rbb1low cf1blow 0 100meg
cf2low cf2tlow cf2elow 47n
resr2low cf2elow cf2blow 1
rbt2low cf2tlow 0 100meg
rbb2low cf2blow 0 100meg
cf3low cf3tlow cf3elow 47n
resr3low cf3elow cf3blow 1
rbt3low cf3tlow 0 100meg
rbb3low cf3blow 0 100meg

xlow vplow vnlow cf1tlow cf1blow cf2tlow cf2blow cf3tlow cf3blow 0 0 0 0 onlow1bp offlow1bp onlow1bn offlow1bn 0 0 0 0 onlow2bp offlow2bp onlow2bn offlow2bn 0 0 0 0 onlow3bp offlow3bp onlow3bn offlow3bn 0 0 0 0 0 vdd 0 switch_network

* the half-on state: every boosted gate at 0.6 V with its pass device's gate q pulled low
.ic v(xup.g1bp)=0.6 v(xup.g1bn)=0.6 v(xup.g2bp)=0.6 v(xup.g2bn)=0.6 v(xup.g3bp)=0.6 v(xup.g3bn)=0.6
.ic v(xlow.g1bp)=0.6 v(xlow.g1bn)=0.6 v(xlow.g2bp)=0.6 v(xlow.g2bn)=0.6 v(xlow.g3bp)=0.6 v(xlow.g3bn)=0.6
.ic v(xup.xb1bp.q)=0 v(xup.xb1bn.q)=0 v(xup.xb2bp.q)=0 v(xup.xb2bn.q)=0 v(xup.xb3bp.q)=0 v(xup.xb3bn.q)=0
.ic v(xlow.xb1bp.q)=0 v(xlow.xb1bn.q)=0 v(xlow.xb2bp.q)=0 v(xlow.xb2bn.q)=0 v(xlow.xb3bp.q)=0 v(xlow.xb3bn.q)=0

.control
set num_threads=1
tran 10n 10u
set wr_singlescale
set wr_vecnames
wrdata boost_off_op.txt v(xup.g1bp) v(xup.g1bn) v(xup.g2bp) v(xup.g2bn) v(xup.g3bp) v(xup.g3bn) v(xlow.g1bp) v(xlow.g1bn) v(xlow.g2bp) v(xlow.g2bn) v(xlow.g3bp) v(xlow.g3bn) v(cf1bup) v(cf2bup) v(cf3bup) v(vpup) v(vnup) v(cf1blow) v(cf2blow) v(cf3blow) v(vplow) v(vnlow)
rusage time
.endc

.end
