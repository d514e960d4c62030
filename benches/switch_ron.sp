* Switch on-resistance over the swing, and off-state leakage

* Gear integration: trapezoidal leaves a spurious offset of tens of nA in
* source currents after each edge, which would swamp the leakage.
.option method=gear

vhv vhv 0 {vrect}
vdd vdd 0 {vdd}

* driver input, 1 kOhm and 20 ns edges
vin inp 0 pulse(0 {vdd} 10u 20n 20n 98u 1)

* 1tp: vp held, test current into cf1t, swing 0.8 to 1 of vrect
va1tp a1tp 0 pwl(0 {0.8*vrect} 15u {0.8*vrect} 105u {1.0*vrect} 112u {1.0*vrect} 118u 0 150u 0 156u {vrect} 190u {vrect})
vb1tp rb1tpx 0 pwl(0 {0.8*vrect+0.05} 15u {0.8*vrect+0.05} 105u {1.0*vrect+0.05} 112u {1.0*vrect+0.05} 118u {vrect} 150u {vrect} 156u 0 190u 0)
rt1tp rb1tpx rb1tp 5k
vi1tp rb1tp b1tp 0
rin1tp inp in1tp 1k
xd1tp in1tp on1tp off1tp vdd vhv 0 ls_driver
xs1tp a1tp rb1tpx b1tp rb1tpx rb1tpx rb1tpx rb1tpx rb1tpx on1tp off1tp 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv vhv vdd 0 switch_network

* 1bp: vp held, test current into cf1b, swing 0 to 0.53 of vrect
va1bp a1bp 0 pwl(0 {0.0*vrect} 15u {0.0*vrect} 105u {0.53*vrect} 112u {0.53*vrect} 118u 0 150u 0 156u {vrect} 190u {vrect})
vb1bp rb1bpx 0 pwl(0 {0.0*vrect+0.05} 15u {0.0*vrect+0.05} 105u {0.53*vrect+0.05} 112u {0.53*vrect+0.05} 118u {vrect} 150u {vrect} 156u 0 190u 0)
rt1bp rb1bpx rb1bp 5k
vi1bp rb1bp b1bp 0
rin1bp inp in1bp 1k
xd1bp in1bp on1bp off1bp vdd vhv 0 ls_driver
xs1bp a1bp rb1bpx rb1bpx b1bp rb1bpx rb1bpx rb1bpx rb1bpx 0 vhv 0 vhv on1bp off1bp 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv vhv vdd 0 switch_network

* 1tn: vn held, test current into cf1t, swing 0.8 to 1 of vrect
va1tn a1tn 0 pwl(0 {0.8*vrect} 15u {0.8*vrect} 105u {1.0*vrect} 112u {1.0*vrect} 118u 0 150u 0 156u {vrect} 190u {vrect})
vb1tn rb1tnx 0 pwl(0 {0.8*vrect+0.05} 15u {0.8*vrect+0.05} 105u {1.0*vrect+0.05} 112u {1.0*vrect+0.05} 118u {vrect} 150u {vrect} 156u 0 190u 0)
rt1tn rb1tnx rb1tn 5k
vi1tn rb1tn b1tn 0
rin1tn inp in1tn 1k
xd1tn in1tn on1tn off1tn vdd vhv 0 ls_driver
xs1tn rb1tnx a1tn b1tn rb1tnx rb1tnx rb1tnx rb1tnx rb1tnx 0 vhv on1tn off1tn 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv vhv vdd 0 switch_network

* 1bn: vn held, test current into cf1b, swing 0 to 0.53 of vrect
va1bn a1bn 0 pwl(0 {0.0*vrect} 15u {0.0*vrect} 105u {0.53*vrect} 112u {0.53*vrect} 118u 0 150u 0 156u {vrect} 190u {vrect})
vb1bn rb1bnx 0 pwl(0 {0.0*vrect+0.05} 15u {0.0*vrect+0.05} 105u {0.53*vrect+0.05} 112u {0.53*vrect+0.05} 118u {vrect} 150u {vrect} 156u 0 190u 0)
rt1bn rb1bnx rb1bn 5k
vi1bn rb1bn b1bn 0
rin1bn inp in1bn 1k
xd1bn in1bn on1bn off1bn vdd vhv 0 ls_driver
xs1bn rb1bnx a1bn rb1bnx b1bn rb1bnx rb1bnx rb1bnx rb1bnx 0 vhv 0 vhv 0 vhv on1bn off1bn 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv vhv vdd 0 switch_network

