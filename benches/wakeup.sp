* fatmixer wakeup: PD falls at 100 ns with rf and lo on, 10 MHz if envelope over 1.4 us
.include ../circuits/fatmixer.spice

.options method=gear

xdut rf lop lon ibias pd trim4 trim3 trim2 trim1 trim0 ifp ifn vdd 0 fatmixer

vdd vdd 0 {vdd}
ibias vdd ibias 20u

* PD released at 100 ns with a 1 ns edge
vpd pds 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pds pd 1k
vt4 t4s 0 0
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

vrf rfs 0 sin(0 20m 2.40g)
rrf rfs rf 50
vlop lops 0 sin(0 0.4472 2.41g)
vlon lons 0 sin(0 -0.4472 2.41g)
rlop lops lop 50
rlon lons lon 50

cifp ifp 0 1p
rifp ifp 0 10k
cifn ifn 0 1p
rifn ifn 0 10k

.control
set num_threads=1
save v(ifp) v(ifn)
tran 0.1n 1.4u 0 20p
linearize v(ifp) v(ifn)
let ifd = v(ifp) - v(ifn)
wrdata wakeup.txt ifd
.endc
.end
