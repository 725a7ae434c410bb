* fm_core lo-to-if coupling: how much more one lo phase reaches an if node than the other
.include ../circuits/fm_core.spice

* two cores in power-down with the banks at code zero, one driven from LOP and one from LON
vdd vdd 0 {vdd}
vpd pd 0 {vdd}
vgate gate 0 {vdd}
vbias bias 0 0

xa rfa lopa lona bias bias bias pd ifipa ifina gate gate gate gate gate gate gate gate vdd 0 fm_core
xb rfb lopb lonb bias bias bias pd ifipb ifinb gate gate gate gate gate gate gate gate vdd 0 fm_core

rrfa rfa 0 50
rrfb rfb 0 50
vlopa lopsa 0 dc 0 ac 1
vlona lonsa 0 0
vlopb lopsb 0 0
vlonb lonsb 0 dc 0 ac 1
rlopa lopsa lopa 50
rlona lonsa lona 50
rlopb lopsb lopb 50
rlonb lonsb lonb 50

* if nodes held at ac ground, so each current is the coupling from the driven phase
vipa ifipa 0 0
vina ifina 0 0
vipb ifipb 0 0
vinb ifinb 0 0

.control
set num_threads=1
ac lin 1 2.41g 2.41g
let omega = 2*pi*2.41e9
let ifip_ff = 1e15*abs(i(vipa) - i(vipb))/omega
let ifin_ff = 1e15*abs(i(vina) - i(vinb))/omega
let asym = (ifip_ff + ifin_ff + abs(ifip_ff - ifin_ff))/2
let lop_ifip_ff = 1e15*abs(i(vipa))/omega
echo "lo_if_asym_ff = $&asym"
echo "lo_if_ff = $&lop_ifip_ff"
.endc
.end
