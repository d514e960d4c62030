* Common-gate zero-crossing comparator on 5 V NMOS

.subckt zcd vp vn sel cal ratio izcd ntrim cmp vdd vss

* branch mirrors from izcd
xpb izcd izcd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so the load mismatch adds little offset
xpr g izcd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 nA into the reference
xpl ntrim izcd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 nA into the input branch

* input pair
xmr g g mr vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two in series make W/L 0.2 and 320 um2, 0.46 mV sigma
xmr2 mr g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lower half of xmr
xmi ntrim g mi vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xmr
xmi2 mi g s vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xmr2

* Operating ratio. At ratio 1 xmrx joins the reference at the same 20 nA and lowers the
* gate line, so the input must go about 150 mV below ground to carry its 20 nA. The trimmed
* pair and both branch currents stay as they were. Once xmrx carries nearly all the current,
* xmr's own mismatch (which the trim cancelled) stops acting and xmrx's starts, so both are
* large: the operating error is (dVt(xmrx) - dVt(xmr))/n, 0.54 mV sigma before the division.
* Note that the shift still depends on the branch current (about 1.8 mV for 20 % less izcd at
* 70 C), so the bias current's own spread reaches the operating threshold.
xmrx rx g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ W/L 40 times xmr, 800 um2, 0.29 mV sigma
xsr g ratio rx vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ carries nA only, long for low leakage

* input select and calibration
xsn vn gn s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2 kOhm near 0 V, clamps s below vdd when vn is at vrect
xsp vp gp s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xsn for sel = 1
xsc s cal vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the input during the search

* switch gates: gn = !(sel | cal), gp = sel & !cal
xis seln sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xip seln sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xcs seln vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, holds the kick of a fast sel edge through the inverter's overlap near 30 mV
xnn1 gn sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xnn2 gn cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xnp1 gn1 sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xnp2 gn cal gn1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xpn1 gp seln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xpn2 gp cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xpp1 gp1 seln vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xpp2 gp cal gp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum

* Output stages. ntrim moves at nanoamps, so each reader has a PMOS limiter in series that
* caps its crowbar current. The first NMOS is a 5 V device so that its threshold sits near
* the middle of the input branch's swing, and the first PMOS is one because its gate meets
* ntrim at -0.13 V with its source at vdd.
xl1 l1 izcd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 8 nA limit
xp1 y ntrim l1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 5 V, since ntrim falls below ground in conduction
xn1 y ntrim vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate load on ntrim
xl2 l2 izcd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 nA limit, only while y moves
xp2 cmp y l2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xn2 cmp y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* Positive feedback from cmp onto ntrim. The output stages' own gate-drain charge kicks
* ntrim against its move when they switch, and with the input near the threshold that made
* cmp chatter. The capacitor only acts while cmp moves, so the static trip has no hysteresis.
xcf ntrim cmp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ smallest MIM, about 8 fF against ntrim's 25 fF

* wire loads
cw_g g vss 20f $ estimate: gate line across the pair and xmrx
cw_s s vss 10f $ estimate: sensed node to both pass switches
cw_x ntrim vss 3f $ estimate: input drain to the trim DAC and first stage
cw_y y vss 1f $ estimate: between the output stages

.ends zcd
