* Current-starved phase generator for the flip sequence

* One stage of the chain. The ramp is held at vdd while go is low and falls at its own
* tail current once go rises. Two detectors of the same device read it against equal loads
* from pb. The late one is fourteen units against the early one's two, so in weak inversion
* it fires n Vt ln 7 (about 80 mV) lower, and the gap is a near-constant share (about 8%)
* of the phase at every corner. An lvt late detector held the gap against C/I at the locked
* corners but took it from 2.9 to 9.9 us where the passives go the other way.
* The detectors have no hysteresis: a latch here is bistable over a band of ramp
* voltages, and a coarse time step can settle it in the wrong state.
.subckt phase_gen_stage go gob earlyb lateb late nb pb vdd vss size=9.14

* ramp
* The reset is slow on purpose. A fast one lifted the ramp through the detectors' gate overlap
* before they conducted and kicked xl up to 0.23 V above vdd at ff_hot, with its load off.
xrst ramp go vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ resets the ramp in a few hundred ns, so the detectors bleed the kick to 0.09 V
xsw ramp go tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the bias diode xnd, 9 nA, 32 um2 so that the stages match within 2% (sigma)
xcap ramp vss sky130_fd_pr__cap_mim_m3_1 w={size} l={size} $ with the detector gates, which are more than half the ramp's load, and the tail sets the phase width

* detector loads, on from the start of the stage to the end of the flip
xlen lsrc gob vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only, hvt for leakage
xlde xe pb lsrc vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the bias unit xpd, about 2.3 nA, 8 um2 for matching
xldl xl pb lsrc vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xlde

* early tap
xdete1 xe ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ detector unit, one of two, 2 um2 for matching
xdete2 xe ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next unit
xiep earlyb xe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little crowbar current on the slow xe
xien earlyb xe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, as xiep

* late tap
xdetl1 xl ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ detector unit, one of fourteen
xdetl2 xl ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next unit
xdetl3 xl ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next unit
xdetl4 xl ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next unit
xdetl5 xl ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next unit
xdetl6 xl ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next unit
xdetl7 xl ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next unit
xdetl8 xl ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next unit
xdetl9 xl ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next unit
xdetl10 xl ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next unit
xdetl11 xl ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next unit
xdetl12 xl ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next unit
xdetl13 xl ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next unit
xdetl14 xl ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next unit
xilp lateb xl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little crowbar current on the slow xl
xiln lateb xl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, as xilp
xlop late lateb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the next stage, hvt for leakage
xlon late lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

.ends phase_gen_stage


* Phase gate, low while a and b are both high
.subckt phase_gen_nand a b phaseb vdd vss
xpa phaseb a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, hvt for leakage
xpb phaseb b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, hvt for leakage
xna phaseb a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends phase_gen_nand


* Phase driver
.subckt phase_gen_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two enables through their muxes, hvt for leakage
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends phase_gen_inv


* Enable mux, a while sel is low and b while sel is high
.subckt phase_gen_mux a b sel selb out vdd vss
xan a selb out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one driver input
xap a sel out vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xbn b sel out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xbp b selb out vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends phase_gen_mux


* Enable that lags its phase: the top plate of a d phase, the bottom plate of a c phase
* Between flips each flip capacitor's bottom plate follows the low terminal, so in a d phase
* the bottom plate is closed first and the top plate after it. Closed the other way round, the
* top plate's offset lifts the floating harvester and drives the low terminal below ground.
* The delay is an RC, so that it needs no bias.
.subckt phase_gen_lag phase phaseb out vdd vss
xres phase slow vss sky130_fd_pr__res_high_po_0p35 l=300 $ about 330 kOhm
xcap slow vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, crosses mid-rail about 0.2 us after the phase starts
xrst slow phaseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ends the enable with its phase
xrp slowb slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little crowbar current on the slow node
xrn slowb slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, as xrp
xop out slowb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two enables through their muxes, hvt for leakage
xon out slowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends phase_gen_lag


.subckt phase_gen start sel nb pb e1tp e1tn e1bp e1bn e2tp e2tn e2bp e2bn e3tp e3tn e3bp e3bn
+ esa esb done vdd vss

