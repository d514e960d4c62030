* Comparator trip points, trim steps, delay and rest current, with a search at ratio 0

* sched = 1 runs the stepped codes below, sched = 0 holds the code b4..b0 from t = 0
.param sched = 1
.param on = {sched*vdd}
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0 b4 = 0
.param calon = 0

* supplies, with the comparator and its DAC on their own source
vsup vdd 0 {vdd}
vsupz vdda 0 {vdd}
vhv vhv 0 {vrect}

xbias izcd idac nb pb vdd 0 bias

xdut vp vn sel cal ratio izcd ntrim cmp vdda 0 zcd
xdac t0 t1 t2 t3 t4 cal idac ntrim vdda 0 trim_dac
xload cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_1
cw_cmp cmp 0 5f

* Harvester terminals. vn is swept, vp sits at vrect. A 10 kOhm source keeps the lag of the
* 10 nF terminal at 2 mV on the slowest ramps, and vn itself is what the script reads.
vdrive drive 0 pwl(0 -0.03 0.4m -0.03 3.4m 0.03 6.4m -0.03 6.6m -0.22 6.8m -0.22 9.8m -0.1
+ 9.9m -0.3 10.3m -0.3 11.8m 0 12m -0.06
+ 12.3m -0.02 14.3m 0.02 14.5m -0.06 14.8m -0.02 16.8m 0.02 17m -0.06
+ 17.3m -0.02 19.3m 0.02 19.5m -0.06 19.8m -0.02 21.8m 0.02 22m -0.06
+ 22.3m -0.06 27.3m 0.14 27.55m -0.06 27.85m -0.06 32.85m 0.14 33.1m -0.06)
rdrive drive vn 10k
cpn vn 0 10n
rvp vhv vp 100k
cpp vp 0 10n

* Control inputs through 1 kOhm with 20 ns edges. Codes run 16, 14, 15, 17, 18, 0, 31.
vsel selp 0 0
rsel selp sel 1k
vcal calp 0 {calon*vdd}
rcal calp cal 1k
vratio ratiop 0 pwl(0 0 6.7m 0 6.70002m {vdd} 12m {vdd} 12.00002m 0)
rratio ratiop ratio 1k

vb0 t0p t0q pwl(0 0 14.55m 0 14.55002m {on} 19.55m {on} 19.55002m 0 27.6m 0 27.60002m {on})
vc0 t0q 0 {b0*vdd}
rb0 t0p t0 1k
vb1 t1p t1q pwl(0 0 12.05m 0 12.05002m {on} 17.05m {on} 17.05002m 0 19.55m 0 19.55002m {on}
+ 22.05m {on} 22.05002m 0 27.6m 0 27.60002m {on})
vc1 t1q 0 {b1*vdd}
rb1 t1p t1 1k
vb2 t2p t2q pwl(0 0 12.05m 0 12.05002m {on} 17.05m {on} 17.05002m 0 27.6m 0 27.60002m {on})
vc2 t2q 0 {b2*vdd}
rb2 t2p t2 1k
vb3 t3p t3q pwl(0 0 12.05m 0 12.05002m {on} 17.05m {on} 17.05002m 0 27.6m 0 27.60002m {on})
vc3 t3q 0 {b3*vdd}
rb3 t3p t3 1k
vb4 t4p t4q pwl(0 {on} 12.05m {on} 12.05002m 0 17.05m 0 17.05002m {on} 22.05m {on} 22.05002m 0
+ 27.6m 0 27.60002m {on})
vc4 t4q 0 {b4*vdd}
rb4 t4p t4 1k

.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdda vn cmp ratio cal t0 t1 t2 t3 t4 vsupz#branch

* stepped codes
tran 2u 33.1m 0 4u
wrdata zcd_trip.txt v(vdda) v(vn) v(cmp) v(ratio) v(cal) v(t0) v(t1) v(t2) v(t3) v(t4) i(vsupz)

* Search at ratio 0 with the input grounded, from the operating point at each trial code.
* cmp = 1 means the code is too high, so the bit is cleared.
alterparam sched = 0
alterparam calon = 1
setplot const
let code = 0
let weight = 16
while weight >= 1
  let trial = code + weight
  let bit0 = trial - 2*floor(trial/2)
  let bit1 = floor(trial/2) - 2*floor(trial/4)
  let bit2 = floor(trial/4) - 2*floor(trial/8)
  let bit3 = floor(trial/8) - 2*floor(trial/16)
  let bit4 = floor(trial/16)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  reset
  op
  if v(cmp) < 0.5*v(vdda)
    let code = trial
  end
  setplot const
  let weight = floor(weight/2)
end
let bit0 = code - 2*floor(code/2)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit3 = floor(code/8) - 2*floor(code/16)
let bit4 = floor(code/16)

* trip points at the code found
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam b3 = $&bit3
alterparam b4 = $&bit4
alterparam calon = 0
reset
tran 2u 9.8m 0 4u
wrdata zcd_trim.txt v(vdda) v(vn) v(cmp) v(ratio) v(cal) v(t0) v(t1) v(t2) v(t3) v(t4) i(vsupz)
rusage time
.endc
.end
