* Flip switch network: twelve flip-capacitor switches and the short

* Bootstrapped bottom-plate switch from c (a flip capacitor's bottom plate) to t
* (vp or vn), drawn once and placed six times. g is a port only so that benches
* can watch it as g1bp ... g3bn. While off, g is grounded through mgc and mgd (and mvc and mvd, below), bb through
* mbl, and mch charges the boost capacitor to vdd. At turn-on mnk pulls q to bb,
* mtg passes bt onto g, and mbs carries bb onto the switch source, so g
* rides about vdd above it. Every device that meets g or bt stays within 5.5 V
* at vrect 5 V: the PMOS on bt have their wells on bt and see at most vdd, mgd
* is stood off by the cascode mgc with its gate on vhv, and g itself falls only
* to 0 V against terminals of at most vrect. While cb charges g at turn-on, bb
* floats and would dip a diode drop below ground, putting 5.5 V on mnk, so cg
* holds it up until mbs takes over.
*
* With vdd up and vhv still low (storage charged after vdd, or vrect sagging), neither
* off nor the cascode mgc can hold g. The loop through mch and mtg then has a second
* stable state with the switch on and g near vdd, which a gate lifted past about 0.8 V
* by coupling or leakage falls into. So g has a second pull-down, mvc and mvd, that
* needs only vdd: mhp and mhn invert on into h, and mvd holds g down whenever on is low.
* Where the loop is strongest (ff, 70 C, g near 0.85 V) mvd sinks about three times what
* the loop sources, so off is the only DC state. With its gate on vdd, mvc keeps mvd
* within vdd, and its own gate-drain stays below t because the boost never exceeds vdd.

.subckt boost_switch c t on off g vhv vdd vss
xmn c g t vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ sized with mp on the dead zone near 0.5 vrect at 2 V and 1.7 V at 5 V, ss, 0 C
xmp c off t vhv sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ covers the top, where body effect stops the NMOS
xcb bt bb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, about ten times the gate it drives
xcg bb vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, holds bb near ground while cb charges g
xmch bt g vdd bt sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the boost capacitor over the hold
xmtg g q bt bt sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the boost to the gate within a few ns
xmpq q g bt bt sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps mtg off while the switch is off
xmnq q g bb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds mtg on
xmnk q on bb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, starts mtg at turn-on
xmbs bb g t vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the boost capacitor onto the switch source
xmbl bb off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls bt down with g at turn-off
xmgc g vhv gm vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, keeps mgd within 5.5 V
xmgd gm off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate pull-down, slower than mbl so that bt leads g down
xmhp h on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives only mvd
xmhn h on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, turns mvd off as on rises with mnk
xmvc g vdd gv vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode on vdd, as mgc
xmvd gv h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down from vdd, 40 uA against the loop's 12 uA at ff, 70 C
.ends boost_switch

.subckt switch_network vp vn cf1t cf1b cf2t cf2b cf3t cf3b on1tp off1tp on1tn off1tn on1bp off1bp on1bn off1bn on2tp off2tp on2tn off2tn on2bp off2bp on2bn off2bn on3tp off3tp on3tn off3tn on3bp off3bp on3bn off3bn onsa offsa onsb offsb vhv vdd vss

* top-plate switches, PMOS with wells on vhv
* In a c phase the flip capacitor discharges into the harvester, whose high terminal the
* rectifier holds at vrect, so the top plate rises above vrect by the drop across its switch
* while that switch's gate is at 0 V. At 150 um that switch took about a third of the loop's
* drop, and the plate reached 0.47 V above vhv at vrect 5 V, tt, past the pins' 0.35 V. At
* 300 um it takes about a fifth.
xmt1tp cf1t off1tp vp vhv sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 ad=87 as=87 pd=600.58 ps=600.58 $ a fifth of the flip loop's drop in a c phase, plate within 0.3 V of vhv
xmt1tn cf1t off1tn vn vhv sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 ad=87 as=87 pd=600.58 ps=600.58 $ a fifth of the flip loop's drop in a c phase, plate within 0.3 V of vhv
xmt2tp cf2t off2tp vp vhv sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 ad=87 as=87 pd=600.58 ps=600.58 $ a fifth of the flip loop's drop in a c phase, plate within 0.3 V of vhv
xmt2tn cf2t off2tn vn vhv sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 ad=87 as=87 pd=600.58 ps=600.58 $ a fifth of the flip loop's drop in a c phase, plate within 0.3 V of vhv
xmt3tp cf3t off3tp vp vhv sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 ad=87 as=87 pd=600.58 ps=600.58 $ a fifth of the flip loop's drop in a c phase, plate within 0.3 V of vhv
xmt3tn cf3t off3tn vn vhv sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 ad=87 as=87 pd=600.58 ps=600.58 $ a fifth of the flip loop's drop in a c phase, plate within 0.3 V of vhv

* short switches, two mirrored halves
xmsa vp offsa vn vhv sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ pair below 600 Ohm down to 0.7 vrect at vrect 2 V, ss, 0 C
xmsb vn offsb vp vhv sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ mirror of msa

* bottom-plate switches, the boosted switch above: the 1bp, 2bp, 3bp halves to vp
* mirror the 1bn, 2bn, 3bn halves to vn
xb1bp cf1b vp on1bp off1bp g1bp vhv vdd vss boost_switch
xb1bn cf1b vn on1bn off1bn g1bn vhv vdd vss boost_switch
xb2bp cf2b vp on2bp off2bp g2bp vhv vdd vss boost_switch
xb2bn cf2b vn on2bn off2bn g2bn vhv vdd vss boost_switch
xb3bp cf3b vp on3bp off3bp g3bp vhv vdd vss boost_switch
xb3bn cf3b vn on3bn off3bn g3bn vhv vdd vss boost_switch

.ends switch_network
