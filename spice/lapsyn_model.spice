* lapsyn_model: the filter with its MDO-DDCC as the Verilog-A model (model/lapsyn_ddcc.va).
* As spice/lapsyn.spice, with the transistor blocks replaced by their models:
*  the MDO-DDCC by lapsyn_ddcc (its model card, named ddcc, comes from scripts/model.tcl);
*  vmid (block 5) by a source at vdd/2 + vmoff behind its output resistance rvm;
*  the output buffer (block 4) by a unity-gain follower with one pole fob;
*  pre by two switches, on while pre is above vdd/2;
*  the bias (block 1) by nothing: the model takes no bias current.
* The passives are the kit's, at the corner of the header: R1 and R2 as the core's unit
* strings (spice/lapsyn_r.spice), C and Ct six MIM units each, Rt two res_high_po.
* The enables, each through 10 kohm and 1 pF (10 ns: a logic edge then sweeps the model's
* enables in about a nanosecond, which ngspice's time step can follow), smooth across vdd/2
* (20 mV wide) and 1 to the last bit when high, so that an enabled run gives the figures it
* gave without them:
*  pd_ref_n: vmid (and the bias, which the model leaves out) up; low, vmid at vss as block 5's
*   power-down tie holds it;
*  pd_core_n: the MDO-DDCC (its model's pd_n) and the buffer on; low, the model's drive off and
*   out at vss as block 4's power-down tie holds it. The transistors' DDCC and buffer also need
*   the bias (pd_ref_n); the model runs them on pd_core_n alone, a case the sequencer never drives.
*
* Ports: vdd vss in out vmid pd_ref_n pd_core_n pre
.subckt lapsyn_model vdd vss in out vmid pd_ref_n pd_core_n pre rvm=11 vmoff=0 fob=7e6
* the MDO-DDCC: Y1 = Y3 = a, Y2 = t, Z+ to a, Z- to t, X through R1 to vmid
nddcc a t a x a t vmid encore vdd vss ddcc
xr1 x vmid vss lapsyn_r71h
xr2 t a vss lapsyn_r69
xc a vmid sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=6
xct t vmid sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=6
xrt1 in rtm vss sky130_fd_pr__res_high_po w=0.69 l=1537
xrt2 rtm t vss sky130_fd_pr__res_high_po w=0.69 l=1537
* the enables' 10 ns
renr pd_ref_n enref 10k
cenr enref vss 1p
renc pd_core_n encore 10k
cenc encore vss 1p
* vmid, times pd_ref_n's enable
bvm vmi vss v = (v(vdd, vss)/2 + vmoff) * 0.5*(1 + tanh((v(enref, vss) - v(vdd, vss)/2)/0.02))
rvm vmi vmid {rvm}
* the output buffer: one pole (1 kohm, C for fob) between two ideal followers, the second times
* pd_core_n's enable
eob1 ob1 vss t vss 1
rob ob1 ob2 1k
cob ob2 vss {1/(6.283185307179586*fob*1k)}
bob2 out vss v = v(ob2, vss) * 0.5*(1 + tanh((v(encore, vss) - v(vdd, vss)/2)/0.02))
* pre
spt t vmid pre vss swpre
spa a vmid pre vss swpre
.model swpre sw vt={vdd/2} vh=0 ron=300 roff=1e13
.ends lapsyn_model