* start and sel inverted
xsbp startb start vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xsbn startb start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xslp selb sel vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twelve mux gates
xsln selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* stages: phase k runs from the late tap of stage k-1 to the early tap of stage k
* The tails and loads read the bias core's own gate lines, which are settled before a flip starts,
* so every stage, the first as well, runs at its full current from the start.
xs1 start startb earlyb1 lateb1 late1 nb pb vdd vss phase_gen_stage size=9.14 $ about 66 us a phase at tt, 40 to 100 us over the corners
xs2 late1 lateb1 earlyb2 lateb2 late2 nb pb vdd vss phase_gen_stage size=9.14 $ about 66 us a phase at tt, 40 to 100 us over the corners
xs3 late2 lateb2 earlyb3 lateb3 late3 nb pb vdd vss phase_gen_stage size=9.14 $ about 66 us a phase at tt, 40 to 100 us over the corners
xs4 late3 lateb3 earlyb4 lateb4 late4 nb pb vdd vss phase_gen_stage size=9.14 $ about 66 us a phase at tt, 40 to 100 us over the corners
xs5 late4 lateb4 earlyb5 lateb5 late5 nb pb vdd vss phase_gen_stage size=9.14 $ about 66 us a phase at tt, 40 to 100 us over the corners
xs6 late5 lateb5 earlyb6 lateb6 late6 nb pb vdd vss phase_gen_stage size=9.14 $ about 66 us a phase at tt, 40 to 100 us over the corners
xs7 late6 lateb6 earlyb7 lateb7 done nb pb vdd vss phase_gen_stage size=9.14 $ about 66 us a phase at tt, 40 to 100 us over the corners

* phases d1 d2 d3 sh c3 c2 c1
* d1 reads start directly. Every later phase needs the late tap of the stage before,
* which stays low while start is low because every ramp is then held at vdd.
xd1n start earlyb1 d1b vdd vss phase_gen_nand
xd1 d1b d1 vdd vss phase_gen_inv
xd1t d1 d1b d1t vdd vss phase_gen_lag
xd2n late1 earlyb2 d2b vdd vss phase_gen_nand
xd2 d2b d2 vdd vss phase_gen_inv
xd2t d2 d2b d2t vdd vss phase_gen_lag
xd3n late2 earlyb3 d3b vdd vss phase_gen_nand
xd3 d3b d3 vdd vss phase_gen_inv
xd3t d3 d3b d3t vdd vss phase_gen_lag
xshn late3 earlyb4 shb vdd vss phase_gen_nand
xsha shb esa vdd vss phase_gen_inv
xshb shb esb vdd vss phase_gen_inv
xc3n late4 earlyb5 c3b vdd vss phase_gen_nand
xc3 c3b c3 vdd vss phase_gen_inv
xc3l c3 c3b c3l vdd vss phase_gen_lag
xc2n late5 earlyb6 c2b vdd vss phase_gen_nand
xc2 c2b c2 vdd vss phase_gen_inv
xc2l c2 c2b c2l vdd vss phase_gen_lag
xc1n late6 earlyb7 c1b vdd vss phase_gen_nand
xc1 c1b c1 vdd vss phase_gen_inv
xc1l c1 c1b c1l vdd vss phase_gen_lag

* switch decoding: sel = 0 takes dN to tp and bn, cN to tn and bp, the top plates of dN late
* and the bottom plates of cN late. At the start of a c phase the floating bottom plate is
* over a volt from its terminal and the top plate near its own, so a bottom plate that closed
* first lifted the top plate 0.39 V above vhv before its switch conducted (tt, vrect 5 V).
xe1tp d1t c1 sel selb e1tp vdd vss phase_gen_mux
xe1bn d1 c1l sel selb e1bn vdd vss phase_gen_mux
xe1tn c1 d1t sel selb e1tn vdd vss phase_gen_mux
xe1bp c1l d1 sel selb e1bp vdd vss phase_gen_mux
xe2tp d2t c2 sel selb e2tp vdd vss phase_gen_mux
xe2bn d2 c2l sel selb e2bn vdd vss phase_gen_mux
xe2tn c2 d2t sel selb e2tn vdd vss phase_gen_mux
xe2bp c2l d2 sel selb e2bp vdd vss phase_gen_mux
xe3tp d3t c3 sel selb e3tp vdd vss phase_gen_mux
xe3bn d3 c3l sel selb e3bn vdd vss phase_gen_mux
xe3tn c3 d3t sel selb e3tn vdd vss phase_gen_mux
xe3bp c3l d3 sel selb e3bp vdd vss phase_gen_mux

.ends phase_gen
