lapsyn lind: Q of the synthetic inductor alone at 100 kHz
* lapsyn_core with C, bias, vmid, pre and the overload detector (its gate on x), no Ct or Rt;
* 1 A AC into t: ql = Im Z / Re Z at 100 kHz, signed (DR1 to DR3), and loss = Re Z / Im Z, the
* inductor's 1/QL, which stays finite through a lossless part (rows loss_3s). 1 GH inductors hold t and a
* at vmid at DC only. Method: doc/benches.md.
vdd vdd 0 {vdd}
vpdr pd_ref_n 0 dc {vdd} pwl(0 0 10u 0 10.01u {vdd})
vpdc pd_core_n 0 dc {vdd} pwl(0 0 40u 0 40.01u {vdd})
vpre pre 0 dc 0 pwl(0 0 10u 0 10.01u {vdd} 50u {vdd} 50.01u 0)
xbias vdd 0 pd_ref_n ib_in ib_out ib_ob ib_vm ib_od lapsyn_bias
xvmid vdd 0 pd_ref_n ib_vm vmid lapsyn_vmid
xcore vdd 0 pd_core_n ib_in ib_out t a x vmid o o lapsyn_core
xc a vmid sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=6
xpre vdd 0 pre t a vmid lapsyn_pre
* the overload detector's gate on x, as in the top (ovd unloaded)
xovd vdd 0 pd_core_n ib_od x ovd lapsyn_ovd
lanct t vmid 1e9
lanca a vmid 1e9
iin vmid t dc 0 ac 1
.control
set num_threads=1
save v(t) v(vmid)
op
print v(t) v(vmid) v(x)
ac lin 1 100k 100k
let z = v(t) - v(vmid)
let ql = imag(z)/real(z)
let loss = real(z)/imag(z)
let leq_mh = imag(z)/(2*pi*1e5)*1e3
print ql
print loss
print leq_mh
.endc
.end
