lapsyn model_par: the MDO-DDCC's parameters for its Verilog-A model, from the core alone
* lapsyn_core (blocks 2 and 3, R1, R2: the schematic or the drawn core's extraction) with
* ideal supplies around it: 1 uA into each bias input, vmid an ideal vdd/2, pd_n high; t and
* a held by sources (Y2 and Z- at t; Y1, Y3 and Z+ at a); a current source into x. The X loop
* is closed (o joined to oi) or opened (o and oi each held at the closed loop's o, x held at
* its own level) by switching resistors. Prints what scripts/model.tcl turns into the model's
* parameters (its header says how). Y1 and Y3 are one net in the core, so only the sum
* beta1 + beta3 is seen; each node's capacitance is seen as one total (Z output and Y input).
vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
ven pd_n 0 {vdd}
iin vdd ib_in 1u
iout vdd ib_out 1u
.param aa=0 at=0 ai=0 ax=0 rloop=1m ropen=1e15 vho=0.9 vxo=0.9
va a 0 dc {vdd/2} ac {aa}
vt t 0 dc {vdd/2} ac {at}
iinj 0 x dc 0 ac {ai}
xcore vdd 0 pd_n ib_in ib_out t a x vmid o oi lapsyn_core
rjoin o oi {rloop}
vho oh 0 {vho}
rho o oh {ropen}
vhoi oih 0 {vho}
rhoi oi oih {ropen}
vxh xh 0 dc {vxo} ac {ax}
rxh x xh {ropen}
.control
set num_threads=1
* closed loop: the operating point, the gains and the pole
op
let m_vos_mv = (v(x) - v(vmid))*1e3
let vo_op = v(o)
let vx_op = v(x)
let vm_op = v(vmid)
set vo = "$&vo_op"
set vx = "$&vx_op"
set vt1 = "$&vm_op"
print m_vos_mv
alterparam aa=1
reset
ac dec 10 1k 10meg
let m_b13 = real(v(x)[0])
let m_ph13_1m = cph(v(x))[30]
print m_b13 m_ph13_1m
alterparam aa=0
alterparam at=1
reset
ac dec 10 1k 10meg
let m_b2 = -real(v(x)[0])
print m_b2
* current into x, t and a at AC ground: the copies' ratios and the Z- mirrors' pole
alterparam at=0
alterparam ai=1
reset
ac dec 10 1k 10meg
let m_izp = real(i(va)[0])
let m_izn = real(i(vt)[0])
let m_ir1i = real(i(vmid)[0])
let m_vxi = real(v(x)[0])
print m_ir1i m_vxi
let m_phzp_5m = cph(i(va))[37]
let m_phzn_5m = cph(i(vt))[37]
print m_izp m_izn m_phzp_5m m_phzn_5m
* the loop opened at o / oi, each held at the closed loop's level, x held at its own
alterparam ai=0
alterparam rloop=1e15
alterparam ropen=1m
alterparam vho=$vo
alterparam vxo=$vx
reset
op
let m_open_dx_mv = (v(x) - $vx)*1e3
let m_open_io_na = i(vho)*1e9
print m_open_dx_mv m_open_io_na
* x driven: R1 (its current returns through vmid) and the X devices' own conductance
alterparam ax=1
reset
ac dec 10 1k 10meg
let m_ix = -real(i(vxh)[0])
let m_ir1 = real(i(vmid)[0])
let m_cx_ff = (-imag(i(vxh)[20]) - imag(i(vmid)[20]))/(2*pi*1e5)*1e15
print m_ix m_ir1 m_cx_ff
* a driven, then t: each node's own admittance (R2's current read in the other source)
alterparam ax=0
alterparam aa=1
reset
ac dec 10 1k 10meg
let ya = -i(va) - i(vt)
let m_ga = real(ya[0])
let m_ca_ff = imag(ya[20])/(2*pi*1e5)*1e15
print m_ga m_ca_ff
alterparam aa=0
alterparam at=1
reset
ac dec 10 1k 10meg
let yt = -i(vt) - i(va)
let m_gt = real(yt[0])
let m_ct_ff = imag(yt[20])/(2*pi*1e5)*1e15
print m_gt m_ct_ff
alterparam at=0
reset
* the pairs' large-signal transfer: pair 1 by t, pair 2 by x, read as o's current
let lo = $vt1 - 0.6
let hi = $vt1 + 0.6
dc vt $&lo $&hi 0.01
let io = i(vho)
let m_p1_span_na = (vecmax(io) - vecmin(io))*1e9
let gm = deriv(io)
let m_p1_gm0_us = abs(gm[60])*1e6
print m_p1_span_na m_p1_gm0_us
let lo = $vx - 0.6
let hi = $vx + 0.6
dc vxh $&lo $&hi 0.01
let io = i(vho)
let m_p2_span_na = (vecmax(io) - vecmin(io))*1e9
let gm = deriv(io)
let m_p2_gm0_us = abs(gm[60])*1e6
print m_p2_span_na m_p2_gm0_us
* the X stage's drive range: its input swept, x held
let lo = $vo - 0.5
let hi = $vo + 0.5
dc vhoi $&lo $&hi 0.01
let ixs = -i(vxh)
let m_ix_hi_ua = (vecmax(ixs) - ixs[50])*1e6
let m_ix_lo_ua = (ixs[50] - vecmin(ixs))*1e6
print m_ix_hi_ua m_ix_lo_ua
.endc
.end