* 2tp: vp held, test current into cf2t, swing 0.8 to 1 of vrect
va2tp a2tp 0 pwl(0 {0.8*vrect} 15u {0.8*vrect} 105u {1.0*vrect} 112u {1.0*vrect} 118u 0 150u 0 156u {vrect} 190u {vrect})
vb2tp rb2tpx 0 pwl(0 {0.8*vrect+0.05} 15u {0.8*vrect+0.05} 105u {1.0*vrect+0.05} 112u {1.0*vrect+0.05} 118u {vrect} 150u {vrect} 156u 0 190u 0)
rt2tp rb2tpx rb2tp 5k
vi2tp rb2tp b2tp 0
rin2tp inp in2tp 1k
xd2tp in2tp on2tp off2tp vdd vhv 0 ls_driver
xs2tp a2tp rb2tpx rb2tpx rb2tpx b2tp rb2tpx rb2tpx rb2tpx 0 vhv 0 vhv 0 vhv 0 vhv on2tp off2tp 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv vhv vdd 0 switch_network

* 2bp: vp held, test current into cf2b, swing 0.24 to 0.76 of vrect
va2bp a2bp 0 pwl(0 {0.24*vrect} 15u {0.24*vrect} 105u {0.76*vrect} 112u {0.76*vrect} 118u 0 150u 0 156u {vrect} 190u {vrect})
vb2bp rb2bpx 0 pwl(0 {0.24*vrect+0.05} 15u {0.24*vrect+0.05} 105u {0.76*vrect+0.05} 112u {0.76*vrect+0.05} 118u {vrect} 150u {vrect} 156u 0 190u 0)
rt2bp rb2bpx rb2bp 5k
vi2bp rb2bp b2bp 0
rin2bp inp in2bp 1k
xd2bp in2bp on2bp off2bp vdd vhv 0 ls_driver
xs2bp a2bp rb2bpx rb2bpx rb2bpx rb2bpx b2bp rb2bpx rb2bpx 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv on2bp off2bp 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv vhv vdd 0 switch_network

* 2tn: vn held, test current into cf2t, swing 0.8 to 1 of vrect
va2tn a2tn 0 pwl(0 {0.8*vrect} 15u {0.8*vrect} 105u {1.0*vrect} 112u {1.0*vrect} 118u 0 150u 0 156u {vrect} 190u {vrect})
vb2tn rb2tnx 0 pwl(0 {0.8*vrect+0.05} 15u {0.8*vrect+0.05} 105u {1.0*vrect+0.05} 112u {1.0*vrect+0.05} 118u {vrect} 150u {vrect} 156u 0 190u 0)
rt2tn rb2tnx rb2tn 5k
vi2tn rb2tn b2tn 0
rin2tn inp in2tn 1k
xd2tn in2tn on2tn off2tn vdd vhv 0 ls_driver
xs2tn rb2tnx a2tn rb2tnx rb2tnx b2tn rb2tnx rb2tnx rb2tnx 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv on2tn off2tn 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv vhv vdd 0 switch_network

* 2bn: vn held, test current into cf2b, swing 0.24 to 0.76 of vrect
va2bn a2bn 0 pwl(0 {0.24*vrect} 15u {0.24*vrect} 105u {0.76*vrect} 112u {0.76*vrect} 118u 0 150u 0 156u {vrect} 190u {vrect})
vb2bn rb2bnx 0 pwl(0 {0.24*vrect+0.05} 15u {0.24*vrect+0.05} 105u {0.76*vrect+0.05} 112u {0.76*vrect+0.05} 118u {vrect} 150u {vrect} 156u 0 190u 0)
rt2bn rb2bnx rb2bn 5k
vi2bn rb2bn b2bn 0
rin2bn inp in2bn 1k
xd2bn in2bn on2bn off2bn vdd vhv 0 ls_driver
xs2bn rb2bnx a2bn rb2bnx rb2bnx rb2bnx b2bn rb2bnx rb2bnx 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv on2bn off2bn 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv vhv vdd 0 switch_network

* 3tp: vp held, test current into cf3t, swing 0.8 to 1 of vrect
va3tp a3tp 0 pwl(0 {0.8*vrect} 15u {0.8*vrect} 105u {1.0*vrect} 112u {1.0*vrect} 118u 0 150u 0 156u {vrect} 190u {vrect})
vb3tp rb3tpx 0 pwl(0 {0.8*vrect+0.05} 15u {0.8*vrect+0.05} 105u {1.0*vrect+0.05} 112u {1.0*vrect+0.05} 118u {vrect} 150u {vrect} 156u 0 190u 0)
rt3tp rb3tpx rb3tp 5k
vi3tp rb3tp b3tp 0
rin3tp inp in3tp 1k
xd3tp in3tp on3tp off3tp vdd vhv 0 ls_driver
xs3tp a3tp rb3tpx rb3tpx rb3tpx rb3tpx rb3tpx b3tp rb3tpx 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv on3tp off3tp 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv vhv vdd 0 switch_network

