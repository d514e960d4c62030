* Beta-multiplier nanoamp reference with start-up and sink mirrors

.subckt bias izcd idac nb pb vdd vss

* core PMOS mirror
* Long devices in weak inversion at 10 nA keep the branch currents equal over the 1.6 to 1.95 V rail.
* Every core and output device is 4 um wide: at 1 um their mismatch spread the output currents
* by 13 to 16% (sigma), and the phase widths and the operating threshold follow that spread.
* At 8 by 16 um the core and its loads settled too slowly for the phase generator's tails.
xpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so the mirror holds over the rail, wide for matching
xpm nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xpd

* core NMOS pair, one unit against four
xnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the 1 to 4 pair
xnk1 pb nb nr vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four units: Vt ln 4 across the resistor
xnk2 pb nb nr vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit
xnk3 pb nb nr vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ third unit
xnk4 pb nb nr vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fourth unit

* core resistor, about 5.2 MOhm of high-resistance poly
* About 48 mV across it sets 9 nA a branch at tt. It is split into segments as it would be drawn.
xr1 nr r1 vss sky130_fd_pr__res_high_po w=0.35 l=650 $ one of eight 650 um segments, about 0.65 MOhm each
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=650 $ next segment
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=650 $ next segment
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=650 $ next segment
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=650 $ next segment
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=650 $ next segment
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=650 $ next segment
xr8 r7 vss vss sky130_fd_pr__res_high_po w=0.35 l=650 $ next segment

* start-up
* sx starts at ground, so xsi injects about 1 uA into nb until a copy of the core current has
* charged cs to vdd. After that xsi is off and the branch draws nothing. cs is 30 times the gate
* capacitance of xsi, so a 1 us rail ramp cannot couple sx up and keep the injector off.
* The branch acts once per power-up: it does not restart a core that stops while vdd stays up.
xsi nb sx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow and long, about 1 uA of kick
xsc sx pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core copy that charges cs and ends the kick
xcs sx vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, thirty times the gate of xsi

* output mirrors, units of the diode xnd: izcd 2, idac 2
* The phase generator's tails and loads hang on nb and pb themselves, so its currents need no
* mirror of their own that would float between flips and settle at the start of each one.
xoz1 izcd nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the diode, 9 nA
xoz2 izcd nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit, 18 nA in all
xod1 idac nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the diode, 9 nA
xod2 idac nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit, 18 nA in all
.ends bias
