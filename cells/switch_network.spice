* Flip switch network: twelve flip-capacitor switches and the short

.subckt switch_network vp vn cf1t cf1b cf2t cf2b cf3t cf3b on1tp off1tp on1tn off1tn on1bp off1bp on1bn off1bn on2tp off2tp on2tn off2tn on2bp off2bp on2bn off2bn on3tp off3tp on3tn off3tn on3bp off3bp on3bn off3bn onsa offsa onsb offsb vhv vdd vss

* top-plate switches, PMOS with wells on vhv
xmt1tp cf1t off1tp vp vhv sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ 600 Ohm with margin at 0.8 vrect, vrect 2 V, ss, 0 C
xmt1tn cf1t off1tn vn vhv sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ 600 Ohm with margin at 0.8 vrect, vrect 2 V, ss, 0 C
xmt2tp cf2t off2tp vp vhv sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ 600 Ohm with margin at 0.8 vrect, vrect 2 V, ss, 0 C
xmt2tn cf2t off2tn vn vhv sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ 600 Ohm with margin at 0.8 vrect, vrect 2 V, ss, 0 C
xmt3tp cf3t off3tp vp vhv sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ 600 Ohm with margin at 0.8 vrect, vrect 2 V, ss, 0 C
xmt3tn cf3t off3tn vn vhv sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ 600 Ohm with margin at 0.8 vrect, vrect 2 V, ss, 0 C

* short switches, two mirrored halves
xmsa vp offsa vn vhv sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ pair below 600 Ohm down to 0.7 vrect at vrect 2 V, ss, 0 C
xmsb vn offsb vp vhv sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ mirror of msa

* Bottom-plate switches. While off, g is grounded through mgc and mgd, bb through
* mbl, and mch charges the boost capacitor to vdd. At turn-on mnk pulls q to bb,
* mtg passes bt onto g, and mbs carries bb onto the switch source, so g
* rides about vdd above it. Every device that meets g or bt stays within 5.5 V
* at vrect 5 V: the PMOS on bt have their wells on bt and see at most vdd, mgd
* is stood off by the cascode mgc with its gate on vhv, and g itself falls only
* to 0 V against terminals of at most vrect. While cb charges g at turn-on, bb
* floats and would dip a diode drop below ground, putting 5.5 V on mnk, so cg
* holds it up until mbs takes over.

* bottom-plate switch 1bp, cf1b to vp
xmn1bp cf1b g1bp vp vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ sized with mp on the dead zone near 0.5 vrect at 2 V and 1.7 V at 5 V, ss, 0 C
xmp1bp cf1b off1bp vp vhv sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ covers the top, where body effect stops the NMOS
xcb1bp bt1bp bb1bp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, about ten times the gate it drives
xcg1bp bb1bp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, holds bb near ground while cb charges g
cwbb1bp bb1bp vss 40f $ estimate: MIM bottom plate and wire
xmch1bp bt1bp g1bp vdd bt1bp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the boost capacitor over the hold
xmtg1bp g1bp q1bp bt1bp bt1bp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the boost to the gate within a few ns
xmpq1bp q1bp g1bp bt1bp bt1bp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps mtg off while the switch is off
xmnq1bp q1bp g1bp bb1bp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds mtg on
xmnk1bp q1bp on1bp bb1bp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, starts mtg at turn-on
xmbs1bp bb1bp g1bp vp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the boost capacitor onto the switch source
xmbl1bp bb1bp off1bp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls bt down with g at turn-off
xmgc1bp g1bp vhv gm1bp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, keeps mgd within 5.5 V
xmgd1bp gm1bp off1bp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate pull-down, slower than mbl so that bt leads g down

* bottom-plate switch 1bn, cf1b to vn
xmn1bn cf1b g1bn vn vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ sized with mp on the dead zone near 0.5 vrect at 2 V and 1.7 V at 5 V, ss, 0 C
xmp1bn cf1b off1bn vn vhv sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ covers the top, where body effect stops the NMOS
xcb1bn bt1bn bb1bn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, about ten times the gate it drives
xcg1bn bb1bn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, holds bb near ground while cb charges g
cwbb1bn bb1bn vss 40f $ estimate: MIM bottom plate and wire
xmch1bn bt1bn g1bn vdd bt1bn sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the boost capacitor over the hold
xmtg1bn g1bn q1bn bt1bn bt1bn sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the boost to the gate within a few ns
xmpq1bn q1bn g1bn bt1bn bt1bn sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps mtg off while the switch is off
xmnq1bn q1bn g1bn bb1bn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds mtg on
xmnk1bn q1bn on1bn bb1bn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, starts mtg at turn-on
xmbs1bn bb1bn g1bn vn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the boost capacitor onto the switch source
xmbl1bn bb1bn off1bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls bt down with g at turn-off
xmgc1bn g1bn vhv gm1bn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, keeps mgd within 5.5 V
xmgd1bn gm1bn off1bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate pull-down, slower than mbl so that bt leads g down

