* Comparator input-referred noise at its operating threshold, an estimate from .noise

vsup vdd 0 {vdd}
vhv vhv 0 {vrect}

xbias izcd idac nb pb vdd 0 bias
xdut vp vn 0 0 vdd izcd ntrim cmp vdd 0 zcd
xdac 0 0 0 0 vdd 0 idac ntrim vdd 0 trim_dac
xload cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_1
cw_cmp cmp 0 5f

* sel = 0 reads vn, the trim sits at mid-code and the operating ratio is in
vin vn 0 dc -0.15 ac 1
rvp vhv vp 100k

.option method=gear itl1=1000

.control
set num_threads=1

* Threshold: where the input branch's drain passes mid-rail
dc vin -0.3 0 0.2m
let mid = 0.5 * v(vdd)
meas dc vtrip when v(ntrim) = mid cross=1
let slope = deriv(v(ntrim))
meas dc gain_dc find slope when v(ntrim) = mid cross=1

let threshold_mv = 1000 * vtrip
let gain_abs = abs(gain_dc)
echo "threshold_mv = $&threshold_mv"
echo "gain_dc = $&gain_abs"
set gain = $&gain_abs

alter vin dc = vtrip
noise v(ntrim) vin dec 20 0.1 1meg
setplot noise2

* Integrated output noise over the comparator's own bandwidth, referred to the input by the DC gain
let noise_in_uv = 1e6 * onoise_total / $gain
echo "noise_in_uv = $&noise_in_uv"
.endc
.end