* 3bp: vp held, test current into cf3b, swing 0.47 to 1 of vrect
va3bp a3bp 0 pwl(0 {0.47*vrect} 15u {0.47*vrect} 105u {1.0*vrect} 112u {1.0*vrect} 118u 0 150u 0 156u {vrect} 190u {vrect})
vb3bp rb3bpx 0 pwl(0 {0.47*vrect+0.05} 15u {0.47*vrect+0.05} 105u {1.0*vrect+0.05} 112u {1.0*vrect+0.05} 118u {vrect} 150u {vrect} 156u 0 190u 0)
rt3bp rb3bpx rb3bp 5k
vi3bp rb3bp b3bp 0
rin3bp inp in3bp 1k
xd3bp in3bp on3bp off3bp vdd vhv 0 ls_driver
xs3bp a3bp rb3bpx rb3bpx rb3bpx rb3bpx rb3bpx rb3bpx b3bp 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv on3bp off3bp 0 vhv 0 vhv 0 vhv vhv vdd 0 switch_network

* 3tn: vn held, test current into cf3t, swing 0.8 to 1 of vrect
va3tn a3tn 0 pwl(0 {0.8*vrect} 15u {0.8*vrect} 105u {1.0*vrect} 112u {1.0*vrect} 118u 0 150u 0 156u {vrect} 190u {vrect})
vb3tn rb3tnx 0 pwl(0 {0.8*vrect+0.05} 15u {0.8*vrect+0.05} 105u {1.0*vrect+0.05} 112u {1.0*vrect+0.05} 118u {vrect} 150u {vrect} 156u 0 190u 0)
rt3tn rb3tnx rb3tn 5k
vi3tn rb3tn b3tn 0
rin3tn inp in3tn 1k
xd3tn in3tn on3tn off3tn vdd vhv 0 ls_driver
xs3tn rb3tnx a3tn rb3tnx rb3tnx rb3tnx rb3tnx b3tn rb3tnx 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv on3tn off3tn 0 vhv 0 vhv 0 vhv 0 vhv vhv vdd 0 switch_network

* 3bn: vn held, test current into cf3b, swing 0.47 to 1 of vrect
va3bn a3bn 0 pwl(0 {0.47*vrect} 15u {0.47*vrect} 105u {1.0*vrect} 112u {1.0*vrect} 118u 0 150u 0 156u {vrect} 190u {vrect})
vb3bn rb3bnx 0 pwl(0 {0.47*vrect+0.05} 15u {0.47*vrect+0.05} 105u {1.0*vrect+0.05} 112u {1.0*vrect+0.05} 118u {vrect} 150u {vrect} 156u 0 190u 0)
rt3bn rb3bnx rb3bn 5k
vi3bn rb3bn b3bn 0
rin3bn inp in3bn 1k
xd3bn in3bn on3bn off3bn vdd vhv 0 ls_driver
xs3bn rb3bnx a3bn rb3bnx rb3bnx rb3bnx rb3bnx rb3bnx b3bn 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv on3bn off3bn 0 vhv 0 vhv vhv vdd 0 switch_network

* sh: vn held, test current into vp, swing 0.7 to 1 of vrect
vash ash 0 pwl(0 {0.7*vrect} 15u {0.7*vrect} 105u {1.0*vrect} 112u {1.0*vrect} 118u 0 150u 0 156u {vrect} 190u {vrect})
vbsh rbshx 0 pwl(0 {0.7*vrect+0.05} 15u {0.7*vrect+0.05} 105u {1.0*vrect+0.05} 112u {1.0*vrect+0.05} 118u {vrect} 150u {vrect} 156u 0 190u 0)
rtsh rbshx rbsh 5k
vish rbsh bsh 0
rinsa inp insa 1k
xdsa insa onsa offsa vdd vhv 0 ls_driver
rinsb inp insb 1k
xdsb insb onsb offsb vdd vhv 0 ls_driver
xssh bsh ash rbshx rbshx rbshx rbshx rbshx rbshx 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv 0 vhv onsa offsa onsb offsb vhv vdd 0 switch_network

.control
set num_threads=1
tran 0.2u 190u
set wr_singlescale
set wr_vecnames
wrdata switch_ron.txt v(a1tp) v(b1tp) i(vi1tp) v(a1bp) v(b1bp) i(vi1bp) v(a1tn) v(b1tn) i(vi1tn) v(a1bn) v(b1bn) i(vi1bn) v(a2tp) v(b2tp) i(vi2tp) v(a2bp) v(b2bp) i(vi2bp) v(a2tn) v(b2tn) i(vi2tn) v(a2bn) v(b2bn) i(vi2bn) v(a3tp) v(b3tp) i(vi3tp) v(a3bp) v(b3bp) i(vi3bp) v(a3tn) v(b3tn) i(vi3tn) v(a3bn) v(b3bn) i(vi3bn) v(ash) v(bsh) i(vish)
.endc

.end