* bottom-plate switch 2bp, cf2b to vp
xmn2bp cf2b g2bp vp vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ sized with mp on the dead zone near 0.5 vrect at 2 V and 1.7 V at 5 V, ss, 0 C
xmp2bp cf2b off2bp vp vhv sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ covers the top, where body effect stops the NMOS
xcb2bp bt2bp bb2bp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, about ten times the gate it drives
xcg2bp bb2bp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, holds bb near ground while cb charges g
cwbb2bp bb2bp vss 40f $ estimate: MIM bottom plate and wire
xmch2bp bt2bp g2bp vdd bt2bp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the boost capacitor over the hold
xmtg2bp g2bp q2bp bt2bp bt2bp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the boost to the gate within a few ns
xmpq2bp q2bp g2bp bt2bp bt2bp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps mtg off while the switch is off
xmnq2bp q2bp g2bp bb2bp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds mtg on
xmnk2bp q2bp on2bp bb2bp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, starts mtg at turn-on
xmbs2bp bb2bp g2bp vp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the boost capacitor onto the switch source
xmbl2bp bb2bp off2bp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls bt down with g at turn-off
xmgc2bp g2bp vhv gm2bp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, keeps mgd within 5.5 V
xmgd2bp gm2bp off2bp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate pull-down, slower than mbl so that bt leads g down

* bottom-plate switch 2bn, cf2b to vn
xmn2bn cf2b g2bn vn vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ sized with mp on the dead zone near 0.5 vrect at 2 V and 1.7 V at 5 V, ss, 0 C
xmp2bn cf2b off2bn vn vhv sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ covers the top, where body effect stops the NMOS
xcb2bn bt2bn bb2bn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, about ten times the gate it drives
xcg2bn bb2bn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, holds bb near ground while cb charges g
cwbb2bn bb2bn vss 40f $ estimate: MIM bottom plate and wire
xmch2bn bt2bn g2bn vdd bt2bn sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the boost capacitor over the hold
xmtg2bn g2bn q2bn bt2bn bt2bn sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the boost to the gate within a few ns
xmpq2bn q2bn g2bn bt2bn bt2bn sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps mtg off while the switch is off
xmnq2bn q2bn g2bn bb2bn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds mtg on
xmnk2bn q2bn on2bn bb2bn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, starts mtg at turn-on
xmbs2bn bb2bn g2bn vn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the boost capacitor onto the switch source
xmbl2bn bb2bn off2bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls bt down with g at turn-off
xmgc2bn g2bn vhv gm2bn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, keeps mgd within 5.5 V
xmgd2bn gm2bn off2bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate pull-down, slower than mbl so that bt leads g down

* bottom-plate switch 3bp, cf3b to vp
xmn3bp cf3b g3bp vp vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ sized with mp on the dead zone near 0.5 vrect at 2 V and 1.7 V at 5 V, ss, 0 C
xmp3bp cf3b off3bp vp vhv sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ covers the top, where body effect stops the NMOS
xcb3bp bt3bp bb3bp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, about ten times the gate it drives
xcg3bp bb3bp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, holds bb near ground while cb charges g
cwbb3bp bb3bp vss 40f $ estimate: MIM bottom plate and wire
xmch3bp bt3bp g3bp vdd bt3bp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the boost capacitor over the hold
xmtg3bp g3bp q3bp bt3bp bt3bp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the boost to the gate within a few ns
xmpq3bp q3bp g3bp bt3bp bt3bp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps mtg off while the switch is off
xmnq3bp q3bp g3bp bb3bp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds mtg on
xmnk3bp q3bp on3bp bb3bp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, starts mtg at turn-on
xmbs3bp bb3bp g3bp vp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the boost capacitor onto the switch source
xmbl3bp bb3bp off3bp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls bt down with g at turn-off
xmgc3bp g3bp vhv gm3bp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, keeps mgd within 5.5 V
xmgd3bp gm3bp off3bp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate pull-down, slower than mbl so that bt leads g down

