* Current-starved phase generator for the flip sequence

* One starved delay. The ramp is held at vdd while go is low and falls at the
* shared tail current once go rises. out rises when the ramp has fallen
* through the threshold of the detector at its load of about 20 nA. The ramp keeps
* falling until dump (the next delay's output) rises, which takes it off the
* tail and grounds it. The detector has no hysteresis: a latch here is
* bistable over a band of ramp voltages, and a coarse time step can settle it
* in the wrong state.
.subckt phase_gen_delay go out dump ntail pb vdd vss size=29

xgob go vss vss vdd vdd gob sky130_fd_sc_hd__inv_1
xdumpb dump vss vss vdd vdd dumpb sky130_fd_sc_hd__inv_1

* ramp: reset to vdd, discharge into the shared tail, timing capacitor
* The ramp falls from vdd to about the NMOS threshold. At ss and cold both the rail and the
* swing are low while the bias current is low too, which holds the corners inside the band.
xrst ramp go vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1 ramp go sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw2 sw dumpb ntail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap ramp vss sky130_fd_pr__cap_mim_m3_1 w={size} l={size}

* dump, gated by go so that a reset always wins
xdump ramp dump dmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdgo dmid go vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* detector, loaded while go is high
* The load is switched at its source: a switch at x would dump the charge of an idle load node onto x.
xdet x ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlen lsrc gob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xld x pb lsrc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* x rises at the load current: long devices keep this inverter's crowbar current small
xip xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xout xb vss vss vdd vdd out sky130_fd_sc_hd__inv_1

.ends phase_gen_delay


.subckt phase_gen start sel iphase e1tp e1tn e1bp e1bn e2tp e2tn e2bp e2bn e3tp e3tn e3bp e3bn
+ esa esb done vdd vss

* bias from iphase, on only while start is high
* Mirror units are separate instances of one size: in weak inversion a ratio of widths is not kept.
xstb start vss vss vdd vdd stb sky130_fd_sc_hd__inv_1
xpsw pb start iphase vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpup pb start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn2 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndn nb stb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Shared tails, about 30 nA. The phase delays use tail a and the gap delays tail b,
* so that a delay that has just fired is never on the tail of the one that it starts.
xtaila1 tla nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtaila2 tla nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtaila3 tla nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailb1 tlb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailb2 tlb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailb3 tlb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* delay chain: phase k runs from late k-1 to early k
* Stage k is a phase delay (early tap) and a gap delay (late tap). 29 um of MIM (1.7 pF) at 30 nA
* gives 64 us a phase at tt, and 8 um (0.14 pF with the switch and detector) gives 5.3 us a gap.
xm1 start early1 late1 tla pb vdd vss phase_gen_delay size=29
xg1 early1 late1 early2 tlb pb vdd vss phase_gen_delay size=8
xm2 late1 early2 late2 tla pb vdd vss phase_gen_delay size=29
xg2 early2 late2 early3 tlb pb vdd vss phase_gen_delay size=8
xm3 late2 early3 late3 tla pb vdd vss phase_gen_delay size=29
xg3 early3 late3 early4 tlb pb vdd vss phase_gen_delay size=8
xm4 late3 early4 late4 tla pb vdd vss phase_gen_delay size=29
xg4 early4 late4 early5 tlb pb vdd vss phase_gen_delay size=8
xm5 late4 early5 late5 tla pb vdd vss phase_gen_delay size=29
xg5 early5 late5 early6 tlb pb vdd vss phase_gen_delay size=8
xm6 late5 early6 late6 tla pb vdd vss phase_gen_delay size=29
xg6 early6 late6 early7 tlb pb vdd vss phase_gen_delay size=8
xm7 late6 early7 late7 tla pb vdd vss phase_gen_delay size=29
xg7 early7 late7 vss tlb pb vdd vss phase_gen_delay size=8

* phases d1 d2 d3 sh c3 c2 c1, each gated by start so that nothing from the chain
* reaches an enable or done while start is low, even as vdd ramps
xp1 early1 start start vss vss vdd vdd d1 sky130_fd_sc_hd__and3b_1
xp2 early2 late1 start vss vss vdd vdd d2 sky130_fd_sc_hd__and3b_1
xp3 early3 late2 start vss vss vdd vdd d3 sky130_fd_sc_hd__and3b_1
xp4 early4 late3 start vss vss vdd vdd sh sky130_fd_sc_hd__and3b_1
xp5 early5 late4 start vss vss vdd vdd c3 sky130_fd_sc_hd__and3b_1
xp6 early6 late5 start vss vss vdd vdd c2 sky130_fd_sc_hd__and3b_1
xp7 early7 late6 start vss vss vdd vdd c1 sky130_fd_sc_hd__and3b_1

* switch decoding: sel = 0 takes dN to tp and bn, cN to tn and bp
xe1tp d1 c1 sel vss vss vdd vdd e1tp sky130_fd_sc_hd__mux2_1
xe1bn d1 c1 sel vss vss vdd vdd e1bn sky130_fd_sc_hd__mux2_1
xe1tn c1 d1 sel vss vss vdd vdd e1tn sky130_fd_sc_hd__mux2_1
xe1bp c1 d1 sel vss vss vdd vdd e1bp sky130_fd_sc_hd__mux2_1
xe2tp d2 c2 sel vss vss vdd vdd e2tp sky130_fd_sc_hd__mux2_1
xe2bn d2 c2 sel vss vss vdd vdd e2bn sky130_fd_sc_hd__mux2_1
xe2tn c2 d2 sel vss vss vdd vdd e2tn sky130_fd_sc_hd__mux2_1
xe2bp c2 d2 sel vss vss vdd vdd e2bp sky130_fd_sc_hd__mux2_1
xe3tp d3 c3 sel vss vss vdd vdd e3tp sky130_fd_sc_hd__mux2_1
xe3bn d3 c3 sel vss vss vdd vdd e3bn sky130_fd_sc_hd__mux2_1
xe3tn c3 d3 sel vss vss vdd vdd e3tn sky130_fd_sc_hd__mux2_1
xe3bp c3 d3 sel vss vss vdd vdd e3bp sky130_fd_sc_hd__mux2_1
xesa sh vss vss vdd vdd esa sky130_fd_sc_hd__buf_1
xesb sh vss vss vdd vdd esb sky130_fd_sc_hd__buf_1

xdone late7 start vss vss vdd vdd done sky130_fd_sc_hd__and2_1

.ends phase_gen
