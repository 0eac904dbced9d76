* ----------------------------------------------------------------------
* kit.sp                           devices and levels of the SG13G2 benches
* ----------------------------------------------------------------------

* nominal supply, replaced by each corner's
.param vdd=1.2

* levels
.param vref=0.4 vreset=0.9 vmin=0.3 vline=0.6 vfunc=0.6 vlow=0.1

* bias current
.param ibias=0.5u

* MiM units of C_IN
* The area term is read from the model, so that the expected charge shift
* follows the capacitor corner. It is a function, as on SKY130, because a
* statistical model gives it a random term. The edge term is the model's
* constant, and the drawn plate is not grown.
.param units=4 unit=5
.param mim_edge=40e-18
.func  mim_area() {cap_carea}
.func  mim_grow() {0}

* capacitance of y and out for the delay hand check
* The device parts take the PSP values at tt, C_ox of 15.4 fF/um2 for the
* NMOS and 17.5 fF/um2 for the PMOS and zero-bias overlaps of 0.61, 0.48 and
* 0.39 fF/um a side for the NMOS, the PMOS and the thick-oxide NMOS. Those of
* y are 15.1 fF of gate, 2.1 fF of junctions and 3.6 fF of overlap, and those
* of out 6.8 fF, 1.8 fF and 2.6 fF. The wiring parts are those of the
* schematic, none, until the SG13G2 layout is extracted.
.param c_y_devices=20.8f   c_y_wiring=0
.param c_out_devices=11.2f c_out_wiring=0

* comparator model and its comparison
* bias_trip is the comparator's trip shift for the bench's vbias step, and
* model_c_vin is the load on vin with y at either rail. All four are
* placeholders, those of the first cut's schematic at tt, to be measured on
* the extracted G13 comparator.
.param bias_trip=4.4m
.param model_bias_ratio=0.439 model_delay=1.47n model_c_vin=39f

* bias generator
* A diode-connected PMOS of M2's size. The bench feeds it from its own sink.
.subckt bias_generator vbias vdd
xsource vbias vbias vdd vdd sg13_lv_pmos w=0.5u l=2.0u ng=1
.ends bias_generator

* sample switch as the load of out and out_b
* The pixel's sample switch is not sized on this kit yet. The load is taken
* at NMOS 0.6/0.13 and PMOS 1.2/0.13 with half-size dummies until it is.
* Both sides of every device sit on vfunc, so the hold node is left out.
.subckt switch_load vfunc out out_b vdd vss
xmswnm  vfunc out   vfunc vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmswnda vfunc out_b vfunc vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmswndb vfunc out_b vfunc vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmswpm  vfunc out_b vfunc vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmswpda vfunc out   vfunc vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmswpdb vfunc out   vfunc vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends switch_load

* replica of M1, diode-connected
.subckt input_replica d vss
xinput d d vss vss sg13_lv_nmos w=2.0u l=0.25u ng=1
.ends input_replica
