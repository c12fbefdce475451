* lapsyn_r: the unit resistor of R1 and R2 and its strings, for lapsyn_core (make writes them
* into the core's schematic netlist) and for the filter's model (spice/lapsyn_model.spice),
* which uses the kit's resistors at the corner as the core does.
*
* One res_high_po unit, W 1.41 um, L 5.85 um: about 1.63 kohm at tt, 27 C, which puts f0
* at 94.7 kHz at tt on the schematic (94.4 kHz was the aim with every parasitic counted,
* design-review finding DR6; the drawn core's wiring takes about 0.35 kHz off). A width of
* 1.41 um (area about 8 um2 a unit) keeps sigma(R2/R1) near 0.12 % over 69 and 71.5 units.
.subckt lapsyn_runit p m b
xr p m b sky130_fd_pr__res_high_po w=1.41 l=5.85
.ends lapsyn_runit

* Half a unit (L 2.93, the 5 nm grid's nearest to half of 5.85): the step of R1 that sets the deliberate loss finer than one unit
.subckt lapsyn_runit_half p m b
xr p m b sky130_fd_pr__res_high_po w=1.41 l=2.93
.ends lapsyn_runit_half

* Ten units in series
.subckt lapsyn_r10 p m b
x1 p n1 b lapsyn_runit
x2 n1 n2 b lapsyn_runit
x3 n2 n3 b lapsyn_runit
x4 n3 n4 b lapsyn_runit
x5 n4 n5 b lapsyn_runit
x6 n5 n6 b lapsyn_runit
x7 n6 n7 b lapsyn_runit
x8 n7 n8 b lapsyn_runit
x9 n8 n9 b lapsyn_runit
x10 n9 m b lapsyn_runit
.ends lapsyn_r10

* Sixty units in series
.subckt lapsyn_r60 p m b
x1 p n1 b lapsyn_r10
x2 n1 n2 b lapsyn_r10
x3 n2 n3 b lapsyn_r10
x4 n3 n4 b lapsyn_r10
x5 n4 n5 b lapsyn_r10
x6 n5 m b lapsyn_r10
.ends lapsyn_r60

* R2: 69 units
.subckt lapsyn_r69 p m b
x1 p n1 b lapsyn_r60
x2 n1 n2 b lapsyn_runit
x3 n2 n3 b lapsyn_runit
x4 n3 n4 b lapsyn_runit
x5 n4 n5 b lapsyn_runit
x6 n5 n6 b lapsyn_runit
x7 n6 n7 b lapsyn_runit
x8 n7 n8 b lapsyn_runit
x9 n8 n9 b lapsyn_runit
x10 n9 m b lapsyn_runit
.ends lapsyn_r69

* R1: 71 units
.subckt lapsyn_r71 p m b
x1 p n1 b lapsyn_r60
x2 n1 n2 b lapsyn_r10
x3 n2 m b lapsyn_runit
.ends lapsyn_r71

* R1 of the yield revision: 71 units and a half unit
.subckt lapsyn_r71h p m b
x1 p n1 b lapsyn_r71
x2 n1 m b lapsyn_runit_half
.ends lapsyn_r71h
