lapsyn core: the drawn core alone, its inductor's Q at 100 kHz
* lapsyn_core (blocks 2 and 3, R1, R2) with ideal supplies around it: 1 uA into each bias
* input, vmid an ideal vdd/2, pd_n high; the kit's C (six MIM units, as in the filter) from a
* to vmid; 1 A AC into t. ql = Im Z / Re Z at 100 kHz, signed (DR1 to DR3), as lind but with
* nothing of blocks 1, 5 or pre, so that the row judges the core alone (the schematic or its
* extraction). 1 GH inductors hold t and a at vmid at DC only. Also iq_ua, the core's supply
* current, and vos_x_mv, x - vmid at the operating point.
vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
ven pd_n 0 {vdd}
iin vdd ib_in 1u
iout vdd ib_out 1u
xcore vdd 0 pd_n ib_in ib_out t a x vmid o o lapsyn_core
xc a vmid sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=6
lant t vmid 1e9
lana a vmid 1e9
iin_ac vmid t dc 0 ac 1
.control
set num_threads=1
save v(t) v(vmid) v(x) i(vdd)
op
let iq_ua = -i(vdd)*1e6
let vos_x_mv = (v(x) - v(vmid))*1e3
print iq_ua
print vos_x_mv
ac lin 1 100k 100k
let z = v(t) - v(vmid)
let ql = imag(z)/real(z)
let leq_mh = imag(z)/(2*pi*1e5)*1e3
print ql
print leq_mh
.endc
.end
