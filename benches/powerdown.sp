* fatmixer powerdown: supply current and floating nodes with PD high, from two starts
.include ../circuits/fatmixer.spice
.param alo=0.4472 start=0

xdut rf lop lon ibias pd trim4 trim3 trim2 trim1 trim0 ifp ifn vdd 0 fatmixer

vdd vdd 0 {vdd}

* IBIAS from VDD through a pfet mirror with real compliance, on its own supply
vbench vbench 0 {vdd}
iref mref 0 20u
xmp1 mref mref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 ibs mref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vib ibs ibias 0

* PD high, trim at a mixed code
vpd pds 0 {vdd}
rpd pds pd 1k
vt4 t4s 0 {vdd}
vt3 t3s 0 0
vt2 t2s 0 {vdd}
vt1 t1s 0 0
vt0 t0s 0 {vdd}
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

vrf rfs 0 0
rrf rfs rf 50
vlop lops 0 sin(0 {alo} 2.41g)
vlon lons 0 sin(0 {-alo} 2.41g)
rlop lops lop 50
rlon lons lon 50

cifp ifp 0 1p
rifp ifp 0 10k
cifn ifn 0 1p
rifn ifn 0 10k

* every internal node starts at VSS or at VDD; held through the operating point, then released
* core nets carry their extracted names (xgm/g1 is xgm_g1; the tail is a net of fm_core), because the drawn core is simulated
.ic v(xdut.pdb)={start*vdd} v(xdut.pdx)={start*vdd} v(xdut.vbt)={start*vdd} v(xdut.vbf)={start*vdd}
.ic v(xdut.vrf)={start*vdd} v(xdut.vlo)={start*vdd} v(xdut.ifip)={start*vdd} v(xdut.ifin)={start*vdd}
.ic v(xdut.gc3)={start*vdd} v(xdut.gc2)={start*vdd} v(xdut.gc1)={start*vdd} v(xdut.gc0)={start*vdd}
.ic v(xdut.gs3)={start*vdd} v(xdut.gs2)={start*vdd} v(xdut.gs1)={start*vdd} v(xdut.gs0)={start*vdd}
.ic v(xdut.xbias.ref)={start*vdd} v(xdut.xbias.pmir)={start*vdd} v(xdut.xbias.xrf)={start*vdd} v(xdut.xbias.xlo)={start*vdd}
.ic v(xdut.xcore.d1)={start*vdd} v(xdut.xcore.d2)={start*vdd} v(xdut.xcore.xload_top)={start*vdd}
.ic v(xdut.xcore.xgm_g1)={start*vdd} v(xdut.xcore.xgm_g2)={start*vdd} v(xdut.xcore.tail)={start*vdd} v(xdut.xcore.xgm_term)={start*vdd}
.ic v(xdut.xcore.xquad_cp)={start*vdd} v(xdut.xcore.xquad_cn)={start*vdd} v(xdut.xcore.xquad_gp)={start*vdd} v(xdut.xcore.xquad_gn)={start*vdd}
.ic v(xdut.xcore.xtc1_mid)={start*vdd} v(xdut.xcore.xtc1_n1)={start*vdd} v(xdut.xcore.xtc1_n2)={start*vdd} v(xdut.xcore.xtc1_n3)={start*vdd}
.ic v(xdut.xcore.xtc2_mid)={start*vdd} v(xdut.xcore.xtc2_n1)={start*vdd} v(xdut.xcore.xtc2_n2)={start*vdd} v(xdut.xcore.xtc2_n3)={start*vdd}
.ic v(xdut.xcore.xts1_mid)={start*vdd} v(xdut.xcore.xts1_n1)={start*vdd} v(xdut.xcore.xts1_n2)={start*vdd} v(xdut.xcore.xts1_n3)={start*vdd}
.ic v(xdut.xcore.xts2_mid)={start*vdd} v(xdut.xcore.xts2_n1)={start*vdd} v(xdut.xcore.xts2_n2)={start*vdd} v(xdut.xcore.xts2_n3)={start*vdd}
.ic v(ifp)={start*vdd} v(ifn)={start*vdd} v(ibias)={start*vdd}

.control
set num_threads=1
set nodes = ( xdut.pdb xdut.pdx xdut.vbt xdut.vbf xdut.vrf xdut.vlo xdut.ifip xdut.ifin xdut.gc3 xdut.gc2 xdut.gc1 xdut.gc0 xdut.gs3 xdut.gs2 xdut.gs1 xdut.gs0 xdut.xbias.ref xdut.xbias.pmir xdut.xbias.xrf xdut.xbias.xlo xdut.xcore.d1 xdut.xcore.d2 xdut.xcore.xload_top xdut.xcore.xgm_g1 xdut.xcore.xgm_g2 xdut.xcore.tail xdut.xcore.xgm_term xdut.xcore.xquad_cp xdut.xcore.xquad_cn xdut.xcore.xquad_gp xdut.xcore.xquad_gn xdut.xcore.xtc1_mid xdut.xcore.xtc1_n1 xdut.xcore.xtc1_n2 xdut.xcore.xtc1_n3 xdut.xcore.xtc2_mid xdut.xcore.xtc2_n1 xdut.xcore.xtc2_n2 xdut.xcore.xtc2_n3 xdut.xcore.xts1_mid xdut.xcore.xts1_n1 xdut.xcore.xts1_n2 xdut.xcore.xts1_n3 xdut.xcore.xts2_mid xdut.xcore.xts2_n1 xdut.xcore.xts2_n2 xdut.xcore.xts2_n3 ifp ifn ibias )

* lo applied, then absent, each from VSS and from VDD

alterparam alo=0.4472
alterparam start=0
reset
tran 10p 300n 200n 10p
meas tran idd avg i(vdd) from=200n to=300n
meas tran ibias_current avg i(vib) from=200n to=300n
echo "supply on vss $&idd $&ibias_current"
foreach n $nodes
  let final = v($n)[length(v($n)) - 1]
  echo "final on vss $n $&final"
end
destroy all

alterparam alo=0.4472
alterparam start=1
reset
tran 10p 300n 200n 10p
meas tran idd avg i(vdd) from=200n to=300n
meas tran ibias_current avg i(vib) from=200n to=300n
echo "supply on vdd $&idd $&ibias_current"
foreach n $nodes
  let final = v($n)[length(v($n)) - 1]
  echo "final on vdd $n $&final"
end
destroy all

alterparam alo=0
alterparam start=0
reset
tran 10p 300n 200n 10p
meas tran idd avg i(vdd) from=200n to=300n
meas tran ibias_current avg i(vib) from=200n to=300n
echo "supply off vss $&idd $&ibias_current"
foreach n $nodes
  let final = v($n)[length(v($n)) - 1]
  echo "final off vss $n $&final"
end
destroy all

alterparam alo=0
alterparam start=1
reset
tran 10p 300n 200n 10p
meas tran idd avg i(vdd) from=200n to=300n
meas tran ibias_current avg i(vib) from=200n to=300n
echo "supply off vdd $&idd $&ibias_current"
foreach n $nodes
  let final = v($n)[length(v($n)) - 1]
  echo "final off vdd $n $&final"
end
destroy all
.endc
.end
