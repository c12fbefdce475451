lapsyn bias: reference current, start-up time and power-down current
* vdd steady; pd_n low to 1 us, high from 1.01 us (start-up window of 40 us), low from 45 us.
* ib_in into an NMOS diode through the 0 V sense source vsense; the other outputs into
* equal diodes (ib_od, the overload detector's, too). Method and figures: doc/benches.md.
.include build/netlist/lapsyn_bias.spice
* gear: trapezoidal integration leaves a slowly decaying current error after a step
.option method=gear
vdd vdd 0 {vdd}
vpd pd_n 0 pwl(0 0 1u 0 1.01u {vdd} 45u {vdd} 45.01u 0)
xdut vdd 0 pd_n ib_in ib_out ib_ob ib_vm ib_od lapsyn_bias
vsense ib_in din 0
xd1 din din 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xd2 ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xd3 ib_ob ib_ob 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xd4 ib_vm ib_vm 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xd5 ib_od ib_od 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.control
set num_threads=1
save i(vsense) i(vdd)
tran 5n 55u
let iout = i(vsense)
let isup = -i(vdd)
* final current: the last 1 us of the window; supply current running and powered down
meas tran ib_fin avg iout from=40u to=41u
meas tran idd_run avg isup from=40u to=41u
meas tran ipd_pre avg isup from=0.5u to=0.95u
meas tran ipd_post avg isup from=53u to=55u
* threshold: 90 % of the final current; under 0.5 uA (half the 1 uA unit) the
* reference has not started and the threshold is 0.45 uA
let ib_90 = 0.9*ib_fin
if ib_fin < 0.5u
  let ib_90 = 0.45u
end
* last sample under the threshold in the window (1.01 to 41.01 us), and the
* crossing after it; still under at the window's end: t_start is the whole window
let win = (time ge 1.01u) * (time le 41.01u)
let idx = vector(length(time))
let kb = vecmax(idx * win * (iout lt ib_90))
let ke = vecmax(idx * win)
let t90 = 41.01u
if kb < ke
  let t0 = time[kb]
  let t1 = time[kb+1]
  let i0 = iout[kb]
  let i1 = iout[kb+1]
  let t90 = t0 + (t1 - t0)*(ib_90 - i0)/(i1 - i0)
end
* last exit from final +- 10 %, the same way (the start-up device overshoots)
let tb10 = 41.01u
if ib_fin ge 0.5u
  let dev = abs(iout - ib_fin) - 0.1*ib_fin
  let kd = vecmax(idx * win * (dev gt 0))
  let tb10 = 1.01u
  if kd ge ke
    let tb10 = 41.01u
  end
  if kd > 0 and kd < ke
    let d0 = dev[kd]
    let d1 = dev[kd+1]
    let tb10 = time[kd] + (time[kd+1] - time[kd])*d0/(d0 - d1)
  end
end
let ib_ua = ib_fin*1e6
let t_start_us = (t90 - 1.01u)*1e6
let t_band_us = (tb10 - 1.01u)*1e6
let idd_ua = idd_run*1e6
let ipd_na = max(ipd_pre, ipd_post)*1e9
print ib_ua
print t_start_us
print t_band_us
print idd_ua
print ipd_na
.endc
.end
