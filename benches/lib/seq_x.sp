lapsyn seq_x: the sequencer's XSPICE netlist against its RTL, one stimulus
* scripts/seq.tcl runs this deck in its folder xspice/, where it has put seq_x.spice (the
* netlist that scripts/seq_xspice.tcl generates from rtl/lapsyn_seq.sv) and seq_x.vvp (the
* RTL compiled by iverilog, run in Icarus through d_cosim). Both take the same digital clk,
* en and ovd; their outputs leave through dac_bridges (an unknown output at vdig/2), and
* seq.tcl compares each output's edges (doc/benches.md, "Sequencer as XSPICE primitives").
* The stimulus, in us, en rising off the clock's grid (10.037), pd_ref_n about 0.7 later:
*   ovd 25 to 26         before pre's first fall (ignored)
*   ovd 47 to 52         across pre's fall (ignored: within 10 us after it)
*   ovd 70 to 71         after pre's fall: a pre phase, rdy again 90 us later
*   ovd 200.1 to 200.35  after rdy, one clock edge: one more
*   ovd 300 to 345       held: pre 10 us high, 10 us low; en falls at 343 (in a release)
*   en high from 360.037 ovd 375 to 376 (ignored), 470 to 471 (after the wake's rdy)
* The deck measures nothing itself: a broken netlist still gives its file.
vosc cnt 0 1
aosc cnt clk osc4m
.model osc4m d_osc(cntl_array=[0 2] freq_array=[4e6 4e6] duty_cycle=0.5 init_phase=180 rise_delay=1n fall_delay=1n)
ven en_a 0 pwl(0 0 10.037u 0 10.038u 1.8 343u 1.8 343.001u 0 360.037u 0 360.038u 1.8)
vovd ovd_a 0 pwl(0 0 25u 0 25.001u 1.8 26u 1.8 26.001u 0 47u 0 47.001u 1.8 52u 1.8 52.001u 0
+ 70u 0 70.001u 1.8 71u 1.8 71.001u 0 200.1u 0 200.101u 1.8 200.35u 1.8 200.351u 0
+ 300u 0 300.001u 1.8 345u 1.8 345.001u 0 375u 0 375.001u 1.8 376u 1.8 376.001u 0
+ 470u 0 470.001u 1.8 471u 1.8 471.001u 0)
aadc [en_a ovd_a] [en ovd] adcb
.model adcb adc_bridge(in_low=0.9 in_high=0.9)
* the RTL in Icarus
artl [clk en ovd] [r_pd_ref_n r_pd_core_n r_pre r_rdy] urtl
.model urtl d_cosim simulation="ivlng" sim_args=["seq_x.vvp"]
* the XSPICE netlist
.include seq_x.spice
xseq clk en ovd x_pd_ref_n x_pd_core_n x_pre x_rdy lapsyn_seq_x
adac [r_pd_ref_n r_pd_core_n r_pre r_rdy x_pd_ref_n x_pd_core_n x_pre x_rdy en]
+ [rpdr rpdc rpre rrdy xpdr xpdc xpre xrdy ven] dacb
.model dacb dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=1n t_fall=1n)
.control
set num_threads=1
tran 50n 580u
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata seq_x.txt v(ven) v(rpdr) v(rpdc) v(rpre) v(rrdy) v(xpdr) v(xpdc) v(xpre) v(xrdy)
.endc
.end
