lapsyn ddcc: the MDO-DDCC alone (blocks 2 and 3 with R1)
* Y1 = Y3 = a and Y2 = t at vdd/2, X through R1 (the core's 71-unit string) to vmid, Z+ and
* Z- into sources at vdd/2; ideal 1 uA bias currents. Prints vos_x_mv (x - (2a - t)),
* alpha1 = dIz+/dIx and alpha2 = -dIz-/dIx (DC, a swept +-20 mV), fc_mhz (X loop's closed-loop
* -3 dB, a to x), rzp_mohm and rzn_mohm (Z output resistances at 100 kHz), rox_mohm (the X
* output's own resistance at 1 kHz, the loop opened at xf), fp_mhz (the Z- path's pole:
* -45 degrees of Iz-/Ix), vds_float_mv (MAB's drain-source voltage, op - o) and iq_x_ua
* (the X NMOS units' quiescent current). Design-review findings DR1, DR2, DR4, DR6.
vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
ven pd_n 0 {vdd}
iin vdd ib_in 1u
iout vdd ib_out 1u
vt t 0 {vdd/2}
va a 0 dc {vdd/2} ac 1
xin vdd 0 pd_n ib_in a t a xf o lapsyn_ddcc_in
xout vdd 0 pd_n ib_out o x zp zn lapsyn_ddcc_out
* xf follows x at DC; for rox the loop is opened at AC (lfb, cfb) and R1 taken off (lr1)
lfb x xf 1e9
cfb xf 0 1e-15
lr1 x xl 1e-12
vmr1 xl xr 0
xr1 xr vmid 0 lapsyn_r71
vzp zp 0 dc {vdd/2} ac 0
vzn zn 0 dc {vdd/2} ac 0
iax 0 x dc 0 ac 0
.control
set num_threads=1
save all @m.xout.xmnx1.msky130_fd_pr__nfet_01v8[id]
op
let vos_x_mv = (v(x) - v(a) - v(a) + v(t))*1e3
let vds_float_mv = (v(xout.op) - v(o))*1e3
let iq_x_ua = @m.xout.xmnx1.msky130_fd_pr__nfet_01v8[id]*2e6
print vos_x_mv
print vds_float_mv
print iq_x_ua
let lo = v(a) - 0.02
let hi = v(a) + 0.021
dc va $&lo $&hi 0.002
let ix = i(vmr1)
let npt = length(ix)
let k = floor(npt/2)
let alpha1 = (i(vzp)[k+1] - i(vzp)[k-1])/(ix[k+1] - ix[k-1])
let alpha2 = -(i(vzn)[k+1] - i(vzn)[k-1])/(ix[k+1] - ix[k-1])
print alpha1
print alpha2
ac dec 50 10k 1g
let hx = mag(v(x))/2
meas ac ddcc_fc when hx=0.7071 fall=1
let fc_mhz = ddcc_fc/1e6
print fc_mhz
let phz = 180/pi*cph(i(vzn)/i(vmr1))
meas ac ddcc_fp when phz=135 fall=1
let fp_mhz = ddcc_fp/1e6
print fp_mhz
alter @va[acmag]=0
alter @vzp[acmag]=1
ac lin 1 100k 100k
let rzp_mohm = 1/real(-i(vzp))/1e6
print rzp_mohm
alter @vzp[acmag]=0
alter @vzn[acmag]=1
ac lin 1 100k 100k
let rzn_mohm = 1/real(-i(vzn))/1e6
print rzn_mohm
alter @vzn[acmag]=0
alter @lfb[inductance]=1e12
alter @cfb[capacitance]=1
alter @lr1[inductance]=1e12
alter @iax[acmag]=1
ac lin 1 1k 1k
let rox_mohm = real(v(x))/1e6
print rox_mohm
.endc
.end
