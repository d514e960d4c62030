* Driver edges and energy into the gates of a top-plate and a bottom-plate switch

* Gear integration: trapezoidal leaves a spurious offset of tens of nA in
* supply currents after each edge.
.option method=gear

vhv vhv 0 {vrect}
vdd vdd 0 {vdd}

* supply meters, one set for each driver and one for the network
vmdt vdd vddtop 0
vmht vhv vhvtop 0
vmdb vdd vddbottom 0
vmhb vhv vhvbottom 0
vmdn vdd vddnet 0
vmhn vhv vhvnet 0

* phase input, 1 kOhm and 20 ns edges, two cycles
vin inp 0 pulse(0 {vdd} 5u 20n 20n 20u 40u)
rintop inp intop 1k
rinbottom inp inbottom 1k

xdtop intop ontop offtop vddtop vhvtop 0 ls_driver
xdbottom inbottom onbottom offbottom vddbottom vhvbottom 0 ls_driver

* switch terminals held near where a flip uses them
vtop top 0 {vrect}
vlow low 0 {0.25*vrect}
vmid mid 0 {0.5*vrect}
vhigh high 0 {0.75*vrect}
xsw top low top low top mid top high ontop offtop 0 vhv 0 vhv onbottom offbottom 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv vhv vddnet 0 switch_network

.control
set num_threads=1
tran 5n 85u
set wr_singlescale
set wr_vecnames
wrdata driver_edge.txt v(vdd) v(vhv) v(ontop) v(offtop) v(onbottom) v(offbottom) i(vmdt) i(vmht) i(vmdb) i(vmhb) i(vmdn) i(vmhn)
.endc

.end
