* Binary current trim DAC, 5 bits, zero net output at mid-code

.subckt trim_dac t0 t1 t2 t3 t4 cal idac out vdd vss

* Bit inverters. A trim bit's input edge from the logic is far faster than these minimum
* inverters, and it kicked tn 0.22 V past the rails through their gate-drain overlap, 2.02 V
* across the switch gates. A capacitor on each tn holds the kick to a few tens of mV.
xin0 tn0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xip0 tn0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xct0 tn0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, about four times the node's own
xin1 tn1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xip1 tn1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xct1 tn1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, about four times the node's own
xin2 tn2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xip2 tn2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xct2 tn2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, about four times the node's own
xin3 tn3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xip3 tn3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xct3 tn3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, about four times the node's own
xin4 tn4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xip4 tn4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate, minimum
xct4 tn4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, about four times the node's own

* Reference from idac, 49 units in parallel for 0.41 nA a unit. The reference is built from the
* unit itself, since a shorter reference moved the unit current by 20 % over the corners.
xpr0 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr1 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr2 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr3 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr4 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr5 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr6 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr7 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr8 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr9 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr10 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr11 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr12 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr13 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr14 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr15 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr16 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr17 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr18 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr19 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr20 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr21 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr22 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr23 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr24 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr25 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr26 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr27 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr28 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr29 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr30 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr31 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr32 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr33 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr34 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr35 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr36 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr37 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr38 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr39 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr40 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr41 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr42 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr43 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr44 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr45 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr46 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr47 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpr48 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* sink bias, two units
xpn0 nb idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xpn1 nb idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnr0 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnr1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* Each bit sources its units into out when set and sinks the same number when clear.
* One more sink unit is always on, so the net output is (2 code - 32) units, one LSB being two units.
* The switches sit at the units' sources, so that no switch gate faces out. While the rectifier
* conducts, out follows the watched terminal to about -0.13 V at ff, 70 C, which would put 2.08 V
* across a 1.8 V switch whose gate is at vdd.
* bit 0
xsu0_0 out idac ps0 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku0_0 out nb ns0 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsp0 ps0 tn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nA switch, long for low leakage
xsn0 ns0 tn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nA switch, long for low leakage
* bit 1
xsu1_0 out idac ps1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu1_1 out idac ps1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku1_0 out nb ns1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku1_1 out nb ns1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsp1 ps1 tn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nA switch, long for low leakage
xsn1 ns1 tn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nA switch, long for low leakage
* bit 2
xsu2_0 out idac ps2 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu2_1 out idac ps2 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu2_2 out idac ps2 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu2_3 out idac ps2 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku2_0 out nb ns2 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku2_1 out nb ns2 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku2_2 out nb ns2 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku2_3 out nb ns2 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsp2 ps2 tn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nA switch, long for low leakage
xsn2 ns2 tn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nA switch, long for low leakage
* bit 3
xsu3_0 out idac ps3 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu3_1 out idac ps3 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu3_2 out idac ps3 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu3_3 out idac ps3 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu3_4 out idac ps3 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu3_5 out idac ps3 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu3_6 out idac ps3 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu3_7 out idac ps3 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku3_0 out nb ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku3_1 out nb ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku3_2 out nb ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku3_3 out nb ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku3_4 out nb ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku3_5 out nb ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku3_6 out nb ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku3_7 out nb ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsp3 ps3 tn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nA switch, long for low leakage
xsn3 ns3 tn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nA switch, long for low leakage
* bit 4
xsu4_0 out idac ps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu4_1 out idac ps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu4_2 out idac ps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu4_3 out idac ps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu4_4 out idac ps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu4_5 out idac ps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu4_6 out idac ps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu4_7 out idac ps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu4_8 out idac ps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu4_9 out idac ps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu4_10 out idac ps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu4_11 out idac ps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu4_12 out idac ps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu4_13 out idac ps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu4_14 out idac ps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsu4_15 out idac ps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku4_0 out nb ns4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku4_1 out nb ns4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku4_2 out nb ns4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku4_3 out nb ns4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku4_4 out nb ns4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku4_5 out nb ns4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku4_6 out nb ns4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku4_7 out nb ns4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku4_8 out nb ns4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku4_9 out nb ns4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku4_10 out nb ns4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku4_11 out nb ns4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku4_12 out nb ns4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku4_13 out nb ns4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku4_14 out nb ns4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xku4_15 out nb ns4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsp4 ps4 tn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nA switch, long for low leakage
xsn4 ns4 tn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nA switch, long for low leakage
* fixed sink
xkf out nb nf vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsf nf vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of the bit switches

* Centring unit, on while cal is low. The search keeps the highest code whose trip lies above
* 0 V, so it leaves a residual of 0 to 1 LSB. One unit (half an LSB) sourced once the cal
* switch opens moves the trip down by half an LSB and centres the residual on zero. A unit
* that is always on would be trimmed out by the search.
xsuc out idac pc vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xspc pc cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of the bit switches

* wire loads
cw_out out vss 5f $ estimate: output to the comparator's input branch
cw_idac idac vss 10f $ estimate: reference gate line across the units
cw_nb nb vss 10f $ estimate: sink gate line across the units

.ends trim_dac
