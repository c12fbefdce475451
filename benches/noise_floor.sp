lapsyn noise_floor: the tank's passive noise floor and the gain from a noise voltage at X
*cells: none
* The filter with an ideal MDO-DDCC (Vx = Vy1 - Vy2 + Vy3, Iz+ = 0.5 Ix, Iz- = -Ix into the
* terminals, as in "Lossy/Lossless Floating/Grounded Inductance Simulation Using One DDCC",
* section 2) and an ideal output buffer, vmid as the ideal ground: only R1, R2 and Rt make
* noise. C = Ct = 10 pF (six cap_mim_m3_1 units each, as the top). R1, R2 and Rt are ideal
* resistors of the kit's values at the point (each measured on the kit's own string alone in the
* same deck), so that each source's share can be named. The source is 10 kohm, noiseless, as
* in benches/noise.sp.
*   vn_floor_uvrms   onoise over 50 to 150 kHz at out, all three resistors
*   vn_r1_uvrms, vn_r2_uvrms, vn_rt_uvrms   each resistor's share
*   gx_uv_per_nv     sqrt(integral of |out / ex|^2 over 50 to 150 kHz), ex a voltage in series
*                    with X: out's rms in uV for 1 nV/sqrt(Hz) of white noise at X
* The DDCC's own noise referred to X is then sqrt(vn^2 - vn_floor^2) / gx_uv_per_nv, with vn
* the transistor filter's (bench noise). Method: doc/benches.md.
.include spice/lapsyn_r.spice
* the kit's values at the point
xr1k k1 0 0 lapsyn_r71h
vk1 k1 0 dc 1
xr2k k2 0 0 lapsyn_r69
vk2 k2 0 dc 1
xrtk kt ktm 0 sky130_fd_pr__res_high_po w=0.69 l=1537
xrtk2 ktm 0 0 sky130_fd_pr__res_high_po w=0.69 l=1537
vkt kt 0 dc 1
* the ideal MDO-DDCC: X = a - t + a, through ex and the current probe vsx to x
bx xe 0 v = 2*v(a) - v(t)
ex xe2 xe xn 0 1
vxn xn 0 dc 0 ac 0
vsx xe2 x dc 0
fzp 0 a vsx 0.5
fzn t 0 vsx 1
rr1 x 0 1e5
rr2 t a 1e5
xc a 0 sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=6
xct t 0 sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=6
rrt in t 1e6
eout out 0 t 0 1
vin src 0 dc 0 ac 1
rsrc src in 10k noisy=0
.control
set num_threads=1
op
let v = 1/abs(i(vk1))
set r1v = $&v
let v = 1/abs(i(vk2))
set r2v = $&v
let v = 1/abs(i(vkt))
set rtv = $&v
alter rr1 = $r1v
alter rr2 = $r2v
alter rrt = $rtv
echo r1_ohm = $r1v
echo r2_ohm = $r2v
echo rt_ohm = $rtv
noise v(out) vin dec 200 50k 150k 1
setplot noise2
let vn_floor_uvrms = onoise_total*1e6
let vn_r1_uvrms = onoise_total_rr1*1e6
let vn_r2_uvrms = onoise_total_rr2*1e6
let vn_rt_uvrms = onoise_total_rrt*1e6
print vn_floor_uvrms vn_r1_uvrms vn_r2_uvrms vn_rt_uvrms
alter vin ac = 0
alter vxn ac = 1
ac dec 200 50k 150k
let f = real(frequency)
let n = length(f)
let g2 = mag(v(out))^2
let gx_uv_per_nv = 1e6 * 1e-9 * sqrt((n - 1) * mean((g2[1,n-1] + g2[0,n-2]) * (f[1,n-1] - f[0,n-2])) / 2)
print gx_uv_per_nv
.endc
.end
