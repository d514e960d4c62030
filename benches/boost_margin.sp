* Boosted bottom-plate switch of capacitor 2 held on through the longest phase

* Gear integration: trapezoidal rings on the floating boost nodes.
.option method=gear

.param t_on = 5u
.param t_phase = 100u

vhv vhv 0 {vrect}
vdd vdd 0 {vdd}

* phase input, 1 kOhm and 20 ns edges, one phase of the longest width
vin inp 0 pwl(0 0 {t_on} 0 {t_on + 20n} {vdd} {t_on + t_phase} {vdd} {t_on + t_phase + 20n} 0)

* Switch 2bp at each end of its swing. vp is held, and a test current of about 10 uA
* flows from cf2b through the switch, as in switch_ron.
vlow low 0 {0.24*vrect}
vfedlow fedlow 0 {0.24*vrect + 0.05}
rtlow fedlow fedlowr 5k
vilow fedlowr cf2blow 0
rinlow inp inlow 1k
xdlow inlow onlow offlow vdd vhv 0 ls_driver
xlow low fedlow fedlow fedlow fedlow cf2blow fedlow fedlow 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv onlow offlow 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv vhv vdd 0 switch_network

vhigh high 0 {0.76*vrect}
vfedhigh fedhigh 0 {0.76*vrect + 0.05}
rthigh fedhigh fedhighr 5k
vihigh fedhighr cf2bhigh 0
rinhigh inp inhigh 1k
xdhigh inhigh onhigh offhigh vdd vhv 0 ls_driver
xhigh high fedhigh fedhigh fedhigh fedhigh cf2bhigh fedhigh fedhigh 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv onhigh offhigh 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv vhv vdd 0 switch_network

.control
set num_threads=1
tran 0.1u 115u

* gate probes of the boosted NMOS, named as in switch_network
let gate_low = v(xlow.g2bp)
let gate_high = v(xhigh.g2bp)

set wr_singlescale
set wr_vecnames
wrdata boost_margin.txt v(inp) v(low) v(cf2blow) i(vilow) gate_low v(high) v(cf2bhigh) i(vihigh) gate_high
rusage time
.endc

.end
