* lapsyn: the 100 kHz band-pass filter (top level).
* A series resistor Rt drives a parallel tank: Ct and the grounded synthetic inductor of
* lapsyn_core (Leq = 2 C R1 R2) with its grounded capacitor C. Every grounded element returns
* to vmid, the signal ground made by lapsyn_vmid. f0 = 1 / (2 pi sqrt(2 C R1 R2 Ct)), peak gain
* 1 from in to t; lapsyn_obuf copies t to out. lapsyn_pre ties t and a (never x) to vmid while
* pre is high, so that C and Ct start with no charge (design-review findings DR9, DR12).
* lapsyn_ovd raises ovd while x is above 0.8 vdd, the mark of an overload latch; the
* sequencer re-runs its pre phase on it (doc/overload-release.md). Its gate adds about 2 fF at x.
*
* Values (spice/lapsyn_core.spice has R1, R2):
*  C = Ct = 10 pF: six cap_mim_m3_1 of 28.7 x 28.7 um each (9.99 pF at tt); bottom plates
*   on vmid, the low-impedance side.
*  Rt = 1.45 Mohm: two res_high_po of 0.69 x 1537 um (a width the kit draws). With 1/QL of the inductor about
*   0.058, Rt w0 Ct of about 8.6 gives the filter Q of 6 at tt.
*
* Ports: vdd vss in out vmid pd_ref_n pd_core_n pre ovd
.subckt lapsyn vdd vss in out vmid pd_ref_n pd_core_n pre ovd
xbias vdd vss pd_ref_n ib_in ib_out ib_ob ib_vm ib_od lapsyn_bias
xvmid vdd vss pd_ref_n ib_vm vmid lapsyn_vmid
xcore vdd vss pd_core_n ib_in ib_out t a x vmid o oi lapsyn_core
* X-loop probe (design-review findings DR11, DR20): vprb_o and iprb_o break the X loop between
* block 2's output o and block 3's input oi, the one place every loop of the filter passes:
* a 0 V source in series and a 0 A source into o, as a stability probe is in any schematic;
* they change nothing until a bench gives them an AC magnitude.
vprb_o o oi 0
iprb_o 0 o 0
xc a vmid sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=6
xct t vmid sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=6
xrt1 in rtm vss sky130_fd_pr__res_high_po w=0.69 l=1537
xrt2 rtm t vss sky130_fd_pr__res_high_po w=0.69 l=1537
xob vdd vss pd_core_n ib_ob t out lapsyn_obuf
xpre vdd vss pre t a vmid lapsyn_pre
xovd vdd vss pd_core_n ib_od x ovd lapsyn_ovd
.ends lapsyn
