lapsyn wake: settling, supply current and quiet-input swing after enable
*seq: benches/lib/seq.sp
*post: tclsh $ROOT/scripts/settle.tcl -col 'v(out)' -icol idd -en 10e-6 -vdd $VDD wake.txt
* vdd steady, en low for 10 us, then lapsyn_seq's own edges (Icarus through d_cosim, in
* seq.spice); the input quiet at vmid through a 10 kohm source. settle.tcl gives t_settle_us,
* osc_mvpp, idd_ua (the filter's vdd only), level_v, drift_mv. Method: doc/benches.md.
.include spice/lapsyn.spice
vdd vdd 0 {vdd}
.include seq.spice
xdut vdd 0 in out vmid pd_ref_n pd_core_n pre ovd lapsyn
cload out 0 2p
* the source: 10 kohm, as in the review's overload case
vin src vmid 0
rsrc src in 10k
.option method=gear
.control
set num_threads=1
save v(out) i(vdd)
tran 0.1u 612u 0 0.5u
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(out) idd
.endc
.end
