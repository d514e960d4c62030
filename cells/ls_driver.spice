* Level shifter and gate driver of one flip switch, vdd to vhv

.subckt ls_driver in on off vdd vhv vss

* input inverter on vdd
xinp inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast enough for a 20 ns input edge
xinn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS width for a mid-rail trip

* cross-coupled level shifter
* The pull-downs see only vdd on their gates, so they are made wide and the
* latch PMOS long: at ff, 70 C, vhv 5 V each pull-down must still win with 1.6 V less drive.
xna na in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats the latch at vdd 1.6 V, ss, 0 C
xnb nb inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xna
xpa na nb vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak latch, long to lose the fight
xpb nb na vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xpa

* latch node hold-down
* A sub-nanosecond input edge leaves the low latch node floating while the opposite node
* falls through the on latch PMOS and the input couples through the pull-down's overlap, which
* kicked it 0.6 V below ground, 5.6 V across the latch PMOS gates at vrect 5 V. A capacitor on
* each node to vss holds the kick to about 0.2 V.
xcna na vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, about twice the node's own, kick under 0.25 V at every corner
xcnb nb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ same as xcna

* power-on clamp on vhv
* hold is high while vdd is below the threshold of the xnd stack. Without vdd
* nothing else defines it, so the leaker xpl, which leaks far more than the long
* xnd stack, sets it high, and the latch xpf/xph-xnh then holds it there firmly.
* Once vdd is up, hold is low and the clamp draws only leakage.
xpl hold vhv vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off-state leaker, wide and short
xpf hold holdb vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, weak so that vdd can overturn it
xnd1 hold vdd stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vdd sense, stacked for low off leakage
xnd2 stack vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xnd1
xph holdb hold vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xnh holdb hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xnc nb hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xpb
xpc na holdb vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ overpowers xna leakage

* on driver, follows nb
xp1n on1 nb vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage, light load on the latch
xn1n on1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ first stage
xp2n on on1 vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper of four
xn2n on on1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of four

* off driver, follows na
xp1f off1 na vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage, light load on the latch
xn1f off1 na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ first stage
* The off pull-up is weak on purpose, so that a PMOS switch turns off over tens of ns and its
* channel charge goes to the terminal side rather than onto a floating flip-capacitor plate.
* A fast turn-off lifted a floating capacitor 0.34 V, its top plate above vhv (tt, vrect 3.3 V).
xp2f off off1 vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow turn-off, within the 1 us edge at vrect 2 V, ss
xn2f off off1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of four

.ends ls_driver
