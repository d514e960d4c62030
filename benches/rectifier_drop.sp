* Rectifier drops at 2 uA and reverse leakage

.param ip = 2u
.param t_fwd = 6m
.param t_rev = {vrect*2.5m}
.param t_hold = 1m
.param t_edge = 1u

* storage rail, preset, fed through its load balance
vstore store 0 {vrect}
rstore store vrect 1k
cstore vrect 0 2.1u

* harvester: source current and Cp, preset with vp at vrect and vn at 0
* Rp is left out so that the bridge carries the whole 2 uA. The reverse drive takes vn up to
* about vrect/2 at 0.2 V/ms, and the drive is then off while the leakage is read.
iharv hn hp pwl(0 0 {t_edge} {ip} {t_fwd} {ip} {t_fwd + t_edge} {-ip}
+ {t_fwd + t_rev} {-ip} {t_fwd + t_rev + t_edge} 0)
charv hp hn 10n
.ic v(hp)={vrect} v(hn)=0 v(vrect)={vrect}

* ammeters at the terminals and at the bridge's ground
vmp hp vp 0
vmn hn vn 0
vmg gnd_bridge 0 0

xdut vp vn vrect gnd_bridge rectifier

.option method=gear
.tran 2u {t_fwd + t_rev + t_hold}
.save v(vp) v(vn) v(vrect) i(vmp) i(vmg)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata rectifier_drop.txt v(vp) v(vn) v(vrect) i(vmp) i(vmg)
.endc
.end
