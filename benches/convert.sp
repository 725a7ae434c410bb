* fatmixer convert: conversion gain, supply power and headroom at rf -30 dBm, lo 0 dBm
.include ../circuits/fatmixer.spice
.param code=0
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

.options method=gear

xdut rf lop lon ibias pd trim4 trim3 trim2 trim1 trim0 ifp ifn vdd 0 fatmixer

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 20u

* logic pins from 1 kohm drivers
vpd pds 0 0
rpd pds pd 1k
vt4 t4s 0 {vdd*b4}
vt3 t3s 0 {vdd*b3}
vt2 t2s 0 {vdd*b2}
vt1 t1s 0 {vdd*b1}
vt0 t0s 0 {vdd*b0}
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

* rf at -30 dBm available from 50 ohm, lo at 0 dBm from 100 ohm differential
vrf rfs 0 sin(0 20m 2.40g)
rrf rfs rf 50
vlop lops 0 sin(0 0.4472 2.41g)
vlon lons 0 sin(0 -0.4472 2.41g)
rlop lops lop 50
rlon lons lon 50

* next stage
cifp ifp 0 1p
rifp ifp 0 10k
cifn ifn 0 1p
rifn ifn 0 10k

.control
* tail, d1 and d2 are nets of fm_core, so they carry the same names in the schematic and in the extraction
set num_threads=1
save v(ifp) v(ifn) v(rf) v(vdd) i(vdd) v(xdut.xcore.tail) v(xdut.xcore.d1) v(xdut.xcore.d2) v(xdut.ifip) v(xdut.ifin)
tran 4p 200n 100n 4p

* headroom over the window, in mV
let tail = v(xdut.xcore.tail)
let pair1 = v(xdut.xcore.d1) - tail
let pair2 = v(xdut.xcore.d2) - tail
let pair1_min = vecmin(pair1)
let pair2_min = vecmin(pair2)
let tail_vds_mv = 1000*vecmin(tail)
let pair_vds_min_mv = 500*(pair1_min + pair2_min - abs(pair1_min - pair2_min))
let quad_source_mean_mv = 500*(mean(v(xdut.xcore.d1)) + mean(v(xdut.xcore.d2)))
let if_dc_mv = 500*(mean(v(xdut.ifip)) + mean(v(xdut.ifin)))
let out_dc_mv = 500*(mean(v(ifp)) + mean(v(ifn)))
print tail_vds_mv pair_vds_min_mv quad_source_mean_mv if_dc_mv out_dc_mv

* single-bin dft over one 100 ns if period, which holds whole rf and lo periods
linearize v(ifp) v(ifn) v(rf) v(vdd) i(vdd)
let t = time
let wif = 2*pi*10e6
let wrf = 2*pi*2.40e9
let vif = v(ifp) - v(ifn)
let aif = 2*mean(vif*cos(wif*t))
let bif = 2*mean(vif*sin(wif*t))
let arf = 2*mean(v(rf)*cos(wrf*t))
let brf = 2*mean(v(rf)*sin(wrf*t))
let cg_db = 10*log10((aif^2 + bif^2)/(arf^2 + brf^2))
let power_mw = -1000*mean(v(vdd)*i(vdd))
print cg_db power_mw
.endc
.end
