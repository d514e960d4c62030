* Full-bridge rectifier: cross-coupled 5 V PMOS pair and native NMOS diodes

.subckt rectifier vp vn vrect vss

* PMOS pair to vrect, each gate on the other terminal
* Gate drive is vrect plus the diode drop, so a narrow device drops only millivolts at 2 uA even at ss and 2 V.
xpp vrect vn vp vrect sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ a few mV at 2 uA with vrect of gate drive
xpn vrect vp vn vrect sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ mirror of xpp

* NMOS diodes from vss, native 5 V devices
* W/L = 0.5 sets the drop near 0.29 V at 2 uA at ss and 0 C. A wider device lowers the drop but
* raises the leakage of the diode at the terminal held at vrect (Vgs = 0), which drains the storage
* capacitor at every corner.
xdp vss vss vp vss sky130_fd_pr__nfet_05v0_nvt w=2 l=4 ad=1 as=1 pd=5 ps=5 $ 0.29 V at 2 uA at ss, leakage kept low at vrect
xdn vss vss vn vss sky130_fd_pr__nfet_05v0_nvt w=2 l=4 ad=1 as=1 pd=5 ps=5 $ mirror of xdp

* terminal capacitors
* During a flip the harvester and the flip capacitors float, with only a few picofarads of
* wiring and junctions to ground, so the gate charge of each switch edge moved both terminals
* by 0.5 V and drove the high one into the drain-well junctions above vrect. A capacitor from
* each terminal to vss takes up that charge.
xcp1 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of six, 11 pF in all, so a switch edge moves the terminals by tens of millivolts
xcp2 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ next unit
xcp3 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ next unit
xcp4 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ next unit
xcp5 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ next unit
xcp6 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ next unit
xcn1 vn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ mirror of xcp1
xcn2 vn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ next unit
xcn3 vn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ next unit
xcn4 vn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ next unit
xcn5 vn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ next unit
xcn6 vn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ next unit

.ends rectifier