* bottom-plate switch 3bn, cf3b to vn
xmn3bn cf3b g3bn vn vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ sized with mp on the dead zone near 0.5 vrect at 2 V and 1.7 V at 5 V, ss, 0 C
xmp3bn cf3b off3bn vn vhv sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ covers the top, where body effect stops the NMOS
xcb3bn bt3bn bb3bn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, about ten times the gate it drives
xcg3bn bb3bn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, holds bb near ground while cb charges g
cwbb3bn bb3bn vss 40f $ estimate: MIM bottom plate and wire
xmch3bn bt3bn g3bn vdd bt3bn sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the boost capacitor over the hold
xmtg3bn g3bn q3bn bt3bn bt3bn sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the boost to the gate within a few ns
xmpq3bn q3bn g3bn bt3bn bt3bn sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps mtg off while the switch is off
xmnq3bn q3bn g3bn bb3bn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds mtg on
xmnk3bn q3bn on3bn bb3bn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, starts mtg at turn-on
xmbs3bn bb3bn g3bn vn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the boost capacitor onto the switch source
xmbl3bn bb3bn off3bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls bt down with g at turn-off
xmgc3bn g3bn vhv gm3bn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, keeps mgd within 5.5 V
xmgd3bn gm3bn off3bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate pull-down, slower than mbl so that bt leads g down

* estimated wire loads
cwvp vp vss 1p $ estimate: pad, bus to seven switches
cwvn vn vss 1p $ estimate: pad, bus to seven switches
cwcf1t cf1t vss 0.5p $ estimate: pad and bus to four switches
cwcf1b cf1b vss 0.5p $ estimate: pad and bus to four switches
cwcf2t cf2t vss 0.5p $ estimate: pad and bus to four switches
cwcf2b cf2b vss 0.5p $ estimate: pad and bus to four switches
cwcf3t cf3t vss 0.5p $ estimate: pad and bus to four switches
cwcf3b cf3b vss 0.5p $ estimate: pad and bus to four switches
cwon1tp on1tp vss 5f $ estimate: wire from the driver
cwoff1tp off1tp vss 20f $ estimate: wire from the driver
cwon1tn on1tn vss 5f $ estimate: wire from the driver
cwoff1tn off1tn vss 20f $ estimate: wire from the driver
cwon1bp on1bp vss 5f $ estimate: wire from the driver
cwoff1bp off1bp vss 20f $ estimate: wire from the driver
cwon1bn on1bn vss 5f $ estimate: wire from the driver
cwoff1bn off1bn vss 20f $ estimate: wire from the driver
cwon2tp on2tp vss 5f $ estimate: wire from the driver
cwoff2tp off2tp vss 20f $ estimate: wire from the driver
cwon2tn on2tn vss 5f $ estimate: wire from the driver
cwoff2tn off2tn vss 20f $ estimate: wire from the driver
cwon2bp on2bp vss 5f $ estimate: wire from the driver
cwoff2bp off2bp vss 20f $ estimate: wire from the driver
cwon2bn on2bn vss 5f $ estimate: wire from the driver
cwoff2bn off2bn vss 20f $ estimate: wire from the driver
cwon3tp on3tp vss 5f $ estimate: wire from the driver
cwoff3tp off3tp vss 20f $ estimate: wire from the driver
cwon3tn on3tn vss 5f $ estimate: wire from the driver
cwoff3tn off3tn vss 20f $ estimate: wire from the driver
cwon3bp on3bp vss 5f $ estimate: wire from the driver
cwoff3bp off3bp vss 20f $ estimate: wire from the driver
cwon3bn on3bn vss 5f $ estimate: wire from the driver
cwoff3bn off3bn vss 20f $ estimate: wire from the driver
cwonsa onsa vss 5f $ estimate: wire from the driver
cwoffsa offsa vss 20f $ estimate: wire from the driver
cwonsb onsb vss 5f $ estimate: wire from the driver
cwoffsb offsb vss 20f $ estimate: wire from the driver

.ends switch_network
